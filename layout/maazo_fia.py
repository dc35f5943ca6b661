"""Maazo floating inverter amplifier layout"""
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sky130 as sk  # noqa: E402

layout, top = sk.new("maazo_fia")

# Set the heights of the bottom band: tracks below the nfet row, between the rows and above the pfet row.
# The band mirrors about x = 0, each p-side net's track with its n-side twin's at the same height. Only where the
# interdigitated pair crosses does the n side step to the CROSS track beside it, between shields of one net.
NROW, PROW = 0.45, 12.4  # diffusion bottoms of the nfet and pfet rows
N_FINGER, P_FINGER = 6, 8  # widths of the input fingers: eight nfets and twelve pfets a row, half of each a side
RESET_ON, BIAS_ON, LOW_VSS, INPUT, INPUT_CROSS, VSS = -3.45, -2.85, -2.25, -1.65, -1.05, -0.45
LOW_SOURCE_N, LOW_SOURCE_P, OUT, OUT_CROSS, HIGH_SOURCE_P, HIGH_SOURCE_N = 8.9, 9.5, 10.1, 10.7, 11.3, 11.9
LOW_VCM, COUPLED, COUPLED_CROSS, VCM, RESET_ON_B, VREFN, VREFP, VDD = (
    21.15, 21.75, 22.35, 22.95, 23.55, 24.15, 24.75, 25.35)
BAND_TOP = 25.875  # tracks below this height belong to the bottom band
MIRROR_REACH = 13.6  # tracks crossing x = 0 here reach at least this far on both sides

# Set the heights of the middle band: gate tracks, the switch row under the shift capacitors, and the tracks above
SROW = 33.31
AMPLIFY_OFF_B, AMPLIFY_ON_B, MID_RESET_ON_B, GATE_PLATE, AMPLIFY_ON, AMPLIFY_OFF = 26.4, 27.0, 27.6, 28.58, 29.2, 29.8
SHIFT_PLATE, MID_VREFP, SOURCE_P, RESERVOIR_TOP, SOURCE_N, MID_VSS, MID_GATE_PLATE, MID_VREFN, MID_VDD = (
    41.46, 42.06, 42.66, 43.26, 43.86, 44.46, 45.06, 45.66, 46.26)

# Set the heights of the top band: the trim row, its gate tracks below and its tracks above
TROW = 51.91
BIT, BIT_B, BIT_ON = 49.86, 50.46, 51.06
TOP_VDD, TOP_VSS, TOP_RESERVOIR_TOP, RESERVOIR_BOTTOM, TOP_BIT_B, TOP_BIT_ON, TRIM_PLATE = (
    53.26, 53.86, 54.46, 55.06, 55.66, 56.26, 56.86)
LEFT, RIGHT, BOTTOM, TOP = -28.61, 28.05, -3.8, 72.72  # cell edges

