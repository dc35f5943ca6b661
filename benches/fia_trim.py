#!/usr/bin/env python3
"""FIA trim search at 27 C and gain error at the corner."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import converter_deck
import spice

TARGET = 8.0
CODES = range(8)

# Two passes five clocks apart, +2.5 mV then -2.5 mV on the top plates, so the gain is free of offset.
# Amplify runs in clocks 6 and 11, one whole clock each; share1, share2 and read take half clocks after it.
BENCH = """\
{supplies}
* Controls
Vbias bias 0 pulse({{vdd}} 0 {bias_end} 0.2n 0.2n 1 2)
Vtop_reset top_reset 0 pulse({{vdd}} 0 {bias_end} 0.2n 0.2n 1 2)
Vclear clear 0 pulse({{vdd}} 0 {bias_end} 0.2n 0.2n 1 2)
Vamplify amplify 0 pulse(0 {{vdd}} {first_pass} 0.2n 0.2n {clock_high} {repeat})
Vreset reset 0 pulse({{vdd}} 0 {first_pass} 0.2n 0.2n {two_clocks_high} {repeat})
Vzero zero 0 pulse(0 {{vdd}} {first_pass} 0.2n 0.2n {two_clocks_high} {repeat})
Vshare1 share1 0 pulse(0 {{vdd}} {share1} 0.2n 0.2n {half_high} {repeat})
Vshare2 share2 0 pulse(0 {{vdd}} {share2} 0.2n 0.2n {half_high} {repeat})
Vread read 0 pulse(0 {{vdd}} {read} 0.2n 0.2n {half_high} {repeat})
Vtrim2 trim2 0 {trim2}
Vtrim1 trim1 0 {trim1}
Vtrim0 trim0 0 {trim0}

* Top plates of 4.6 pF, moved from their lower plates
Vlower_p lower_p 0 pwl(0 0.8 {step_first} 0.8 {step_first_done} 0.80125 {step_second} 0.80125 {step_second_done} 0.79875)
Vlower_n lower_n 0 pwl(0 0.8 {step_first} 0.8 {step_first_done} 0.79875 {step_second} 0.79875 {step_second_done} 0.80125)
Ctop_p topp lower_p 4.6p
Ctop_n topn lower_n 4.6p
XMtop_reset_p topp top_reset vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtop_reset_n topn top_reset vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Amplifier with its load, outputs crossed into the filter
.include $ROOT/cells/maazo_phase_gate.spice
.include $ROOT/cells/maazo_phase_gate_off.spice
.include $ROOT/benches/residue_gates.spice
Xfia topp topn outp outn amplify_on amplify_on_b amplify_off amplify_off_b reset_on reset_on_b bias trim2 trim1 trim0 vrefp vrefn vcm vdd 0 maazo_fia
Xfilter outn outp filterp filtern share1_on share1_off share1_off_b share2_on read_on read_off zero_on clear_on vrefn vcm vdd 0 maazo_loop_filter

* Load the nets with the core's wire estimates
Cwire_topp topp 0 12f
Cwire_topn topn 0 12f
Cwire_fia_p outp 0 4f
Cwire_fia_n outn 0 4f
Cwire_filter_p filterp 0 4f
Cwire_filter_n filtern 0 4f
Cwire_amplify_on amplify_on 0 5f
Cwire_amplify_on_b amplify_on_b 0 5f
Cwire_amplify_off amplify_off 0 5f
Cwire_amplify_off_b amplify_off_b 0 5f
Cwire_reset_on reset_on 0 5f
Cwire_reset_on_b reset_on_b 0 5f
Cwire_share1_on share1_on 0 5f
Cwire_share1_off share1_off 0 5f
Cwire_share1_off_b share1_off_b 0 5f
Cwire_share2_on share2_on 0 5f
Cwire_read_on read_on 0 5f
Cwire_read_off read_off 0 5f
Cwire_zero_on zero_on 0 5f
Cwire_clear_on clear_on 0 5f

