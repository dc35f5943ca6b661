"""Logic power tests"""

import random
import re
import subprocess

import pytest

import converter_deck
import logic_power
from conftest import ROOT
from maazo import weights

PERIOD = 50e-9
SOURCES = [ROOT / "logic" / "maazo_weights.sv", ROOT / "logic" / "maazo_control.sv"]
CELLS = ROOT / "tests" / "cases" / "delay_cells.v"
DELAYS = ROOT / "tests" / "cases" / "delay_cells.sdf"

# Typed from one OpenSTA report_power of the routed control logic
REPORT = """Annotated 4164 pin activities.
vcd          4164
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.96e-05   2.49e-06   8.49e-10   2.21e-05  13.0%
Combinational          1.22e-05   2.21e-05   4.81e-09   3.43e-05  20.3%
Clock                  8.76e-05   2.53e-05   5.21e-10   1.13e-04  66.7%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.19e-04   4.99e-05   6.18e-09   1.69e-04 100.0%
                          70.5%      29.5%       0.0%
"""


def square_decisions(pattern, period=PERIOD, vdd=1.8):
    """A waveform that takes each level a fifth of a period after each rising edge."""
    times, values = [0.0], [0.0]
    for edge, bit in enumerate(pattern):
        change = edge * period + 0.2 * period
        times += [change, change + 0.2e-9]
        values += [values[-1], bit * vdd]
    times.append(len(pattern) * period)
    values.append(values[-1])
    return times, values


def test_waveform_gives_the_decision_read_at_each_falling_edge():
    pattern = [0, 1, 1, 0, 1, 0, 0]
    times, values = square_decisions(pattern)
    assert logic_power.decisions_at_falling_edges(times, values, PERIOD, 1.8, len(pattern)) == pattern
    inverted = [1.8 - value for value in values]
    assert logic_power.decisions_at_falling_edges(times, inverted, PERIOD, 1.8, len(pattern)) == [1 - bit for bit in pattern]


def test_mid_rail_and_short_waveforms_fail():
    times, values = square_decisions([0, 1, 0])
    with pytest.raises(logic_power.PowerError, match="between levels"):
        logic_power.decisions_at_falling_edges(times, [0.9] * len(values), PERIOD, 1.8, 3)
    with pytest.raises(logic_power.PowerError, match="ends"):
        logic_power.decisions_at_falling_edges(times, values, PERIOD, 1.8, 4)


def test_waveform_file_reads_and_refuses_garbage(tmp_path):
    path = tmp_path / "decision.txt"
    path.write_text(" 0.000000e+00  1.800000e+00\n 1.000000e-09  0.000000e+00\n")
    assert logic_power.read_waveform(path) == ([0.0, 1e-9], [1.8, 0.0])
    path.write_text(" 0.000000e+00  1.800000e+00\n 1.000000e-09  nan\n")
    with pytest.raises(logic_power.PowerError, match="line 2"):
        logic_power.read_waveform(path)
    path.write_text("time v(decision)\n")
    with pytest.raises(logic_power.PowerError, match="line 1"):
        logic_power.read_waveform(path)
    with pytest.raises(logic_power.PowerError, match="missing"):
        logic_power.read_waveform(tmp_path / "absent.txt")


def test_report_gives_its_total_and_refuses_a_garbled_one():
    assert logic_power.total_power(REPORT) == pytest.approx(1.69e-4)
    assert logic_power.annotation(REPORT) == (4164, 0)
    with pytest.raises(logic_power.PowerError, match="no total"):
        logic_power.total_power(REPORT.replace("Total  ", "Totl  "))
    with pytest.raises(logic_power.PowerError, match="no counts"):
        logic_power.annotation("Annotated 0 pin activities.\n")


def annotate(folder, text):
    """Annotate the two test cells with an SDF text in Icarus; return its messages."""
    (folder / "cells.sdf").write_text(text)
    (folder / "bench.v").write_text("""`timescale 1ns / 1ps
module bench;
  reg a = 1'b0, clk = 1'b0;
  wire y;
  delay_cells dut (.a(a), .clk(clk), .y(y));
  initial begin
    $sdf_annotate("cells.sdf", dut);
    #5 a = 1'b1;
    #5 clk = 1'b1;
    #5 $finish;
  end
endmodule
""")
    cells = logic_power.kit_cells() / "verilog"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", "bench.vvp", "-s", "bench",
                    str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"), str(CELLS), "bench.v"],
                   cwd=folder, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp", "-sdf-verbose"], cwd=folder, check=True, capture_output=True,
                         text=True)
    return run.stdout + run.stderr


def test_every_delay_of_the_test_cells_is_applied(tmp_path):
    text = DELAYS.read_text()
    applied = logic_power.delay_annotation(text, annotate(tmp_path, text))
    assert (applied.cell_delays, applied.wire_delays, applied.timing_checks) == (2, 2, 2)
    assert applied.notes == ["line 7: Chosen value not defined."]