# List the devices: name, kind, x, y, w, l, gate side, then (net, track height) of gate, left and right strips.
# A pin given two heights drops its via on the first and runs on across the second, as its mirror twin's does.
# The n half mirrors the p half about x = 0. Each input row is one diffusion, p and n sides in pairs (p p n n | p p
# n n for the nfets, p p n n p p | n n p p n n for the pfets), so each side's drains are shared by its own two fingers and each source by a finger
# of each side; the n side's pins step from the CROSS tracks to the main ones (see RISERS). The source resets sit
# one nfet and one pfet a side, so each side's capacitor plates see both sources, and source_p and source_n each
# have a track on both sides of the outputs.
N_PITCH, P_PITCH = 1.0, 0.48  # finger pitches of the nfet (L 0.7) and pfet (L 0.18) rows
N_START, P_START = -4.15, -3.03  # left ends of the two rows' diffusions
N_GATE = {"p": ("inp", INPUT), "n": ("inn", (INPUT_CROSS, INPUT))}
N_DRAIN = {"p": ("outp", (OUT, OUT_CROSS)), "n": ("outn", OUT_CROSS)}
P_GATE = {"p": ("coupled_p", (COUPLED, COUPLED_CROSS)), "n": ("coupled_n", COUPLED_CROSS)}
P_DRAIN = {"p": ("outp", OUT), "n": ("outn", (OUT_CROSS, OUT))}
N_SOURCE, P_SOURCE = ("source_n", LOW_SOURCE_N), ("source_p", HIGH_SOURCE_P)
DEVICES = [
    ("XMlowerp_1", "nfet", N_START + 0 * N_PITCH, NROW, N_FINGER, 0.7, "bottom", N_GATE["p"], N_SOURCE, N_DRAIN["p"]),
    ("XMlowerp_2", "nfet", N_START + 1 * N_PITCH, NROW, N_FINGER, 0.7, "bottom", N_GATE["p"], N_DRAIN["p"], N_SOURCE),
    ("XMlowern_1", "nfet", N_START + 2 * N_PITCH, NROW, N_FINGER, 0.7, "bottom", N_GATE["n"], N_SOURCE, N_DRAIN["n"]),
    ("XMlowern_2", "nfet", N_START + 3 * N_PITCH, NROW, N_FINGER, 0.7, "bottom", N_GATE["n"], N_DRAIN["n"], N_SOURCE),
    ("XMlowerp_3", "nfet", N_START + 4 * N_PITCH, NROW, N_FINGER, 0.7, "bottom", N_GATE["p"], N_SOURCE, N_DRAIN["p"]),
    ("XMlowerp_4", "nfet", N_START + 5 * N_PITCH, NROW, N_FINGER, 0.7, "bottom", N_GATE["p"], N_DRAIN["p"], N_SOURCE),
    ("XMlowern_3", "nfet", N_START + 6 * N_PITCH, NROW, N_FINGER, 0.7, "bottom", N_GATE["n"], N_SOURCE, N_DRAIN["n"]),
    ("XMlowern_4", "nfet", N_START + 7 * N_PITCH, NROW, N_FINGER, 0.7, "bottom", N_GATE["n"], N_DRAIN["n"], N_SOURCE),
    ("XMupperp_1", "pfet", P_START + 0 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["p"], P_SOURCE, P_DRAIN["p"]),
    ("XMupperp_2", "pfet", P_START + 1 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["p"], P_DRAIN["p"], P_SOURCE),
    ("XMuppern_1", "pfet", P_START + 2 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["n"], P_SOURCE, P_DRAIN["n"]),
    ("XMuppern_2", "pfet", P_START + 3 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["n"], P_DRAIN["n"], P_SOURCE),
    ("XMupperp_3", "pfet", P_START + 4 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["p"], P_SOURCE, P_DRAIN["p"]),
    ("XMupperp_4", "pfet", P_START + 5 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["p"], P_DRAIN["p"], P_SOURCE),
    ("XMuppern_3", "pfet", P_START + 6 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["n"], P_SOURCE, P_DRAIN["n"]),
    ("XMuppern_4", "pfet", P_START + 7 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["n"], P_DRAIN["n"], P_SOURCE),
    ("XMupperp_5", "pfet", P_START + 8 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["p"], P_SOURCE, P_DRAIN["p"]),
    ("XMupperp_6", "pfet", P_START + 9 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["p"], P_DRAIN["p"], P_SOURCE),
    ("XMuppern_5", "pfet", P_START + 10 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["n"], P_SOURCE, P_DRAIN["n"]),
    ("XMuppern_6", "pfet", P_START + 11 * P_PITCH, PROW, P_FINGER, 0.18, "top", P_GATE["n"], P_DRAIN["n"], P_SOURCE),
    ("XMbias_p", "nfet", -12.3, NROW, 0.42, 0.5, "bottom",
     ("bias_on", BIAS_ON), ("vrefn", VREFN), ("coupled_p", COUPLED)),
    ("XMbias_n", "nfet", 11.2, NROW, 0.42, 0.5, "bottom",
     ("bias_on", BIAS_ON), ("coupled_n", COUPLED), ("vrefn", VREFN)),
    ("XMreset_outp_n", "nfet_lvt", -10.5, NROW, 4, 0.15, "bottom",
     ("reset_on", RESET_ON), ("vcm", OUT_CROSS), ("outp", OUT)),
    ("XMreset_outn_n", "nfet_lvt", 9.75, NROW, 4, 0.15, "bottom",
     ("reset_on", RESET_ON), ("outn", OUT), ("vcm", OUT_CROSS)),
    ("XMreset_source_p_n", "nfet_lvt", -9.2, NROW, 1, 0.15, "bottom",
     ("reset_on", RESET_ON), ("vcm", OUT_CROSS), ("source_p", LOW_SOURCE_P)),
    ("XMreset_source_n_n", "nfet_lvt", 8.45, NROW, 1, 0.15, "bottom",
     ("reset_on", RESET_ON), ("source_n", (LOW_SOURCE_N, LOW_SOURCE_P)), ("vcm", OUT_CROSS)),
    ("XMreset_outp_p", "pfet", -8.7, PROW, 4, 0.15, "top",
     ("reset_on_b", RESET_ON_B), ("vcm", OUT_CROSS), ("outp", OUT)),
    ("XMreset_outn_p", "pfet", 7.95, PROW, 4, 0.15, "top",
     ("reset_on_b", RESET_ON_B), ("outn", OUT), ("vcm", OUT_CROSS)),
    ("XMreset_source_n_p", "pfet", -7.5, PROW, 1, 0.15, "top",
     ("reset_on_b", RESET_ON_B), ("vcm", OUT_CROSS), ("source_n", (HIGH_SOURCE_N, HIGH_SOURCE_P))),
    ("XMreset_source_p_p", "pfet", 6.75, PROW, 1, 0.15, "top",
     ("reset_on_b", RESET_ON_B), ("source_p", HIGH_SOURCE_P), ("vcm", OUT_CROSS)),
    ("XMcharge_top", "pfet", -9.0, SROW, 2, 0.15, "bottom",
     ("amplify_off_b", AMPLIFY_OFF_B), ("vrefp", MID_VREFP), ("reservoir_top", RESERVOIR_TOP)),
    ("XMconnect_top", "pfet", -7.6, SROW, 8, 0.15, "bottom",
     ("amplify_on_b", AMPLIFY_ON_B), ("source_p", SOURCE_P), ("reservoir_top", RESERVOIR_TOP)),
    ("XMshift_up", "pfet", -1.5, SROW, 1, 0.15, "bottom",
     ("reset_on_b", MID_RESET_ON_B), ("vrefp", MID_VREFP), ("shift_plate", SHIFT_PLATE)),
    ("XMshift_down", "nfet", 0.75, SROW, 1, 0.15, "bottom",
     ("reset_on_b", MID_RESET_ON_B), ("shift_plate", SHIFT_PLATE), ("vss", MID_VSS)),
    ("XMconnect_bottom", "nfet", 6.85, SROW, 8, 0.15, "bottom",
     ("amplify_on", AMPLIFY_ON), ("source_n", SOURCE_N), ("reservoir_bottom", RESERVOIR_BOTTOM)),
    ("XMcharge_bottom", "nfet", 8.25, SROW, 1, 0.15, "bottom",
     ("amplify_off", AMPLIFY_OFF), ("reservoir_bottom", RESERVOIR_BOTTOM), ("vss", MID_VSS)),
    ("XMgate_down", "nfet", 9.5, SROW, 1, 0.15, "bottom",
     ("amplify_on", AMPLIFY_ON), ("vss", MID_VSS), ("gate_plate", MID_GATE_PLATE)),
    ("XMgate_up", "nfet", 10.75, SROW, 1, 0.15, "bottom",
     ("amplify_off", AMPLIFY_OFF), ("gate_plate", MID_GATE_PLATE), ("vrefn", MID_VREFN)),
]

