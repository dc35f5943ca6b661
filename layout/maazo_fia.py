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
NROW, PROW = 0.45, 6.4  # diffusion bottoms of the nfet and pfet rows
RESET_ON, BIAS_ON, LOW_VSS, INPUT, INPUT_CROSS, VSS = -3.45, -2.85, -2.25, -1.65, -1.05, -0.45
LOW_SOURCE_N, LOW_SOURCE_P, OUT, OUT_CROSS, HIGH_SOURCE_P, HIGH_SOURCE_N = 2.9, 3.5, 4.1, 4.7, 5.3, 5.9
LOW_VCM, COUPLED, COUPLED_CROSS, VCM, RESET_ON_B, VREFN, VREFP, VDD = 8.15, 8.75, 9.35, 9.95, 10.55, 11.15, 11.75, 12.35
SHIFT_TAP = 12.875  # where the shift capacitors' top plates drop to met1
MIRROR_REACH = 13.6  # tracks crossing x = 0 here reach at least this far on both sides

# Set the heights of the middle band: gate tracks, the switch row, and the tracks above it
SROW = 17.8
AMPLIFY_OFF_B, AMPLIFY_ON_B, RESET_LATE_B, GATE_PLATE, AMPLIFY_ON, AMPLIFY_OFF = 13.4, 14.0, 14.6, 15.58, 16.2, 16.8
SHIFT_PLATE, MID_VREFP, SOURCE_P, RESERVOIR_TOP, SOURCE_N, MID_VSS, MID_GATE_PLATE, MID_VREFN, MID_VDD = (
    25.95, 26.55, 27.15, 27.75, 28.35, 28.95, 29.55, 30.15, 30.75)

# Set the heights of the top band: the trim row, its gate tracks below and its tracks above
TROW = 36.4
BIT, BIT_B, BIT_ON = 34.35, 34.95, 35.55
TOP_VDD, TOP_VSS, TOP_RESERVOIR_TOP, RESERVOIR_BOTTOM, TOP_BIT_B, TOP_BIT_ON, TRIM_PLATE = (
    37.75, 38.35, 38.95, 39.55, 40.15, 40.75, 41.35)
LEFT, RIGHT, BOTTOM, TOP = -28.61, 28.05, -3.8, 64.62  # cell edges

