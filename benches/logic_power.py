"""Control logic power from the routed netlist"""

import math
import os
import pathlib
import re
import subprocess

import flow
import spice

FLOW_RESULTS = spice.ROOT / "build" / "flow" / "results" / "sky130hd" / "maazo_control" / "base"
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


def testbench(period_ns, release_ns, start_ns, stop_ns, count):
    """A bench that replays the decisions on the netlist and dumps one window of activity."""
    wires = "\n".join(f"  wire [{WIDTHS[name] - 1}:0] {name};" if name in WIDTHS else f"  wire {name};"
                      for name in PORTS[3:])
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
    $readmemb("decisions.txt", decisions);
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


def simulate(folder, decisions, period, release, start, stop, sources):
    """Run the logic's sources in Icarus on the decisions; return the VCD and the codes they gave."""
    if len(decisions) * period < stop:
        raise PowerError(f"{len(decisions)} decisions do not reach the end of the window at {stop:.4e} s")
    folder = pathlib.Path(folder).resolve()
    cells = kit_cells() / "verilog"
    bench = folder / "maazo_replay.sv"
    bench.write_text(testbench(period * 1e9, release * 1e9, start * 1e9, stop * 1e9, len(decisions)))
    (folder / "decisions.txt").write_text("".join(f"{bit}\n" for bit in decisions))
    binary = folder / "maazo_replay.vvp"

    # Compile the kit's functional models, with unit delays in the registers only
    # Gates switch without delay, so the activity has no glitches and their power is left out.
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary), "-s", "maazo_replay",
               str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"),
               *(str(pathlib.Path(source).resolve()) for source in sources), str(bench)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise PowerError(f"iverilog failed: {result.stderr.strip()[-400:]}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / "maazo_replay.log").write_text(result.stdout + result.stderr)
    vcd = folder / "logic.vcd"
    if result.returncode != 0 or not vcd.is_file():
        raise PowerError(f"the replay failed; see {folder / 'maazo_replay.log'}")
    codes = [int(value) for value in re.findall(r"^code = (\d+)$", result.stdout, re.M)]
    return vcd, codes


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


def estimate(folder, decisions, period, release, start, stop, results=FLOW_RESULTS):
    """OpenSTA's estimate of the logic's power over one window of the replayed decisions, and the codes."""
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise PowerError(f"missing {path}: run make flow first")
    try:
        flow.check_fresh([netlist, spef], [spice.ROOT / name for name in flow.SOURCES])
    except flow.FlowError as error:
        raise PowerError(str(error)) from None
    folder = pathlib.Path(folder).resolve()
    vcd, codes = simulate(folder, decisions, period, release, start, stop, [netlist])
    return opensta_power(folder, vcd, period, netlist, spef), codes