# List a trim bit's buffer (inverter and driver), park and switch: name, kind, offset, w, then (net, track) of
# gate, left and right strips. "{}" stands for the bit; the bias buffer has the same devices but park and switch.
BUFFER = [
    ("XM{}_invert_p", "pfet", 0.73, 0.84, ("{}", "in"), ("vdd", "vdd"), ("{}_b", "b")),
    ("XM{}_drive_p", "pfet", 1.93, 0.84, ("{}_b", "gate_b"), ("vdd", "vdd"), ("{}_on", "on")),
    ("XM{}_park", "pfet", 3.13, 0.42, ("{}_on", "gate_on"), ("reservoir_top", "top"), ("{}_plate", "plate")),
    ("XM{}_switch", "nfet_lvt", 4.53, 1, ("{}_on", "gate_on"), ("{}_plate", "plate"), ("reservoir_bottom", "bottom")),
    ("XM{}_drive_n", "nfet", 5.73, 0.42, ("{}_b", "gate_b"), ("{}_on", "on"), ("vss", "vss")),
    ("XM{}_invert_n", "nfet", 6.93, 0.42, ("{}", "in"), ("{}_b", "b"), ("vss", "vss")),
]
BITS = {"trim1": -23.0, "trim2": -3.0, "trim0": 16.6}
BIT_TRACKS = {"in": BIT, "gate_b": BIT_B, "gate_on": BIT_ON, "vdd": TOP_VDD, "vss": TOP_VSS, "top": TOP_RESERVOIR_TOP,
              "bottom": RESERVOIR_BOTTOM, "b": TOP_BIT_B, "on": TOP_BIT_ON, "plate": TRIM_PLATE}

