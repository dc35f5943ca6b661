"""Maazo floating inverter amplifier layout"""
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sky130 as sk  # noqa: E402

layout, top = sk.new("maazo_fia")

# Set the heights of the bottom band: the pair rows and their met2 tracks
NROW, PROW = 1.7, 6.4  # diffusion bottoms of the nfet and pfet rows
INP, INN, VSS, BIAS_ON, RESET_ON = 0.3, 0.85, -0.3, -0.9, -1.5
T0, T1, T2, T3 = 4.1, 4.7, 5.3, 5.9  # between the rows
COUPLED_P, COUPLED_N, RESET_ON_B, VCM, VREFN, VREFP, VDD = 8.35, 8.95, 9.55, 10.15, 10.75, 11.35, 11.95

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
LEFT, RIGHT, BOTTOM, TOP = -28.61, 28.05, -1.685, 64.62  # cell edges

# List the devices: name, kind, x, y, w, l, gate side, then (net, track height) of gate, left and right strips.
# The n half mirrors the p half about x = 0. Each input pair is two islands of one finger of each side.
DEVICES = [
    ("XMlowerp_1", "nfet", -3.07, NROW, 2, 1, "bottom", ("inp", INP), ("outp", T1), ("source_n", T0)),
    ("XMlowern_1", "nfet", -1.77, NROW, 2, 1, "bottom", ("inn", INN), ("source_n", T0), ("outn", T2)),
    ("XMlowerp_2", "nfet", 0.17, NROW, 2, 1, "bottom", ("inp", INP), ("outp", T1), ("source_n", T0)),
    ("XMlowern_2", "nfet", 1.47, NROW, 2, 1, "bottom", ("inn", INN), ("source_n", T0), ("outn", T2)),
    ("XMupperp_1", "pfet", -1.65, PROW, 1, 0.22, "top", ("coupled_p", COUPLED_P), ("outp", T1), ("source_p", T3)),
    ("XMuppern_1", "pfet", -1.13, PROW, 1, 0.22, "top", ("coupled_n", COUPLED_N), ("source_p", T3), ("outn", T2)),
    ("XMupperp_2", "pfet", 0.31, PROW, 1, 0.22, "top", ("coupled_p", COUPLED_P), ("outp", T1), ("source_p", T3)),
    ("XMuppern_2", "pfet", 0.83, PROW, 1, 0.22, "top", ("coupled_n", COUPLED_N), ("source_p", T3), ("outn", T2)),
    ("XMbias_p", "nfet", -11.5, NROW, 0.42, 0.5, "bottom",
     ("bias_on", BIAS_ON), ("vrefn", T2), ("coupled_p", COUPLED_P)),
    ("XMbias_n", "nfet", 10.4, NROW, 0.42, 0.5, "bottom",
     ("bias_on", BIAS_ON), ("coupled_n", COUPLED_N), ("vrefn", T1)),
    ("XMreset_outp_n", "nfet_lvt", -9.7, NROW, 1, 0.15, "bottom", ("reset_on", RESET_ON), ("vcm", T0), ("outp", T1)),
    ("XMreset_outn_n", "nfet_lvt", 8.95, NROW, 1, 0.15, "bottom", ("reset_on", RESET_ON), ("outn", T2), ("vcm", T3)),
    ("XMreset_source_p_n", "nfet_lvt", -8.4, NROW, 1, 0.15, "bottom",
     ("reset_on", RESET_ON), ("vcm", T0), ("source_p", T3)),
    ("XMreset_source_n_n", "nfet_lvt", 7.65, NROW, 1, 0.15, "bottom",
     ("reset_on", RESET_ON), ("source_n", T0), ("vcm", T3)),
    ("XMreset_outp_p", "pfet", -7.3, PROW, 1, 0.15, "top", ("reset_on_b", RESET_ON_B), ("vcm", T0), ("outp", T1)),
    ("XMreset_outn_p", "pfet", 6.55, PROW, 1, 0.15, "top", ("reset_on_b", RESET_ON_B), ("outn", T2), ("vcm", T3)),
    ("XMreset_source_p_p", "pfet", -6.1, PROW, 1, 0.15, "top",
     ("reset_on_b", RESET_ON_B), ("vcm", T0), ("source_p", T3)),
    ("XMreset_source_n_p", "pfet", 5.35, PROW, 1, 0.15, "top",
     ("reset_on_b", RESET_ON_B), ("source_n", T0), ("vcm", T3)),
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

# Place the bias buffer at the right end of the bottom band
BIAS_X = 16.0
BIAS_TRACKS = {"in": 0.3, "gate_b": 0.85, "vdd": 2.9, "vss": 3.5, "b": 4.1, "on": 4.7}

# Place the trim bits' rows in the top band, and the bias buffer in the bottom band with its nfets moved left
for bit, origin in BITS.items():
    for name, kind, offset, w, *pins in BUFFER:
        DEVICES.append((name.format(bit), kind, origin + offset, TROW, w, 0.15, "bottom",
                        *[(net.format(bit), BIT_TRACKS[track]) for net, track in pins]))
for name, kind, offset, w, *pins in BUFFER[:2] + BUFFER[4:]:
    DEVICES.append((name.format("bias"), kind, BIAS_X + offset - (2.4 if kind == "nfet" else 0), NROW, w, 0.15,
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
    ("n", (-8.0, PROW, -7.57, PROW + 1), "vdd", VDD), ("n", (7.57, PROW, 8.0, PROW + 1), "vdd", VDD),
    ("n", (-10.0, SROW, -9.57, SROW + 1), "vdd", MID_VDD), ("n", (-2.4, SROW, -1.97, SROW + 1), "vdd", MID_VDD),
    ("p", (1.9, SROW, 2.35, SROW + 1), "vss", MID_VSS), ("p", (6.1, SROW, 6.55, SROW + 1), "vss", MID_VSS),
]

# List the n-wells: net, box
WELLS = [
    ("vrefp", (-3.725, PROW - 0.39, 3.725, PROW + 1.72)),
    ("vdd", (-8.305, PROW - 0.39, -5.045, PROW + 1.72)), ("vdd", (5.045, PROW - 0.39, 8.305, PROW + 1.72)),
    ("vdd", (-10.305, SROW - 0.72, -6.545, SROW + 8.39)), ("vdd", (-2.705, SROW - 0.72, -0.445, SROW + 1.39)),
]

# List the implants that merge the select areas of neighbouring devices: layer, box
IMPLANTS = [
    ("nsdm", (-5.065, NROW - 0.125, 5.065, NROW + 2.125)), ("psdm", (-2.865, PROW - 0.125, 2.865, PROW + 1.125)),
    ("nsdm", (-9.825, NROW - 0.125, -7.525, NROW + 1.125)), ("nsdm", (7.525, NROW - 0.125, 9.825, NROW + 1.125)),
    ("psdm", (-7.425, PROW - 0.125, -5.225, PROW + 1.125)), ("psdm", (5.225, PROW - 0.125, 7.425, PROW + 1.125)),
    ("psdm", (-9.125, SROW - 0.125, -6.725, SROW + 2.125)), ("nsdm", (6.725, SROW - 0.125, 11.625, SROW + 1.125)),
]

# List the risers that join tracks of one net: net, x, lower and upper height
RISERS = [
    ("vcm", -12.9, (T0, VCM)), ("vcm", 12.9, (T3, VCM)), ("vrefn", -13.4, (T2, VREFN)),
    ("vrefn", 13.4, (T1, VREFN, MID_VREFN)), ("source_p", -4.6, (T3, SOURCE_P)), ("source_n", 4.6, (T0, SOURCE_N)),
    ("vrefp", 0, (VREFP, MID_VREFP)), ("vdd", -11.2, (VDD, MID_VDD, TOP_VDD)), ("vss", 14.0, (VSS, MID_VSS, TOP_VSS)),
    ("gate_plate", 11.9, (GATE_PLATE, MID_GATE_PLATE)), ("reservoir_top", -6.0, (RESERVOIR_TOP, TOP_RESERVOIR_TOP)),
    ("trim1_plate", -12.8, (31.6, TRIM_PLATE)), ("trim0_plate", 12.8, (27.3, TRIM_PLATE)),
]

# Add each buffer's taps, well, merged implants and risers
for bit, origin in {**BITS, "bias": BIAS_X}.items():
    y, width, tracks = (NROW, 5.58, BIAS_TRACKS) if bit == "bias" else (TROW, 7.98, BIT_TRACKS)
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
RISERS += [("bias_b", 22.5, (BIAS_TRACKS["gate_b"], BIAS_TRACKS["b"])), ("bias_on", 23.1, (BIAS_ON, BIAS_TRACKS["on"])),
           ("vss", 23.7, (VSS, BIAS_TRACKS["vss"])), ("vdd", 15.4, (BIAS_TRACKS["vdd"], VDD))]

# Collect the x of every point that each met2 track (net, height) must reach; draw the inputs' tracks narrow
points, vias = defaultdict(list), defaultdict(list)
NARROW = {"inp", "inn"}


def capacitor(x, y, size, tab=None):
    """Draw a cap_mim_m3_1 with capm's lower left at (x, y) and a met3 tab of its bottom plate on one side."""
    # sk.mim would put a met4 strip on the tab, which blocks the met4 joins between top plates
    sk.rect(top, "capm", x, y, x + size, y + size)
    plate = sk.rect(top, "met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)
    for column in sk.contacts(size, 0.4, 0.4, 0.2):
        for row in sk.contacts(size, 0.4, 0.4, 0.2):
            sk.rect(top, "via3", x + column, y + row, x + column + 0.2, y + row + 0.2)
    grow = {side: (1.66 if side == tab else 0.2) for side in ("left", "bottom", "right", "top")}
    sk.rect(top, "met3", x - grow["left"], y - grow["bottom"], x + size + grow["right"], y + size + grow["top"])
    return plate


def stub(net, x, y, reach, width=0.26):
    """Run met1 from a pin at height y to the track of net at height reach, and drop a via onto it."""
    sk.rect(top, "met1", x - width / 2, min(y, reach), x + width / 2, max(y, reach))
    # Share the via of a pin closer than the via spacing allows
    near = [other for other in vias[(net, reach)] if abs(other - x) < 0.5]
    if near:
        sk.rect(top, "met1", min(x, near[0]) - 0.16, reach - 0.16, max(x, near[0]) + 0.16, reach + 0.16)
    else:
        sk.via(top, x, reach, "met1", "met2")
        vias[(net, reach)].append(x)
    points[(net, reach)].append(x)


def strip_stub(net, strip, reach):
    """Extend a source or drain strip to its track."""
    middle = strip.center()
    stub(net, middle.x, strip.bottom if reach < middle.y else strip.top, reach)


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

# Join each coupling capacitor's bottom plate to its shunt capacitor's top plate
for side in (-1, 1):
    sk.via(top, side * 10.63, 6.0, "met3", "met4")
    sk.rect(top, "met4", side * 10.38, 5.75, side * 12.955, 6.25)
    sk.via(top, side * 10.63, COUPLED_P if side < 0 else COUPLED_N, "met2", "met3")
    points[("coupled_p" if side < 0 else "coupled_n", COUPLED_P if side < 0 else COUPLED_N)].append(side * 10.63)

# Reach the shared bottom plates from met2
for net, x, y in [("gate_plate", 11.9, GATE_PLATE), ("shift_plate", 0, SHIFT_PLATE),
                  ("reservoir_bottom", 3.43, RESERVOIR_BOTTOM), ("trim2_plate", 6.09, TRIM_PLATE),
                  ("trim1_plate", -12.8, 31.6), ("trim0_plate", 12.8, 27.3)]:
    sk.via(top, x, y, "met2", "met3")
    points[(net, y)].append(x)

# Bring the top plates of the coupling and shift capacitors down to their tracks
for net, x, y, plate, reach in [("inp", -3.0, INP, couple_p, None), ("inn", 3.0, INN, couple_n, None),
                                ("outp", -3.9, 12.8, shift_p, T1), ("outn", 3.9, 12.8, shift_n, T2),
                                ("reservoir_top", -6.0, RESERVOIR_TOP, reservoir, None)]:
    sk.rect(top, "met4", x - 0.25, min(y, plate.bottom) - 0.25, x + 0.25, max(y, plate.bottom) + 0.5)
    if reach is None:
        sk.via(top, x, y, "met2", "met4")
        points[(net, y)].append(x)
    else:
        sk.via(top, x, y, "met1", "met4")
        stub(net, x, y, reach)

# Run the inputs' met4 to the bottom edge, narrow, for their ports
for net, x, y in [("inp", -3.0, INP), ("inn", 3.0, INN)]:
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

# Run the port tracks to the cell edges
EDGES = [("outp", T1, LEFT), ("outn", T2, RIGHT), ("reset_on", RESET_ON, LEFT), ("reset_on_b", RESET_ON_B, LEFT),
         ("vcm", VCM, LEFT), ("vrefn", VREFN, LEFT), ("vrefp", VREFP, LEFT), ("vdd", VDD, LEFT), ("vss", VSS, LEFT),
         ("vss", VSS, RIGHT), ("amplify_off_b", AMPLIFY_OFF_B, LEFT), ("amplify_on_b", AMPLIFY_ON_B, LEFT),
         ("reset_late_b", RESET_LATE_B, LEFT), ("amplify_on", AMPLIFY_ON, LEFT), ("amplify_off", AMPLIFY_OFF, LEFT),
         ("bias", BIAS_TRACKS["in"], RIGHT)]
for net, y, edge in EDGES:
    points[(net, y)].append(edge + (0.15 if edge < 0 else -0.15))
    sk.label(top, "met2", edge + (0.2 if edge < 0 else -0.2), y, net)

# Draw every track from its first to its last point
for (net, y), xs in points.items():
    half = 0.07 if net in NARROW else 0.15
    sk.rect(top, "met2", min(xs) - half, y - half, max(xs) + half, y + half)

# Label the trim bits at the top edge and the probed inner nets
for bit, origin in BITS.items():
    sk.label(top, "met1", origin - 1.2, TOP - 0.2, bit)
for net, y in [("coupled_p", COUPLED_P), ("coupled_n", COUPLED_N), ("source_p", SOURCE_P), ("source_n", SOURCE_N),
               ("reservoir_top", RESERVOIR_TOP), ("reservoir_bottom", RESERVOIR_BOTTOM),
               ("gate_plate", MID_GATE_PLATE), ("shift_plate", SHIFT_PLATE)]:
    sk.label(top, "met2", min(points[(net, y)]), y, net)

sk.save(layout, top, sys.argv[1])
