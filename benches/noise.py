"""Noise estimates for the model"""

import math
import re
import sys

import converter_deck
import spice

sys.path.insert(0, str(spice.ROOT / "model"))
from maazo.cdac import MIM_WIDTH_CHANGE  # noqa: E402

BOLTZMANN = 1.380649e-23
GATE_CAPACITANCE = 8.5e-15        # F/um2, thin oxide in inversion
UNIT_SIDE = 8.0                   # um, the CDAC's unit C1

# Each estimate runs ngspice's .noise at one operating point of a clocked block, because ngspice has no periodic
# noise analysis. The input-referred density is integrated over the window in which the block integrates or
# tracks its input, so every figure here is an estimate, not a simulated sampled noise.

# Comparator with both pairs at 0.8 V, second pair balanced, outputs loaded by the logic's bridge
COMPARATOR = """
Vsupply vdd 0 {vdd}
Vinn inn 0 0.8
Vloopp inp2 0 0.8
Vloopn inn2 0 0.8
Coutp outp 0 5f
Coutn outn 0 5f
Xdut clk inp inn inp2 inn2 outp outn vdd 0 maazo_comparator
"""

COMPARATOR_NOISE = COMPARATOR + """
* Strobe held on, test source on the main pair's positive side
Vclk clk 0 {vdd}
Vcommon common 0 0.8
Vinput inp common dc 0 ac 1

* Hold the drains at the supply, where the strobe finds them, and sense their currents
* A strobed StrongARM has no steady state that resembles its integration, so the drains are held from outside.
Vdrain_level drain_level 0 {vdd}
Vsense_p xdut.drainp drain_level 0
Vsense_n xdut.drainn drain_level 0
Hsense sense 0 vsense_p 1k
Hsense_n sense_n 0 vsense_n 1k

.control
op
noise v(sense, sense_n) vinput dec 20 1e3 1e11
setplot noise1
wrdata comparator_noise.txt inoise_spectrum
.endc
"""

COMPARATOR_WINDOW = COMPARATOR + """
Vclk clk 0 pulse(0 {vdd} 1n 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Vinp inp 0 0.8

* Time the input pair's integration at the row's clock: from the strobe to the drains' fall to half supply
.control
tran 10p 12n
let half = @vsupply[dc]/2
meas tran strobe_at when v(clk)=half rise=1
meas tran drains_at when v(xdut.drainp)=half fall=1
let window_ns = 1e9*(drains_at - strobe_at)
print window_ns
.endc
"""

FIA_NOISE = converter_deck.SUPPLIES + """
* Amplify with the reservoir held full and the pfet gates on their bias, outputs held at vcm
Von von 0 {vdd}
Voff voff 0 0
Vbias bias 0 {vdd}
Vtrim2 trim2 0 {trim2}
Vtrim1 trim1 0 {trim1}
Vtrim0 trim0 0 {trim0}
Vcommon common 0 0.8
Vinput inp common dc 0 ac 1
Vinn inn 0 0.8
Vout_level out_level 0 0.8
Vsense_p outp out_level 0
Vsense_n outn out_level 0
Hsense sense 0 vsense_p 1k
Hsense_n sense_n 0 vsense_n 1k
Xdut inp inn outp outn von voff von voff voff von bias trim2 trim1 trim0 vrefp vrefn vcm vdd 0 maazo_fia

.control
op
noise v(sense, sense_n) vinput dec 20 1e3 1e11
setplot noise1
wrdata fia_noise.txt inoise_spectrum onoise_spectrum
.endc
"""