# Place the bias buffer low at the right end of the bottom band, under the shunt capacitor and far from outn
BIAS_X, BIAS_ROW = 16.0, -2.25
BIAS_TRACKS = {"in": -3.65, "gate_b": -3.1, "vdd": -1.05, "vss": VSS, "b": 0.15, "on": 0.75}

# Place the trim bits' rows in the top band, and the bias buffer with its nfets moved left
for bit, origin in BITS.items():
    for name, kind, offset, w, *pins in BUFFER:
        DEVICES.append((name.format(bit), kind, origin + offset, TROW, w, 0.15, "bottom",
                        *[(net.format(bit), BIT_TRACKS[track]) for net, track in pins]))
for name, kind, offset, w, *pins in BUFFER[:2] + BUFFER[4:]:
    DEVICES.append((name.format("bias"), kind, BIAS_X + offset - (2.4 if kind == "nfet" else 0), BIAS_ROW, w, 0.15,
                    "bottom", *[(net.format("bias"), BIAS_TRACKS[track]) for net, track in pins]))

# List the row-end dummies: kind, x, y, w, l, gate side, net
DUMMIES = [
    ("nfet", -5.72, NROW, N_FINGER, 0.7, "bottom", "vss"), ("nfet", 4.42, NROW, N_FINGER, 0.7, "bottom", "vss"),
    ("pfet", -4.08, PROW, P_FINGER, 0.18, "top", "vrefp"), ("pfet", 3.30, PROW, P_FINGER, 0.18, "top", "vrefp"),
]

# List the free taps: kind, box, net, track height
TAPS = [
    ("p", (-13.0, NROW, -12.57, NROW + 1), "vss", VSS), ("p", (12.57, NROW, 13.0, NROW + 1), "vss", VSS),
    ("p", (-6.95, NROW, -6.5, NROW + 1), "vss", VSS), ("p", (6.5, NROW, 6.95, NROW + 1), "vss", VSS),
    ("n", (-4.8, PROW, -4.39, PROW + 1), "vrefp", VREFP), ("n", (4.39, PROW, 4.8, PROW + 1), "vrefp", VREFP),
    ("n", (-9.4, PROW, -8.97, PROW + 1), "vdd", VDD), ("n", (8.97, PROW, 9.4, PROW + 1), "vdd", VDD),
    ("n", (-10.0, SROW, -9.57, SROW + 1), "vdd", MID_VDD), ("n", (-2.4, SROW, -1.97, SROW + 1), "vdd", MID_VDD),
    ("p", (1.9, SROW, 2.35, SROW + 1), "vss", MID_VSS), ("p", (6.1, SROW, 6.55, SROW + 1), "vss", MID_VSS),
]

# List the n-wells: net, box
WELLS = [
    ("vrefp", (-5.105, PROW - 0.39, 5.105, PROW + P_FINGER + 0.72)),
    ("vdd", (-9.705, PROW - 0.39, -6.445, PROW + 4.72)), ("vdd", (6.445, PROW - 0.39, 9.705, PROW + 4.72)),
    ("vdd", (-10.305, SROW - 0.72, -6.545, SROW + 8.39)), ("vdd", (-2.705, SROW - 0.72, -0.445, SROW + 1.39)),
]

# List the implants that merge the select areas of neighbouring devices: layer, box
IMPLANTS = [
    ("nsdm", (-5.845, NROW - 0.125, 5.845, NROW + N_FINGER + 0.125)),
    ("psdm", (-4.205, PROW - 0.125, 4.205, PROW + P_FINGER + 0.125)),
    ("nsdm", (-10.625, NROW - 0.125, -8.325, NROW + 4.125)), ("nsdm", (8.325, NROW - 0.125, 10.625, NROW + 4.125)),
    ("psdm", (-8.825, PROW - 0.125, -6.625, PROW + 4.125)), ("psdm", (6.625, PROW - 0.125, 8.825, PROW + 4.125)),
    ("psdm", (-9.125, SROW - 0.125, -6.725, SROW + 2.125)), ("nsdm", (6.725, SROW - 0.125, 11.625, SROW + 1.125)),
]