# List the devices: name, kind, x, y, w, l, gate side, then (net, track height) of gate, left and right strips.
# A pin given two heights drops its via on the first and runs on across the second, as its mirror twin's does.
# The n half mirrors the p half about x = 0. Each input pair is two islands of one finger of each side; the n
# side's outer pins step from the CROSS tracks to the main ones (see RISERS). The source resets sit one nfet and
# one pfet a side, so each side's capacitor plates see both sources, and source_p and source_n each have a track
# on both sides of the outputs.
DEVICES = [
    ("XMlowerp_1", "nfet", -3.07, NROW, 2, 1, "bottom",
     ("inp", INPUT), ("outp", (OUT, OUT_CROSS)), ("source_n", LOW_SOURCE_N)),
    ("XMlowern_1", "nfet", -1.77, NROW, 2, 1, "bottom",
     ("inn", (INPUT_CROSS, INPUT)), ("source_n", LOW_SOURCE_N), ("outn", OUT_CROSS)),
    ("XMlowerp_2", "nfet", 0.17, NROW, 2, 1, "bottom",
     ("inp", INPUT), ("outp", (OUT, OUT_CROSS)), ("source_n", LOW_SOURCE_N)),
    ("XMlowern_2", "nfet", 1.47, NROW, 2, 1, "bottom",
     ("inn", (INPUT_CROSS, INPUT)), ("source_n", LOW_SOURCE_N), ("outn", OUT_CROSS)),
    ("XMupperp_1", "pfet", -1.65, PROW, 1, 0.22, "top",
     ("coupled_p", (COUPLED, COUPLED_CROSS)), ("outp", OUT), ("source_p", HIGH_SOURCE_P)),
    ("XMuppern_1", "pfet", -1.13, PROW, 1, 0.22, "top",
     ("coupled_n", COUPLED_CROSS), ("source_p", HIGH_SOURCE_P), ("outn", (OUT_CROSS, OUT))),
    ("XMupperp_2", "pfet", 0.31, PROW, 1, 0.22, "top",
     ("coupled_p", (COUPLED, COUPLED_CROSS)), ("outp", OUT), ("source_p", HIGH_SOURCE_P)),
    ("XMuppern_2", "pfet", 0.83, PROW, 1, 0.22, "top",
     ("coupled_n", COUPLED_CROSS), ("source_p", HIGH_SOURCE_P), ("outn", (OUT_CROSS, OUT))),
    ("XMbias_p", "nfet", -11.5, NROW, 0.42, 0.5, "bottom",
     ("bias_on", BIAS_ON), ("vrefn", VREFN), ("coupled_p", COUPLED)),
    ("XMbias_n", "nfet", 10.4, NROW, 0.42, 0.5, "bottom",
     ("bias_on", BIAS_ON), ("coupled_n", COUPLED), ("vrefn", VREFN)),
    ("XMreset_outp_n", "nfet_lvt", -9.7, NROW, 1, 0.15, "bottom",
     ("reset_on", RESET_ON), ("vcm", OUT_CROSS), ("outp", OUT)),
    ("XMreset_outn_n", "nfet_lvt", 8.95, NROW, 1, 0.15, "bottom",
     ("reset_on", RESET_ON), ("outn", OUT), ("vcm", OUT_CROSS)),
    ("XMreset_source_p_n", "nfet_lvt", -8.4, NROW, 1, 0.15, "bottom",
     ("reset_on", RESET_ON), ("vcm", OUT_CROSS), ("source_p", LOW_SOURCE_P)),
    ("XMreset_source_n_n", "nfet_lvt", 7.65, NROW, 1, 0.15, "bottom",
     ("reset_on", RESET_ON), ("source_n", (LOW_SOURCE_N, LOW_SOURCE_P)), ("vcm", OUT_CROSS)),
    ("XMreset_outp_p", "pfet", -7.9, PROW, 1, 0.15, "top",
     ("reset_on_b", RESET_ON_B), ("vcm", OUT_CROSS), ("outp", OUT)),
    ("XMreset_outn_p", "pfet", 7.15, PROW, 1, 0.15, "top",
     ("reset_on_b", RESET_ON_B), ("outn", OUT), ("vcm", OUT_CROSS)),
    ("XMreset_source_n_p", "pfet", -6.7, PROW, 1, 0.15, "top",
     ("reset_on_b", RESET_ON_B), ("vcm", OUT_CROSS), ("source_n", (HIGH_SOURCE_N, HIGH_SOURCE_P))),
    ("XMreset_source_p_p", "pfet", 5.95, PROW, 1, 0.15, "top",
     ("reset_on_b", RESET_ON_B), ("source_p", HIGH_SOURCE_P), ("vcm", OUT_CROSS)),
    ("XMcharge_top", "pfet", -9.0, SROW, 2, 0.15, "bottom",
     ("amplify_off_b", AMPLIFY_OFF_B), ("vrefp", MID_VREFP), ("reservoir_top", RESERVOIR_TOP)),
    ("XMconnect_top", "pfet", -7.6, SROW, 8, 0.15, "bottom",
     ("amplify_on_b", AMPLIFY_ON_B), ("source_p", SOURCE_P), ("reservoir_top", RESERVOIR_TOP)),
    ("XMshift_up", "pfet", -1.5, SROW, 1, 0.15, "bottom",
     ("reset_late_b", RESET_LATE_B), ("vrefp", MID_VREFP), ("shift_plate", SHIFT_PLATE)),
    ("XMshift_down", "nfet", 0.75, SROW, 1, 0.15, "bottom",
     ("reset_late_b", RESET_LATE_B), ("shift_plate", SHIFT_PLATE), ("vss", MID_VSS)),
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
BITS = {"trim1": -23.0, "trim2": -3.0, "trim0": 16.0}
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
    ("nfet", -4.94, NROW, 2, 1, "bottom", "vss"), ("nfet", 3.34, NROW, 2, 1, "bottom", "vss"),
    ("pfet", -2.74, PROW, 1, 0.22, "top", "vrefp"), ("pfet", 1.92, PROW, 1, 0.22, "top", "vrefp"),
]

# List the free taps: kind, box, net, track height
TAPS = [
    ("p", (-12.2, NROW, -11.77, NROW + 1), "vss", VSS), ("p", (11.77, NROW, 12.2, NROW + 1), "vss", VSS),
    ("p", (-6.5, NROW, -6.05, NROW + 1), "vss", VSS), ("p", (6.05, NROW, 6.5, NROW + 1), "vss", VSS),
    ("n", (-3.42, PROW, -3.01, PROW + 1), "vrefp", VREFP), ("n", (3.01, PROW, 3.42, PROW + 1), "vrefp", VREFP),
    ("n", (-8.6, PROW, -8.17, PROW + 1), "vdd", VDD), ("n", (8.17, PROW, 8.6, PROW + 1), "vdd", VDD),
    ("n", (-10.0, SROW, -9.57, SROW + 1), "vdd", MID_VDD), ("n", (-2.4, SROW, -1.97, SROW + 1), "vdd", MID_VDD),
    ("p", (1.9, SROW, 2.35, SROW + 1), "vss", MID_VSS), ("p", (6.1, SROW, 6.55, SROW + 1), "vss", MID_VSS),
]