BUFFER_NOISE = """
Vsupply vdd 0 {vdd}
Vcm vcmsource 0 0.8
Rcm vcmsource vcm 50

* Loop-filter outputs at the 0.2 V zero level, through the stack's switch resistance
Vlevelp levelp 0 0.2
Vinput statep levelp dc 0 ac 1
Vleveln staten 0 0.2
Rfilterp statep inp 2k
Rfiltern staten inn 2k
Cfilterp inp 0 0.5p
Cfiltern inn 0 0.5p
Vread read 0 {read}
Vzero zero 0 {zero}
Xdut inp inn outp outn read zero vcm vdd 0 maazo_buffer

* Load the far plates with the comparator's second pair; 1 G only sets their level while they float
Vtop top 0 0.8
Vstrobe strobe 0 0
Vcompare compare 0 {vdd}
Rfloatp outp vcm 1g
Rfloatn outn vcm 1g
Xload strobe top top outp outn decisionp decisionn compare 0 maazo_comparator

.control
op
noise v({node}p, {node}n) vinput dec 20 1e3 1e11
setplot noise2
let sampled_uv = 1e6*onoise_total
print sampled_uv
.endc
"""


def read_spectrum(path):
    """Frequencies and densities from a wrdata file, one or two vectors."""
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise spice.BenchError(f"unreadable line in {path}: {line!r}") from None
    if len(rows) < 10:
        raise spice.BenchError(f"{path} holds no spectrum")
    return rows


def density_at(rows, frequency, column=1):
    """Density (V2/Hz) at a frequency, interpolated on log scales; ngspice writes V/sqrt(Hz)."""
    for low, high in zip(rows, rows[1:]):
        if low[0] <= frequency <= high[0]:
            share = math.log(frequency / low[0]) / math.log(high[0] / low[0])
            return math.exp(math.log(low[column]) + share * math.log(high[column] / low[column])) ** 2
    raise spice.BenchError(f"{frequency:.3g} Hz lies outside the noise run")


def subcircuit(netlist_text, name):
    """The lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", netlist_text)
    if not match:
        raise spice.BenchError(f"the netlist has no subcircuit {name}")
    return re.sub(r"\n\+", " ", match.group(0)).splitlines()


def node_capacitance(netlist_text, cell, node, unit_capacitance):
    """Capacitance on one net of a cell: MIMs scaled to this corner's C1, extracted wiring, and gates."""
    total = 0.0
    unit_area = (UNIT_SIDE + MIM_WIDTH_CHANGE) ** 2
    for line in subcircuit(netlist_text, cell)[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        values = dict(re.findall(r"(\w+)=([-+.\deE]+)", line))
        if "cap_mim_m3_1" in line and node in fields[1:3]:
            area = (float(values["w"]) + MIM_WIDTH_CHANGE) * (float(values["l"]) + MIM_WIDTH_CHANGE)
            total += unit_capacitance * area / unit_area * float(values.get("m", 1))
        elif fields[0][0] in "cC" and len(fields) >= 4 and node in fields[1:3]:
            total += float(fields[3])
        elif fields[0][0] in "xXmM" and "fet_01v8" in line and len(fields) > 2 and fields[2] == node:
            total += GATE_CAPACITANCE * float(values["w"]) * float(values["l"]) * float(values.get("m", 1))
    if total <= 0:
        raise spice.BenchError(f"no capacitance found on {cell}.{node}")
    return total


def thermal(kelvin, capacitance):
    """Differential rms of kT/C on each of two sides."""
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance)


# Figures that each run prints, beside the spectra it writes
EXPECTED = {"comparator": [], "comparator_window": ["window_ns"], "fia": [],
            "buffer_read": ["sampled_uv"], "buffer_zero": ["sampled_uv"]}


def start(environment, trim_code):
    """Start every noise run at this corner; return their handles."""
    trims = {f"trim{bit}": "{vdd}" if trim_code >> bit & 1 else "0" for bit in range(3)}

    def fill(template, **values):
        for key, value in values.items():
            template = template.replace("{" + key + "}", value)
        return template

    return {
        "comparator": spice.start(environment, "noise_comparator", COMPARATOR_NOISE),
        "comparator_window": spice.start(environment, "noise_comparator_window", COMPARATOR_WINDOW),
        "fia": spice.start(environment, "noise_fia", fill(FIA_NOISE, **trims)),
        "buffer_read": spice.start(environment, "noise_buffer_read",
                                   fill(BUFFER_NOISE, read="{vdd}", zero="0", node="xdut.near")),
        "buffer_zero": spice.start(environment, "noise_buffer_zero",
                                   fill(BUFFER_NOISE, read="0", zero="{vdd}", node="out")),
    }