# List the risers that join tracks of one net: net, x, track heights. Each source has a riser on both sides.
# The shift inverter's reset_on_b riser sits under the shunt capacitor's bottom plate, which screens it from coupled_p.
RISERS = [
    ("inn", 2.5, (INPUT, INPUT_CROSS)), ("outn", 3.6, (OUT, OUT_CROSS)),
    ("coupled_n", 3.2, (COUPLED, COUPLED_CROSS)),
    ("vcm", -12.9, (OUT_CROSS, LOW_VCM, VCM)), ("vcm", 12.9, (OUT_CROSS, LOW_VCM, VCM)),
    ("source_p", -5.8, (LOW_SOURCE_P, HIGH_SOURCE_P, SOURCE_P)),
    ("source_p", 5.8, (LOW_SOURCE_P, HIGH_SOURCE_P, SOURCE_P)),
    ("source_n", -5.2, (LOW_SOURCE_N, HIGH_SOURCE_N, SOURCE_N)),
    ("source_n", 5.2, (LOW_SOURCE_N, HIGH_SOURCE_N, SOURCE_N)),
    ("vss", -5.95, (LOW_VSS, VSS)), ("vss", 5.95, (LOW_VSS, VSS)),
    ("vss", -14.0, (VSS, MID_VSS)), ("vss", 14.0, (VSS, MID_VSS, TOP_VSS)),
    ("vrefp", 0, (VREFP, MID_VREFP)), ("vrefn", 13.4, (VREFN, MID_VREFN)), ("vdd", -11.2, (VDD, MID_VDD, TOP_VDD)),
    ("gate_plate", 11.9, (GATE_PLATE, MID_GATE_PLATE)), ("reservoir_top", -5.8, (RESERVOIR_TOP, TOP_RESERVOIR_TOP)),
    ("reset_on_b", -20.0, (RESET_ON_B, MID_RESET_ON_B)),
    ("trim1_plate", -13.4, (38.2, TRIM_PLATE)), ("trim0_plate", 14.47, (35.8, TRIM_PLATE)),
]

# List the spurs, met1 that hangs from a via to mirror a crossing on the other side: net, x, via height, far end
SPURS = [("vdd", -15.4, VDD, BIAS_TRACKS["vdd"] - 0.16), ("bias_on", -13.5, BIAS_ON, BIAS_TRACKS["on"] + 0.16),
         ("reservoir_top", 5.8, RESERVOIR_TOP, 49.31)]

# List the shields on both sides of the outputs under the shunt capacitors, from the vss risers: net, heights, x
SHIELDS = [("vss", (LOW_SOURCE_P, OUT_CROSS), 14.0)]

# Add each buffer's taps, well, merged implants and risers
for bit, origin in {**BITS, "bias": BIAS_X}.items():
    y, width, tracks = (BIAS_ROW, 5.58, BIAS_TRACKS) if bit == "bias" else (TROW, 7.98, BIT_TRACKS)
    well = 2.985 if bit == "bias" else 4.185
    TAPS.append(("n", (origin, y, origin + 0.43, y + 0.84), "vdd", tracks["vdd"]))
    TAPS.append(("p", (origin + width, y, origin + width + 0.45, y + 0.84), "vss", tracks["vss"]))
    WELLS.append(("vdd", (origin - 0.305, y - 0.72, origin + well, y + 1.23)))
    IMPLANTS.append(("psdm", (origin + 0.605, y - 0.125, origin + well - 0.18, y + 0.965)))
    IMPLANTS.append(("nsdm", (origin + well + 0.22, y - 0.125, origin + width - 0.175, y + 1.125)))
    if bit != "bias":
        RISERS.append((bit + "_b", origin - 0.6, (BIT_B, TOP_BIT_B)))
        RISERS.append((bit + "_on", origin + 9.0, (BIT_ON, TOP_BIT_ON)))
        RISERS.append((bit, origin - 1.2, (BIT, TOP - 0.3)))
RISERS += [("bias_b", 22.5, (BIAS_TRACKS["gate_b"], BIAS_TRACKS["b"])), ("bias_on", 13.5, (BIAS_ON, BIAS_TRACKS["on"])),
           ("vdd", 15.4, (BIAS_TRACKS["vdd"], VDD))]