# List the n-wells: net, box
WELLS = [
    ("vrefp", (-3.725, PROW - 0.39, 3.725, PROW + 1.72)),
    ("vdd", (-8.905, PROW - 0.39, -5.645, PROW + 1.72)), ("vdd", (5.645, PROW - 0.39, 8.905, PROW + 1.72)),
    ("vdd", (-10.305, SROW - 0.72, -6.545, SROW + 8.39)), ("vdd", (-2.705, SROW - 0.72, -0.445, SROW + 1.39)),
]

# List the implants that merge the select areas of neighbouring devices: layer, box
IMPLANTS = [
    ("nsdm", (-5.065, NROW - 0.125, 5.065, NROW + 2.125)), ("psdm", (-2.865, PROW - 0.125, 2.865, PROW + 1.125)),
    ("nsdm", (-9.825, NROW - 0.125, -7.525, NROW + 1.125)), ("nsdm", (7.525, NROW - 0.125, 9.825, NROW + 1.125)),
    ("psdm", (-8.025, PROW - 0.125, -5.825, PROW + 1.125)), ("psdm", (5.825, PROW - 0.125, 8.025, PROW + 1.125)),
    ("psdm", (-9.125, SROW - 0.125, -6.725, SROW + 2.125)), ("nsdm", (6.725, SROW - 0.125, 11.625, SROW + 1.125)),
]

# List the risers that join tracks of one net: net, x, track heights. Each source has a riser on both sides.
RISERS = [
    ("inn", 2.27, (INPUT, INPUT_CROSS)), ("outn", 2.92, (OUT, OUT_CROSS)),
    ("coupled_n", 1.24, (COUPLED, COUPLED_CROSS)),
    ("vcm", -12.9, (OUT_CROSS, LOW_VCM, VCM)), ("vcm", 12.9, (OUT_CROSS, LOW_VCM, VCM)),
    ("source_p", -4.6, (LOW_SOURCE_P, HIGH_SOURCE_P, SOURCE_P)),
    ("source_p", 4.6, (LOW_SOURCE_P, HIGH_SOURCE_P, SOURCE_P)),
    ("source_n", -5.2, (LOW_SOURCE_N, HIGH_SOURCE_N, SOURCE_N)),
    ("source_n", 5.2, (LOW_SOURCE_N, HIGH_SOURCE_N, SOURCE_N)),
    ("vss", -4.14, (LOW_VSS, VSS)), ("vss", 4.14, (LOW_VSS, VSS)),
    ("vss", -14.0, (VSS, MID_VSS)), ("vss", 14.0, (VSS, MID_VSS, TOP_VSS)),
    ("vrefp", 0, (VREFP, MID_VREFP)), ("vrefn", 13.4, (VREFN, MID_VREFN)), ("vdd", -11.2, (VDD, MID_VDD, TOP_VDD)),
    ("gate_plate", 11.9, (GATE_PLATE, MID_GATE_PLATE)), ("reservoir_top", -5.8, (RESERVOIR_TOP, TOP_RESERVOIR_TOP)),
    ("trim1_plate", -12.8, (31.6, TRIM_PLATE)), ("trim0_plate", 12.8, (27.3, TRIM_PLATE)),
]

# List the spurs, met1 that hangs from a via to mirror a crossing on the other side: net, x, via height, far end
SPURS = [("vdd", -15.4, VDD, BIAS_TRACKS["vdd"] - 0.16), ("bias_on", -13.5, BIAS_ON, BIAS_TRACKS["on"] + 0.16),
         ("reservoir_top", 5.8, RESERVOIR_TOP, 33.8)]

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
ROW1, ROW2, ROW3 = 2.55, 17.23, 33.51
couple_p = capacitor(-9.7, ROW1, 7.6, "left")
couple_n = capacitor(2.1, ROW1, 7.6, "right")
shunt_p = capacitor(-25.84, ROW1, 13.08, "left")
shunt_n = capacitor(12.76, ROW1, 13.08, "right")
shift_p = capacitor(-9.21, ROW2, 8.79, "left")
shift_n = capacitor(0.42, ROW2, 8.79, "right")
trim1 = capacitor(-28.41, ROW2, 14.68, "right")
trim0 = capacitor(13.73, ROW2, 10.34, "left")
reservoir = capacitor(-28.41, ROW3, 30.91, "right")
trim2 = capacitor(7.02, ROW3, 20.83, "left")

# Join the shared bottom plates (gate_plate, shift_plate)
sk.rect(top, "met3", -12.56, ROW1 + 12.78, 12.56, ROW1 + 13.28)
sk.rect(top, "met3", -0.3, ROW2 - 0.2, 0.3, ROW2 + 8.99)

