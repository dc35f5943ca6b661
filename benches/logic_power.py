"""Control logic power from the routed netlist"""

import argparse
import math
import os
import pathlib
import re
import subprocess
from dataclasses import dataclass

import converter_deck
import flow
import spice

FLOW_RESULTS = spice.ROOT / "build" / "flow" / "results" / "sky130hd" / "maazo_control" / "base"
NETLIST, PARASITICS, DELAYS = "6_final.v", "6_final.spef", "6_final_tt.sdf"
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
TOP = "maazo_control"
SCOPE = "maazo_replay/dut"
PORTS = ["clk", "rst_n", "decision", "track", "top_reset", "strobe", "coarse_up", "coarse_down", "fine_up",
         "fine_down", "amplify", "fia_reset", "zero", "share1", "share2", "read", "clear", "code", "valid"]
WIDTHS = {"coarse_up": 5, "coarse_down": 5, "fine_up": 6, "fine_down": 6, "code": 12}


class PowerError(RuntimeError):
    """A replay or power estimate that could not be made."""


def kit_cells():
    """The kit's standard-cell folder."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PowerError("PDK_ROOT is unset")
    folder = pathlib.Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    if not folder.is_dir():
        raise PowerError(f"missing {folder}")
    return folder


def read_waveform(path):
    """Times and values of one vector that ngspice's wrdata wrote."""
    if not path.is_file():
        raise PowerError(f"missing {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = (float(field) for field in fields[:2])
        except ValueError:
            raise PowerError(f"{path.name} line {number} is not a time and a value: {line!r}") from None
        if len(fields) != 2 or not (math.isfinite(time) and math.isfinite(value)):
            raise PowerError(f"{path.name} line {number} is not a time and a value: {line!r}")
        if times and time < times[-1]:
            raise PowerError(f"{path.name} line {number} goes back in time")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise PowerError(f"{path.name} holds no waveform")
    return times, values


def decisions_at_falling_edges(times, values, period, vdd, count):
    """The decision that the logic reads at each of the first count falling clock edges.

    The clock rises at each multiple of the period and starts to fall half a period later, as in
    the converter bench, and the decision is read just before that fall."""
    if not count > 0:
        raise PowerError(f"no edges to read: {count}")
    decisions = []
    index = 0
    for edge in range(count):
        when = edge * period + period / 2
        if when > times[-1]:
            raise PowerError(f"the waveform ends at {times[-1]:.4e} s, before falling edge {edge} at {when:.4e} s")
        while times[index + 1] < when:
            index += 1
        start, end = times[index], times[index + 1]
        share = (when - start) / (end - start) if end > start else 1.0
        level = values[index] + share * (values[index + 1] - values[index])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise PowerError(f"the decision is between levels at {level:.3f} V at falling edge {edge}")
        decisions.append(int(level > vdd / 2))
    return decisions


def testbench(period_ns, release_ns, start_ns, stop_ns, count, delays=None):
    """A bench that replays the decisions on the netlist and dumps one window of activity.

    With delays, the netlist takes that SDF file's delays before the clock starts."""
    wires = "\n".join(f"  wire [{WIDTHS[name] - 1}:0] {name};" if name in WIDTHS else f"  wire {name};"
                      for name in PORTS[3:])
    annotate = f'    $sdf_annotate("{delays}", dut);\n' if delays else ""
    return f"""// Maazo control replay

`timescale 1ns / 1ps
module maazo_replay;

  reg clk, rst_n, decision;
{wires}

  {TOP} dut (.*);

  // Hold reset and release it as the converter bench does
  initial begin
    rst_n = 1'b0;
    #({release_ns:.6f}) rst_n = 1'b1;
  end

  // Clock from time 0, and give each recorded decision a tenth of a period after its rising edge
  // The decisions are set in the clock's own loop, so that no edge can pass before they are counted.
  reg decisions [0:{count - 1}];
  integer edge_index;

  initial begin
{annotate}    $readmemb("decisions.txt", decisions);
    decision = 1'b0;
    for (edge_index = 0; edge_index < {count}; edge_index = edge_index + 1) begin
      clk = 1'b1;
      #({period_ns / 10:.6f}) decision = decisions[edge_index];
      #({period_ns / 2 - period_ns / 10:.6f}) clk = 1'b0;
      #({period_ns / 2:.6f});
    end
  end

  // Report each code
  always @(posedge valid) begin
    #({period_ns / 4:.6f});
    $display("code = %0d", code);
  end

  // Dump the cells' pins over the window, and close it at its end
  initial begin
    #({start_ns:.6f});
    $dumpfile("logic.vcd");
    $dumpvars(2, dut);
    #({stop_ns - start_ns:.6f});
    $dumpall;
    $finish;
  end

endmodule
"""


@dataclass
class Annotation:
    """What Icarus applied of an SDF file."""
    cell_delays: int        # IOPATH entries, all applied
    wire_delays: int        # INTERCONNECT entries, all applied
    timing_checks: int      # checks that Icarus does not apply
    notes: list             # header fields that Icarus could not read


DELAY_ENTRY = re.compile(r"^\s*\((IOPATH|INTERCONNECT|COND|CONDELSE)\b")
TIMING_CHECK = re.compile(r"^\s*\((SETUP|HOLD|SETUPHOLD|RECOVERY|REMOVAL|RECREM|WIDTH|PERIOD|SKEW|NOCHANGE)\b")
TRIPLE = re.compile(r"\(([^():]*):([^():]*):([^():]*)\)")
ICARUS_SDF = re.compile(r"^SDF (ERROR|WARNING|INFO): (.+?):(\d+): (?:loaded from \S+: )?(.*)$")


def sdf_entries(text, name="the SDF file"):
    """Each delay entry of an SDF file, each block of timing checks, and the first cell's line.

    Return ({line: kind} of delays, {line of TIMINGCHECK: checks in it}, line of the first CELL). A delay
    whose value has no typical field is refused: Icarus takes the typical value, and skips an empty one
    without a word."""
    delays, checks = {}, {}
    first_cell, block = None, None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("(CELL") and not stripped.startswith("(CELLTYPE"):
            first_cell = first_cell or number
        elif stripped.startswith("(TIMINGCHECK"):
            block = number
            checks[block] = 0
        elif TIMING_CHECK.match(line):
            if block is None:
                raise PowerError(f"{name} line {number} is a timing check outside a TIMINGCHECK block")
            checks[block] += 1
        elif DELAY_ENTRY.match(line):
            kind = DELAY_ENTRY.match(line).group(1)
            if kind in ("COND", "CONDELSE"):
                raise PowerError(f"{name} line {number} is a conditional delay, which Icarus does not apply")
            values = TRIPLE.findall(line)
            if not values:
                raise PowerError(f"{name} line {number} gives no delay: {stripped!r}")
            if any(not typical.strip() and (low.strip() or high.strip()) for low, typical, high in values):
                raise PowerError(f"{name} line {number} has no typical delay, which Icarus would skip: {stripped!r}")
            delays[number] = kind
        elif stripped.startswith("(DELAY") or stripped.startswith("(ABSOLUTE"):
            block = None
    if not delays:
        raise PowerError(f"{name} holds no delays")
    if first_cell is None:
        raise PowerError(f"{name} holds no cells")
    return delays, checks, first_cell


def delay_annotation(sdf_text, log_text, name="the SDF file"):
    """Check Icarus's account of an annotation against the SDF file, entry by entry.

    Every cell and wire delay must be applied: a message on a delay's line, a wire delay that Icarus did not
    confirm, or a message that names no line of the file is an error. Timing checks are counted, since Icarus
    applies none, and unreadable header fields are noted."""
    delays, checks, first_cell = sdf_entries(sdf_text, name)
    confirmed, notes = set(), []
    refused = {}
    for line in log_text.splitlines():
        line = line.strip()
        match = ICARUS_SDF.match(line)
        if not match:
            if line.startswith("SDF INFO:"):
                continue
            if line.startswith("SDF") or re.search(r"\berror\b|\bwarning\b", line, re.I):
                raise PowerError(f"Icarus gave a message that names no line of {name}: {line!r}")
            continue
        level, number, message = match.group(1), int(match.group(3)), match.group(4)
        if level == "INFO":
            if message.startswith("Created a vpiInterModPath"):
                confirmed.add(number)
        elif number in checks and message.startswith("TIMINGCHECK not supported"):
            continue
        elif number < first_cell:
            notes.append(f"line {number}: {message}")
        else:
            refused.setdefault(number, message)
    unconfirmed = [number for number, kind in delays.items() if kind == "INTERCONNECT" and number not in confirmed]
    for number in unconfirmed:
        refused.setdefault(number, "no wire delay was created")
    if refused:
        number = min(refused)
        raise PowerError(f"Icarus left {len(refused)} entries of {name} unapplied, "
                         f"the first at line {number}: {refused[number]}")
    return Annotation(cell_delays=sum(kind == "IOPATH" for kind in delays.values()),
                      wire_delays=sum(kind == "INTERCONNECT" for kind in delays.values()),
                      timing_checks=sum(checks.values()), notes=notes)


def simulate(folder, decisions, period, release, start, stop, sources, delays=None):
    """Run the logic's sources in Icarus on the decisions; return the VCD, the codes they gave, and the annotation.

    Without delays the kit's functional models switch every gate at once, so the activity has no glitches.
    With an SDF file the kit's timing models take its cell and wire delays, and glitches that outlast a cell's
    delay pass through it as they would in silicon."""
    if len(decisions) * period < stop:
        raise PowerError(f"{len(decisions)} decisions do not reach the end of the window at {stop:.4e} s")
    folder = pathlib.Path(folder).resolve()
    cells = kit_cells() / "verilog"
    sdf = pathlib.Path(delays).resolve() if delays else None
    if sdf and not sdf.is_file():
        raise PowerError(f"missing {sdf}")
    bench = folder / "maazo_replay.sv"
    bench.write_text(testbench(period * 1e9, release * 1e9, start * 1e9, stop * 1e9, len(decisions), sdf))
    (folder / "decisions.txt").write_text("".join(f"{bit}\n" for bit in decisions))
    binary = folder / "maazo_replay.vvp"

    # Compile the kit's timing models for the delays, or its functional models with unit delays in the registers
    options = ["-gspecify", "-ginterconnect"] if sdf else ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    command = ["iverilog", "-g2012", *options, "-o", str(binary), "-s", "maazo_replay",
               str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"),
               *(str(pathlib.Path(source).resolve()) for source in sources), str(bench)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise PowerError(f"iverilog failed: {result.stderr.strip()[-400:]}")
    run = ["vvp", "-n", str(binary)] + (["-sdf-verbose"] if sdf else [])
    result = subprocess.run(run, capture_output=True, text=True, cwd=folder, timeout=600)
    log = folder / "maazo_replay.log"
    log.write_text(result.stdout + result.stderr)
    vcd = folder / "logic.vcd"
    if result.returncode != 0 or not vcd.is_file():
        raise PowerError(f"the replay failed; see {log}")
    applied = delay_annotation(sdf.read_text(), result.stdout + "\n" + result.stderr, sdf.name) if sdf else None
    codes = [int(value) for value in re.findall(r"^code = (\d+)$", result.stdout, re.M)]
    return vcd, codes, applied


def total_power(report):
    """Total power in watts from OpenSTA's report_power."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", report, re.M)
    if not match:
        raise PowerError("report_power gave no total")
    try:
        total = float(match.group(4))
    except ValueError:
        raise PowerError(f"report_power gave a total of {match.group(4)!r}") from None
    if not total > 0:
        raise PowerError(f"report_power gave a total of {total}")
    return total


def annotation(report):
    """Pins that the VCD annotated, and pins it left out."""
    annotated = re.search(r"^vcd\s+(\d+)$", report, re.M)
    left = re.search(r"^unannotated\s+(\d+)$", report, re.M)
    if not annotated or not left:
        raise PowerError("report_activity_annotation gave no counts")
    return int(annotated.group(1)), int(left.group(1))


def opensta_power(folder, vcd, period, netlist, spef):
    """Power of the routed netlist at tt with the VCD's activity, in watts."""
    liberty = kit_cells() / "lib" / TYPICAL_LIBERTY
    netlist, spef = pathlib.Path(netlist).resolve(), pathlib.Path(spef).resolve()
    script = folder / "logic_power.tcl"
    script.write_text(f"""# Maazo control power
read_liberty {liberty}
read_verilog {netlist}
link_design {TOP}
read_spef {spef}
create_clock -name clk -period {period * 1e9:.6f} [get_ports clk]
set_propagated_clock [all_clocks]
read_vcd -scope {SCOPE} {vcd}
report_activity_annotation
report_power
""")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            cwd=folder, timeout=600)
    report = result.stdout + result.stderr
    (folder / "logic_power.log").write_text(report)
    if result.returncode != 0 or re.search(r"^Error", report, re.M):
        raise PowerError(f"OpenSTA failed; see {folder / 'logic_power.log'}")
    annotated, left = annotation(report)
    if annotated == 0 or left > 0:
        raise PowerError(f"the VCD annotated {annotated} pins and left {left}; see {folder / 'logic_power.log'}")
    return total_power(report)


@dataclass
class Estimate:
    """The logic's power over one replayed window, with and without the routed delays."""
    power: float                # watts, with the SDF delays, so glitches count
    zero_delay_power: float     # watts, with no gate delay, as a check on the glitches' share
    codes: list
    annotation: Annotation


def estimate(folder, decisions, period, release, start, stop, results=FLOW_RESULTS):
    """OpenSTA's estimate of the logic's power over one window of the replayed decisions, and the codes."""
    outputs = [results / name for name in (NETLIST, PARASITICS, DELAYS)]
    for path in outputs:
        if not path.is_file():
            raise PowerError(f"missing {path}: run make flow first")
    try:
        flow.check_fresh(outputs, [spice.ROOT / name for name in flow.SOURCES])
    except flow.FlowError as error:
        raise PowerError(str(error)) from None
    netlist, spef, sdf = outputs
    folder = pathlib.Path(folder).resolve()
    found = {}
    for label, delays in (("delays", sdf), ("zero_delay", None)):
        replay = folder / label
        replay.mkdir(parents=True, exist_ok=True)
        vcd, codes, applied = simulate(replay, decisions, period, release, start, stop, [netlist], delays)
        found[label] = (opensta_power(replay, vcd, period, netlist, spef), codes, applied)
    if found["delays"][1] != found["zero_delay"][1]:
        raise PowerError(f"the replay gives codes {found['delays'][1]} with the delays "
                         f"and {found['zero_delay'][1]} without")
    return Estimate(power=found["delays"][0], zero_delay_power=found["zero_delay"][0],
                    codes=found["delays"][1], annotation=found["delays"][2])


def main():
    """Replay a conversion's recorded decisions on the routed netlist and print the logic's power."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", type=pathlib.Path, help="decision.txt from a conversion bench's run folder")
    parser.add_argument("--fclk", type=float, default=20e6, help="the clock of that run in Hz (20e6)")
    parser.add_argument("--vdd", type=float, default=1.8, help="the supply of that run in V (1.8)")
    arguments = parser.parse_args()
    period = 1 / arguments.fclk
    release = converter_deck.release(period)
    start, stop = converter_deck.clock_start(0, 0, period), converter_deck.clock_start(0, 8, period)

    # Read the decisions at the falling edges of that run's clock
    times, values = read_waveform(arguments.waveform)
    decisions = decisions_at_falling_edges(times, values, period, arguments.vdd, round(stop / period))
    folder = spice.ROOT / "build" / "logic_power" / f"{arguments.fclk / 1e6:g}MHz"
    folder.mkdir(parents=True, exist_ok=True)
    spice.say(f"replaying {len(decisions)} decisions at {arguments.fclk / 1e6:g} MHz into "
              f"{folder.relative_to(spice.ROOT)}")

    # Replay them with and without the routed delays
    found = estimate(folder, decisions, period, release, start, stop)
    applied = found.annotation
    spice.say(f"Icarus applied all {applied.cell_delays} cell delays and {applied.wire_delays} wire delays, "
              f"and none of {applied.timing_checks} timing checks")
    print(f"codes = {' '.join(map(str, found.codes))}")
    print(f"logic_power_uw = {found.power * 1e6:.3f}")
    print(f"logic_zero_delay_power_uw = {found.zero_delay_power * 1e6:.3f}")


if __name__ == "__main__":
    spice.command(main, (PowerError,))