# Collect the x of every point that each met2 track (net, height) must reach; draw the inputs' tracks narrow
points, vias = defaultdict(list), defaultdict(list)
NARROW = {"inp", "inn"}
TWINS = {"inp", "inn", "outp", "outn", "coupled_p", "coupled_n"}


def capacitor(x, y, size, tab=None):
    """Draw a square cap_mim_m3_1 with a met3 tab of its bottom plate on one side; return its top plate."""
    # Leave out sk.mim's met4 strip on the tab, which blocks the met4 joins between top plates
    return sk.mim_plates(top, x, y, size, size, tab)["top"]


def stub(net, x, y, reach, width=0.26):
    """Run met1 from a pin at height y to the track of net at height reach, and drop a via onto it.

    A reach of two heights drops the via on the first and runs the met1 on across the second.
    """
    reach, *beyond = reach if isinstance(reach, tuple) else (reach,)
    ends = [y, reach] + [height + grow for height in beyond for grow in (-0.16, 0.16)]
    sk.rect(top, "met1", x - width / 2, min(ends), x + width / 2, max(ends))
    # Share the via of a pin closer than the via spacing allows
    near = [other for other in vias[(net, reach)] if abs(other - x) < 0.55]
    if near:
        sk.rect(top, "met1", min(x, near[0]) - 0.16, reach - 0.16, max(x, near[0]) + 0.16, reach + 0.16)
    else:
        sk.via(top, x, reach, "met1", "met2")
        vias[(net, reach)].append(x)
    points[(net, reach)].append(x)


def strip_stub(net, strip, reach):
    """Extend a source or drain strip to its track."""
    middle = strip.center()
    first = reach[0] if isinstance(reach, tuple) else reach
    stub(net, middle.x, strip.bottom if first < middle.y else strip.top, reach)


# Place the capacitors: coupling and shunt pairs, shift pair and trims, reservoir
# The shift capacitors have no tab, so the trim capacitors' tabs keep 1.2 um from them.
ROW1, ROW2, ROW3 = 15.55, 30.23, 49.02
couple_p = capacitor(-9.7, ROW1, 7.6, "left")
couple_n = capacitor(2.1, ROW1, 7.6, "right")
shunt_p = capacitor(-25.84, ROW1, 13.08, "left")
shunt_n = capacitor(12.76, ROW1, 13.08, "right")
shift_p = capacitor(-11.72, ROW2, 11.3)
shift_n = capacitor(0.42, ROW2, 11.3)
trim1 = capacitor(-23.4, ROW2, 8.6, "right")
trim0 = capacitor(14.78, ROW2, 6.1, "left")
reservoir = capacitor(-21.0, ROW3, 23.5, "right")
trim2 = capacitor(7.02, ROW3, 12.2, "left")

# Join the shared bottom plates (gate_plate, shift_plate)
sk.rect(top, "met3", -12.56, ROW1 + 12.78, 12.56, ROW1 + 13.28)
sk.rect(top, "met3", -0.3, ROW2 - 0.2, 0.3, ROW2 + 11.51)

# Join the reservoir and trim top plates on met4
sk.rect(top, "met4", reservoir.right - 1, ROW3 + 2, trim2.left + 1, ROW3 + 9)
sk.rect(top, "met4", -19.8, trim1.top - 1, -15.4, reservoir.bottom + 1)
sk.rect(top, "met4", 15.3, trim0.top - 1, 18.3, trim2.bottom + 1)

# Shield the shunt capacitors' top edges from the tracks and trim capacitors above, tied to the gate_plate bar;
# 0.4 um keeps the wide-metal spacing to the top plates
for side in (-1, 1):
    sk.rect(top, "met4", side * 26.2, ROW1 + 13.285, side * 12.05, ROW1 + 13.585)
    sk.rect(top, "met4", side * 12.55, ROW1 + 12.78, side * 12.05, ROW1 + 13.585)
    sk.via(top, side * 12.3, ROW1 + 13.03, "met3", "met4")

# Shield the shift capacitors' top edges from the reservoir and trim capacitors above, tied to the shift_plate bar
sk.rect(top, "met4", -13.0, ROW2 + 11.51, 13.0, ROW2 + 11.81)
sk.rect(top, "met4", -0.165, ROW2 + 9.9, 0.165, ROW2 + 11.81)
sk.rect(top, "via3", -0.1, ROW2 + 10.0, 0.1, ROW2 + 10.2)