# Join the reservoir and trim top plates on met4
sk.rect(top, "met4", reservoir.right - 1, ROW3 + 10, trim2.left + 1, ROW3 + 20)
sk.rect(top, "met4", -20, trim1.top - 1, -16, reservoir.bottom + 1)
sk.rect(top, "met4", 17, trim0.top - 1, 21, trim2.bottom + 1)

# Shield the shunt capacitors' top edges from the tracks and trim capacitors above, tied to the gate_plate bar;
# 0.4 um keeps the wide-metal spacing to the top plates
for side in (-1, 1):
    sk.rect(top, "met4", side * 26.2, ROW1 + 13.285, side * 12.05, ROW1 + 13.585)
    sk.rect(top, "met4", side * 12.55, ROW1 + 12.78, side * 12.05, ROW1 + 13.585)
    sk.via(top, side * 12.3, ROW1 + 13.03, "met3", "met4")

# Shield the shift capacitors' top edges from the reservoir and trim capacitors above, tied to the shift_plate bar
sk.rect(top, "met4", -10.5, ROW2 + 9.0, 10.5, ROW2 + 9.3)
sk.rect(top, "met4", -0.165, ROW2 + 8.44, 0.165, ROW2 + 9.3)
sk.rect(top, "via3", -0.1, ROW2 + 8.54, 0.1, ROW2 + 8.74)

# Shield the bias buffer from the shunt capacitor above it with met3 on vss, 1.2 um below the bottom plate, and
# mirror the shield on the other side
for side in (-1, 1):
    sk.rect(top, "met3", side * 13.2, BOTTOM, side * 27.5, ROW1 - 1.45)
    sk.via(top, side * 15.0, VSS, "met2", "met3")

# Join each coupling capacitor's bottom plate to its shunt capacitor's top plate
for side in (-1, 1):
    sk.via(top, side * 10.63, 6.0, "met3", "met4")
    sk.rect(top, "met4", side * 10.38, 5.75, side * 12.955, 6.25)
    sk.via(top, side * 10.63, COUPLED, "met2", "met3")
    points[("coupled_p" if side < 0 else "coupled_n", COUPLED)].append(side * 10.63)

# Reach the shared bottom plates from met2
for net, x, y in [("gate_plate", 11.9, GATE_PLATE), ("shift_plate", 0, SHIFT_PLATE),
                  ("reservoir_bottom", 3.43, RESERVOIR_BOTTOM), ("trim2_plate", 6.09, TRIM_PLATE),
                  ("trim1_plate", -12.8, 31.6), ("trim0_plate", 12.8, 27.3)]:
    sk.via(top, x, y, "met2", "met3")
    points[(net, y)].append(x)

# Bring the top plates of the coupling and shift capacitors down to their tracks, the inputs' narrow
for net, x, y, plate, reach in [("inp", -3.0, INPUT, couple_p, None), ("inn", 3.0, INPUT, couple_n, None),
                                ("outp", -3.9, SHIFT_TAP, shift_p, OUT), ("outn", 3.9, SHIFT_TAP, shift_n, OUT),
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
for net, x, y in [("inp", -3.0, INPUT), ("inn", 3.0, INPUT)]:
    sk.rect(top, "met4", x - 0.15, BOTTOM, x + 0.15, y)
    sk.label(top, "met4", x, BOTTOM + 0.15, net)

# Draw the devices and run their pins to the tracks
for name, kind, x, y, w, l, side, gate, left, right in DEVICES:
    device = sk.mosfet(top, kind, x, y, w, l, gate=side, well=False)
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
sk.rect(top, "npc", -2.795, NROW - 0.55, 2.795, NROW - 0.18)
sk.rect(top, "npc", -1.425, PROW + 1.18, 1.425, PROW + 1.55)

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
         ("amplify_on_b", AMPLIFY_ON_B, LEFT), ("reset_late_b", RESET_LATE_B, LEFT), ("amplify_on", AMPLIFY_ON, LEFT),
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
    elif y < SHIFT_TAP and net not in TWINS and y != OUT_CROSS and min(xs) <= 0 <= max(xs):
        xs += [-min(max(xs), MIRROR_REACH), -max(min(xs), -MIRROR_REACH)]
    elif y in (AMPLIFY_OFF_B, AMPLIFY_ON_B, RESET_LATE_B, GATE_PLATE, AMPLIFY_ON, AMPLIFY_OFF):
        xs += [-12.2, 12.2]
    elif y in (SHIFT_PLATE, MID_VREFP, SOURCE_P, RESERVOIR_TOP, SOURCE_N, MID_VSS, MID_GATE_PLATE, MID_VREFN, MID_VDD):
        xs += [-10.0, 10.0]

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