def finish(environment, runs, parameters, pass_gains):
    """Wait for the noise runs; return each noise term of the model, V rms differential."""
    kelvin = environment.temp + 273.15
    netlist = environment.netlist.read_text()
    c1 = parameters.unit_capacitance
    found = {name: spice.finish(run, EXPECTED[name]) for name, run in runs.items()}
    folder = environment.folder

    # Comparator: the input pair integrates onto its drains until the latch takes over
    window = found["comparator_window"]["window_ns"] * 1e-9
    if not window > 0:
        raise spice.BenchError(f"the comparator's integration window is {window} s")
    comparator_rows = read_spectrum(folder / "comparator_noise.txt")
    comparator = math.sqrt(density_at(comparator_rows, 1 / (4 * window)) / (2 * window))
    spice.say(f"comparator: window {window * 1e9:.2f} ns, input noise {comparator * 1e6:.0f} uV rms (estimate)")

    # FIA: a pass integrates its current onto the load for G C / gm, and never longer than its clock
    fia_rows = read_spectrum(folder / "fia_noise.txt")
    low = fia_rows[0]
    transconductance = low[3] / low[1] / 1e3
    load = (node_capacitance(netlist, "maazo_fia", "outp", c1)
            + node_capacitance(netlist, "maazo_loop_filter", "inp", c1))
    gain = sum(pass_gains) / len(pass_gains)
    fia_window = min(gain * load / transconductance, 1 / environment.fclk)
    fia = math.sqrt(density_at(fia_rows, 1 / (4 * fia_window)) / (2 * fia_window))
    spice.say(f"FIA: gm {transconductance * 1e6:.0f} uS, load {load * 1e15:.0f} fF, window "
              f"{fia_window * 1e9:.1f} ns, input noise {fia * 1e6:.0f} uV rms a pass (estimate)")

    # Buffer: sampled at the far plates' release and again at the hold switch's opening
    far = found["buffer_zero"]["sampled_uv"] * 1e-6
    near = found["buffer_read"]["sampled_uv"] * 1e-6
    # Take the near plates to the far ones one to one, which overstates them by about a tenth
    buffer = math.sqrt(far ** 2 + 2 * near ** 2)
    spice.say(f"buffer: far plates {far * 1e6:.0f} uV, near plates {near * 1e6:.0f} uV, "
              f"{buffer * 1e6:.0f} uV rms a read at the second pair (estimate)")

    # Sampled kT/C from this corner's capacitances
    top = 35 * c1 + parameters.top_parasitic
    filter_capacitance = {name: node_capacitance(netlist, "maazo_loop_filter", net, c1)
                          for name, net in (("integrator1", "integrator1_p"), ("integrator2", "integrator2_p"),
                                            ("sharing", "sharing_p"), ("input", "transfer_p"))}
    share1 = filter_capacitance["integrator1"] + filter_capacitance["input"] + filter_capacitance["sharing"]
    share2 = filter_capacitance["integrator2"] + filter_capacitance["sharing"]
    bias_node = node_capacitance(netlist, "maazo_fia", "coupled_p", c1)
    terms = {
        # With bottom-plate sampling the top-plate reset is the sampling switch, so its kT/C is this one term.
        "array_noise": thermal(kelvin, top),
        "top_reset_noise": 0.0,
        "integrator1_noise": thermal(kelvin, share1),
        "integrator2_noise": thermal(kelvin, share2),
        # Referred to the input one to one, which overstates it by (gm_n + 0.25 gm_p)/gm_p.
        "fia_bias_noise": thermal(kelvin, bias_node),
        "fia_noise": fia,
        "comparator_noise": comparator,
        "buffer_noise": buffer,
    }
    spice.say(f"capacitances: top plate {top * 1e12:.2f} pF, share1 {share1 * 1e15:.0f} fF, share2 "
              f"{share2 * 1e15:.0f} fF, FIA pfet bias node {bias_node * 1e15:.0f} fF")
    return terms