# Shield the bias buffer from the shunt capacitor above it with met3 on vss, 1.2 um below the bottom plate, and
# mirror the shield on the other side
for side in (-1, 1):
    sk.rect(top, "met3", side * 13.2, BOTTOM, side * 27.5, ROW1 - 1.45)
    sk.via(top, side * 15.0, VSS, "met2", "met3")

# Join each coupling capacitor's bottom plate to its shunt capacitor's top plate
for side in (-1, 1):
    sk.via(top, side * 10.63, ROW1 + 3.45, "met3", "met4")
    sk.rect(top, "met4", side * 10.38, ROW1 + 3.2, side * 12.955, ROW1 + 3.7)
    sk.via(top, side * 10.63, COUPLED, "met2", "met3")
    points[("coupled_p" if side < 0 else "coupled_n", COUPLED)].append(side * 10.63)

# Reach the shared bottom plates from met2
for net, x, y in [("gate_plate", 11.9, GATE_PLATE), ("shift_plate", 0, SHIFT_PLATE),
                  ("reservoir_bottom", 3.43, RESERVOIR_BOTTOM), ("trim2_plate", 6.09, TRIM_PLATE),
                  ("trim1_plate", -13.4, 38.2), ("trim0_plate", 14.47, 35.8)]:
    sk.via(top, x, y, "met2", "met3")
    points[(net, y)].append(x)

# Bring the top plates of the coupling and shift capacitors down to their tracks on met4, the inputs' narrow; the
# outputs come down between the coupling capacitors, where the pair crosses, so outn lands on its CROSS track
for net, x, y, plate, reach in [("inp", -3.5, INPUT, couple_p, None), ("inn", 3.5, INPUT, couple_n, None),
                                ("outp", -1.5, OUT, shift_p, None), ("outn", 1.5, OUT_CROSS, shift_n, None),
                                ("reservoir_top", 0, RESERVOIR_TOP, reservoir, None)]:
    half = 0.15 if net in NARROW else 0.25
    sk.rect(top, "met4", x - half, min(y, plate.bottom) - 0.25, x + half, max(y, plate.bottom) + 0.5)
    if reach is None:
        sk.via(top, x, y, "met2", "met4")
        points[(net, y)].append(x)
    else:
        sk.via(top, x, y, "met1", "met4")
        stub(net, x, y, reach)

# Run the inputs' met4 to the bottom edge, narrow, for their ports
for net, x, y in [("inp", -3.5, INPUT), ("inn", 3.5, INPUT)]:
    sk.rect(top, "met4", x - 0.15, BOTTOM, x + 0.15, y)
    sk.label(top, "met4", x, BOTTOM + 0.15, net)

# Draw the devices and run their pins to the tracks
for name, kind, x, y, w, l, side, gate, left, right in DEVICES:
    device = sk.mosfet(top, kind, x, y, w, l, gate=side, well=False, narrow_heads=name.startswith("XMupper"))
    pad = device["gate"]
    stub(gate[0], pad.center().x, pad.center().y, gate[1])
    strip_stub(left[0], device["source"], left[1])
    strip_stub(right[0], device["drain"], right[1])

# Draw the dummies with gate, source and drain tied on met1
for kind, x, y, w, l, side, net in DUMMIES:
    device = sk.mosfet(top, kind, x, y, w, l, gate=side, well=False)
    pad, source, drain = device["gate"], device["source"], device["drain"]
    reach = source.bottom + 0.2 if side == "bottom" else source.top - 0.2
    sk.rect(top, "met1", source.left, min(pad.bottom, reach), drain.right, max(pad.top, reach))
    stub(net, pad.center().x, pad.center().y, VSS if net == "vss" else VREFP)

# Draw the taps
for kind, (x1, y1, x2, y2), net, reach in TAPS:
    tap = sk.tap(top, kind, x1, y1, x2, y2)
    middle = tap["met1"].center()
    stub(net, middle.x, middle.y, reach)

# Merge the npc of the pairs' neighbouring gate heads
sk.rect(top, "npc", -3.855, NROW - 0.55, 3.855, NROW - 0.18)
sk.rect(top, "npc", -2.825, PROW + P_FINGER + 0.18, 2.825, PROW + P_FINGER + 0.55)