@pytest.mark.parametrize("old, new, line", [
    ("IOPATH A Y", "IOPATH B Y", 24),
    ("first/Y held/D", "first/Y held/E", 15),
    ("INTERCONNECT a first/A", "INTERCONNECT b first/A", 14),
])
def test_a_delay_that_icarus_leaves_out_fails(tmp_path, old, new, line):
    text = DELAYS.read_text().replace(old, new)
    log = annotate(tmp_path, text)
    print(log)
    with pytest.raises(logic_power.PowerError, match=f"1 entries .* line {line}:"):
        logic_power.delay_annotation(text, log)


def test_a_delay_that_icarus_would_skip_silently_is_refused(tmp_path):
    text = DELAYS.read_text()
    # Check that Icarus says nothing of an empty typical value
    empty = text.replace("(0.100:0.100:0.100) (0.080", "(0.100::0.100) (0.080")
    assert ":24:" not in annotate(tmp_path, empty)
    with pytest.raises(logic_power.PowerError, match="line 24 has no typical delay"):
        logic_power.sdf_entries(empty)
    with pytest.raises(logic_power.PowerError, match="line 24 is a conditional delay"):
        logic_power.sdf_entries(text.replace("(IOPATH A Y", "(COND A (IOPATH A Y").replace("0.080))", "0.080)))"))
    with pytest.raises(logic_power.PowerError, match="holds no delays"):
        logic_power.sdf_entries(text[:text.index(" (CELL")] + ")\n")


def test_messages_that_name_no_line_or_an_unconfirmed_wire_fail(tmp_path):
    text = DELAYS.read_text()
    log = annotate(tmp_path, text)
    for stray in ("ERROR: NULL handle passed to vpi_scan.",
                  "Error: Could not find net. Did you run iverilog with '-ginterconnect'?"):
        with pytest.raises(logic_power.PowerError, match="names no line"):
            logic_power.delay_annotation(text, log + stray + "\n")
    unconfirmed = "\n".join(line for line in log.splitlines() if ":15: Created" not in line)
    with pytest.raises(logic_power.PowerError, match="line 15: no wire delay was created"):
        logic_power.delay_annotation(text, unconfirmed)


def conversion_window(period):
    release = converter_deck.release(period)
    return release, converter_deck.clock_start(0, 0, period), converter_deck.clock_start(0, 8, period)


def expected_code(decisions):
    """The code that the logic's arithmetic makes of the decisions read at each falling edge."""
    def bits(first, count):
        value = 0
        for edge in range(first, first + count):
            value = 2 * value + (1 - decisions[edge])
        return value

    accumulator = 0
    for sample in range(8):
        # Count edges in clocks: a period of 1 makes clock_start a clock number
        start = converter_deck.clock_start(0, sample, 1)
        coarse = bits(start + 6, 5)
        for fine in range(4):
            estimate = 16 * coarse + bits(start + converter_deck.fine_clock(fine, 0), 6)
            accumulator += weights.WEIGHTS[4 * sample + fine] * estimate
    return weights.code_from_accumulator(accumulator)


def test_routed_netlist_reads_each_decision_on_its_edge_and_power_follows_the_clock(tmp_path):
    generator = random.Random(5)
    decisions = [generator.randint(0, 1) for _ in range(410)]
    expected = expected_code(decisions)

    # Replay the same decisions on the RTL
    print(f"replaying a decision pattern on the RTL, expecting code {expected}")
    rtl_folder = tmp_path / "rtl"
    rtl_folder.mkdir()
    _, rtl_codes, _ = logic_power.simulate(rtl_folder, decisions, PERIOD, *conversion_window(PERIOD), SOURCES)
    assert rtl_codes == [expected]

    # Check that a pattern shifted by one edge gives another code
    _, shifted_codes, _ = logic_power.simulate(rtl_folder, [0] + decisions[:-1], PERIOD,
                                               *conversion_window(PERIOD), SOURCES)
    assert shifted_codes != [expected]

    # Replay them on the routed netlist at 20 and 40 MHz, with its delays and without
    powers = {}
    for period in (PERIOD, PERIOD / 2):
        print(f"replaying it on the routed netlist at {period * 1e9:g} ns")
        folder = tmp_path / f"netlist_{period * 1e9:g}"
        found = logic_power.estimate(folder, decisions, period, *conversion_window(period))
        assert found.codes == [expected]
        assert found.annotation.cell_delays > 1000 and found.annotation.wire_delays > 1000
        assert found.power > found.zero_delay_power
        powers[period] = found.power

        # Check each dump's own time base: two clock edges a period
        for replay in ("delays", "zero_delay"):
            vcd = (folder / replay / "logic.vcd").read_text()
            clock_id = re.search(r"^\$var wire 1 (\S+) clk \$end", vcd, re.M).group(1)
            edges = len(re.findall(rf"^[01]{re.escape(clock_id)}$", vcd, re.M))
            assert edges == pytest.approx(2 * 400, abs=2)
    print(f"logic power {powers[PERIOD] * 1e6:.1f} uW at 20 MHz, {powers[PERIOD / 2] * 1e6:.1f} uW at 40 MHz")
    assert powers[PERIOD / 2] / powers[PERIOD] == pytest.approx(2.0, rel=0.05)