.control
save v(topp) v(topn) v(outp) v(outn) v(xfilter.transfer_p) v(xfilter.transfer_n)
* The print step caps the time step; 0.1 ns took almost twice as long for gains within 0.2 %.
tran 0.25n {stop}
let top_diff = v(topp) - v(topn)
let load = v(outn) - v(xfilter.transfer_p) - v(outp) + v(xfilter.transfer_n)
meas tran top_first find top_diff at={top_first}
meas tran top_second find top_diff at={top_second}
meas tran load_first find load at={load_first}
meas tran load_second find load at={load_second}
let gain = (load_first - load_second)/(top_first - top_second)
print gain
.endc
.end
"""


def timing(fclk):
    """Phase and measure times of the bench at a clock frequency, as SPICE numbers."""
    if not (isinstance(fclk, (int, float)) and math.isfinite(fclk) and 1e6 <= fclk <= 1e9):
        fail(f"the clock frequency {fclk!r} is not a usable clock")
    period = 1 / fclk
    times = {
        "bias_end": 5 * period, "first_pass": 6 * period, "repeat": 5 * period,
        "clock_high": period - 0.2e-9, "two_clocks_high": 2 * period - 0.2e-9, "half_high": period / 2 - 0.2e-9,
        "share1": 7 * period, "share2": 7.5 * period, "read": 8 * period,
        "step_first": 5.2 * period, "step_first_done": 5.2 * period + 0.2e-9,
        "step_second": 9 * period, "step_second_done": 9 * period + 0.2e-9,
        "top_first": 6 * period - 1e-9, "top_second": 11 * period - 1e-9,
        "load_first": 7 * period - 0.1e-9, "load_second": 12 * period - 0.1e-9, "stop": 12.2 * period,
    }
    return {name: f"{value:.6g}" for name, value in times.items()}


def fail(message):
    print(f"fia_trim: {message}", file=sys.stderr)
    sys.exit(1)


def room_header(text):
    """The corner's header with its temperature and supply set to 27 C and 1.8 V."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", ".temp 27", text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", ".param vdd=1.8", text)
    if temps != 1 or supplies != 1:
        fail(f"the header has {temps} .temp and {supplies} vdd lines, expected one of each")
    return text


def simulate(folder, header, netlist, code, label, fclk):
    """Run one deck at one trim code and clock frequency and return its gain."""
    levels = {f"trim{bit}": "{vdd}" if code >> bit & 1 else "0" for bit in range(3)}
    name = f"fia_trim_{label}_code{code}"
    deck = folder / f"{name}.sp"
    body = spice.expand(BENCH.format(supplies=converter_deck.SUPPLIES, **levels, **timing(fclk)), netlist)
    deck.write_text(f"FIA trim {label} code {code}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")
    with spice.reused(deck, folder / f"{name}.log") as fresh:
        if fresh:
            run_deck(deck, name)
    log = (folder / f"{name}.log").read_text()
    found = re.findall(r"(?m)^gain\s*=\s*(\S+)", log)
    if len(found) != 1:
        fail(f"{name} printed no gain")
    try:
        gain = float(found[0])
    except ValueError:
        fail(f"{name} printed a gain that is not a number: {found[0]}")
    if not math.isfinite(gain) or gain <= 0:
        fail(f"{name} gave an impossible gain {gain}")
    print(f"fia_trim: {label} code {code} gives gain {gain:.4f}", flush=True)
    return gain


def run_deck(deck, name):
    """Run ngspice on one deck into its log; fail on any simulation error."""
    done = subprocess.run(spice.ngspice(deck), cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|failed!|timestep too small|aborted", line)]
    if done.returncode != 0 or problems:
        fail(f"{name} failed: {(problems or ['ngspice exit code %d' % done.returncode])[0].strip()}")


def search(gain_at):
    """The code whose gain is closest to the target, found by bisection on a gain that rises with the code."""
    low, high = min(CODES), max(CODES)
    while low < high:
        middle = (low + high) // 2
        if gain_at(middle) >= TARGET:
            high = middle
        else:
            low = middle + 1
    candidates = [code for code in (low - 1, low) if code in CODES]
    return min(candidates, key=lambda code: abs(gain_at(code) - TARGET))


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            fail(f"${name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    corner_header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    for path in (folder, netlist, corner_header):
        if not path.exists():
            fail(f"{path} does not exist")
    try:
        fclk = float(os.environ.get("SIGNOFF_FCLK", ""))
    except ValueError:
        fail("$SIGNOFF_FCLK is not set to a clock frequency")
    print(f"fia_trim: corner {os.environ.get('SIGNOFF_CORNER', '?')} at {os.environ.get('SIGNOFF_TEMP', '?')} C "
          f"and {fclk / 1e6:g} MHz", flush=True)

    # Search the code at 27 C and 1.8 V for this process, at the row's own clock
    room = folder / "fia_trim_room_header.spice"
    room.write_text(room_header(corner_header.read_text()))
    gains = {}

    def gain_at(code):
        if code not in gains:
            gains[code] = simulate(folder, room, netlist, code, "room", fclk)
        return gains[code]

    code = search(gain_at)
    ordered = [gains[key] for key in sorted(gains)]
    if ordered != sorted(ordered):
        fail(f"the gain does not rise with the trim code: {gains}")

    # Run that code at the corner's own temperature and supply
    corner_gain = simulate(folder, corner_header, netlist, code, "corner", fclk)
    error = 100 * abs(corner_gain / gains[code] - 1)
    print(f"trim_code = {code}")
    print(f"gain_27c = {gains[code]:.5g}")
    print(f"gain_corner = {corner_gain:.5g}")
    print(f"gain_error_pct = {error:.4g}")
    print(f"target_error_pct = {100 * abs(gains[code] / TARGET - 1):.4g}")
    spice.report_cpu()


if __name__ == "__main__":
    main()