# Draw the n-wells and merged implants
for net, box in WELLS:
    sk.rect(top, "nwell", *box)
for layer, box in IMPLANTS:
    sk.rect(top, layer, *box)

# Draw the risers, with a via at each track they join
for net, x, heights in RISERS:
    sk.rect(top, "met1", x - 0.13, heights[0], x + 0.13, heights[-1])
    for height in heights:
        sk.via(top, x, height, "met1", "met2")
        points[(net, height)].append(x)
for net, x, height, end in SPURS:
    sk.rect(top, "met1", x - 0.13, min(height, end), x + 0.13, max(height, end))
    sk.via(top, x, height, "met1", "met2")
    points[(net, height)].append(x)

# Draw the shields out to the cell edges, from just past the vcm risers
for net, heights, x in SHIELDS:
    for side in (-1, 1):
        for height in heights:
            sk.rect(top, "met2", side * 13.25, height - 0.15, side * (RIGHT - 0.15), height + 0.15)
            sk.via(top, side * x, height, "met1", "met2")

# Run the port tracks to the cell edges; the outputs stop at the same distance from x = 0
EDGES = [("outp", OUT, -RIGHT), ("outn", OUT, RIGHT), ("reset_on", RESET_ON, LEFT),
         ("reset_on_b", RESET_ON_B, LEFT), ("vcm", VCM, LEFT), ("vrefn", VREFN, LEFT), ("vrefp", VREFP, LEFT),
         ("vdd", VDD, LEFT), ("vss", VSS, LEFT), ("vss", VSS, RIGHT), ("amplify_off_b", AMPLIFY_OFF_B, LEFT),
         ("amplify_on_b", AMPLIFY_ON_B, LEFT), ("amplify_on", AMPLIFY_ON, LEFT),
         ("amplify_off", AMPLIFY_OFF, LEFT), ("bias", BIAS_TRACKS["in"], RIGHT)]
for net, y, edge in EDGES:
    points[(net, y)].append(edge + (0.15 if edge < 0 else -0.15))
    sk.label(top, "met2", edge + (0.2 if edge < 0 else -0.2), y, net)

# Stretch the shared tracks so both halves see them alike: those crossing x = 0 in the bottom band past the pair's
# capacitors and bias devices, the sources' past the outer resets, and those of the middle band past the reach of
# Magic's 8 um side halo around the shift capacitors' taps and plates
for (net, y), xs in points.items():
    if y in (LOW_SOURCE_N, LOW_SOURCE_P, HIGH_SOURCE_P, HIGH_SOURCE_N):
        xs += [-7.8, 7.8]
    elif y < BAND_TOP and net not in TWINS and y != OUT_CROSS and min(xs) <= 0 <= max(xs):
        xs += [-min(max(xs), MIRROR_REACH), -max(min(xs), -MIRROR_REACH)]
    elif y in (AMPLIFY_OFF_B, AMPLIFY_ON_B, MID_RESET_ON_B, GATE_PLATE, AMPLIFY_ON, AMPLIFY_OFF):
        xs += [-12.2, 12.2]
    elif y in (SHIFT_PLATE, MID_VREFP, SOURCE_P, RESERVOIR_TOP, SOURCE_N, MID_VSS, MID_GATE_PLATE, MID_VREFN, MID_VDD):
        xs += [-12.2, 12.2]

# Draw every track from its first to its last point, vcm's beside the crossing outputs as one track a side
for (net, y), xs in points.items():
    half = 0.07 if net in NARROW else 0.15
    for part in ([x for x in xs if x < 0], [x for x in xs if x > 0]) if (net, y) == ("vcm", OUT_CROSS) else [xs]:
        sk.rect(top, "met2", min(part) - half, y - half, max(part) + half, y + half)

# Label the trim bits at the top edge and the probed inner nets
for bit, origin in BITS.items():
    sk.label(top, "met1", origin - 1.2, TOP - 0.2, bit)
for net, y in [("coupled_p", COUPLED), ("coupled_n", COUPLED), ("source_p", SOURCE_P), ("source_n", SOURCE_N),
               ("reservoir_top", RESERVOIR_TOP), ("reservoir_bottom", RESERVOIR_BOTTOM),
               ("gate_plate", MID_GATE_PLATE), ("shift_plate", SHIFT_PLATE)]:
    sk.label(top, "met2", min(points[(net, y)]), y, net)

sk.save(layout, top, sys.argv[1])
