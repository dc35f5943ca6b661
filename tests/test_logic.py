"""Control logic tests"""

import os
import subprocess
import sys

import pytest

from conftest import ROOT
from maazo import weights

import logic_bench
import logic_reset
import spice

GOOD = """\
estimate 19 10000 011111
estimate 28 10000 100000
valid 402 1
result 0 100000111111
result 1 0000000000x0
done
maazo_control_bench.sv:115: $finish called at 1030200000 (1ps)
"""

RESETS = "".join(f"reset {label} 0\n" for label in logic_reset.RESETS) + "done\n"


def run_bench(script, folder, *arguments):
    print(f"running {script} in {folder}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True,
                          timeout=300)


def test_weights_package_is_generated_from_the_model():
    assert (ROOT / "logic" / "maazo_weights.sv").read_text() == weights.systemverilog()


def test_bench_reads_estimates_valid_and_results():
    observed = logic_bench.parse(GOOD, 2)
    assert observed.estimates == {0: [(16, 31), (16, 32)]}
    assert observed.pulses == [(402, 1)]
    assert observed.results == {0: 2111, 1: None}


def test_bench_refuses_a_missing_result():
    with pytest.raises(spice.BenchError, match="no result for input 2"):
        logic_bench.parse(GOOD, 3)


def test_bench_refuses_garbled_or_cut_output():
    with pytest.raises(spice.BenchError, match="unreadable"):
        logic_bench.parse(GOOD.replace("result 0 100000111111", "result 0 10000011111"), 2)
    with pytest.raises(spice.BenchError, match="unreadable"):
        logic_bench.parse(GOOD + "vvp: internal error\n", 2)
    with pytest.raises(spice.BenchError, match="before its end"):
        logic_bench.parse(GOOD.replace("done\n", ""), 2)
    with pytest.raises(spice.BenchError, match="unexpected"):
        logic_bench.parse(GOOD.replace("result 1", "result 0"), 2)


def test_bench_counts_missing_extra_and_long_valid_pulses():
    observed = logic_bench.parse(GOOD, 2)
    assert logic_bench.valid_failures(observed, 1)[0] == 0
    assert logic_bench.valid_failures(observed, 2)[0] == 1
    observed.pulses = [(402, 2), (600, 1)]
    observed.valid_unknown = [3]
    assert logic_bench.valid_failures(observed, 1)[0] == 3


def test_estimates_report_their_first_difference():
    assert logic_bench.first_difference([(1, 2), (3, 5)], [(1, 2), (3, 4)]) == 1
    assert logic_bench.first_difference([(1, 2)], [(1, 2), (3, 4)]) == 1
    assert logic_bench.first_difference([(1, 2), (3, 4), (5, 6)], [(1, 2), (3, 4)]) == 2


def test_settings_give_back_the_same_doubles():
    assert logic_bench.exact(-1.2) == "$bitstoreal(64'hbff3333333333333)"
    assert logic_bench.exact(0.0) == "$bitstoreal(64'h0000000000000000)"


def test_inputs_reach_both_ends_and_over_range():
    values = logic_bench.inputs()
    assert len(values) >= 40 and -1.2 in values and 1.2 in values
    for over in (1.4, -1.4):
        assert any(abs(values[index + 1]) <= 1.2 for index, value in enumerate(values[:-1]) if value == over)


def test_reset_test_refuses_missing_or_garbled_reports():
    assert all(names == [] for names in logic_reset.parse(RESETS).values())
    assert logic_reset.parse(RESETS.replace("reset power_up 0", "reset power_up 2 code[0] valid"))["power_up"] == \
        ["code[0]", "valid"]
    with pytest.raises(spice.BenchError, match="no report"):
        logic_reset.parse(RESETS.replace("reset mid_fine 0\n", ""))
    with pytest.raises(spice.BenchError, match="unexpected"):
        logic_reset.parse(RESETS.replace("reset power_up 0", "reset power_up 2 valid"))
    with pytest.raises(spice.BenchError, match="unreadable"):
        logic_reset.parse(RESETS.replace("reset power_up 0", "reset power_up none"))
    with pytest.raises(spice.BenchError, match="before its end"):
        logic_reset.parse(RESETS.replace("done\n", ""))
    with pytest.raises(spice.BenchError, match="timed out"):
        logic_reset.parse("timeout\n")


def test_a_bench_that_does_not_build_is_an_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial undefined_task(); endmodule\n")
    with pytest.raises(spice.BenchError, match="iverilog failed"):
        logic_bench.simulate(tmp_path, broken, "broken")


def test_logic_matches_the_model(tmp_path):
    result = run_bench("logic_bench.py", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "failures = 0"


def test_logic_bench_fails_on_an_unreadable_parameter_file(tmp_path):
    result = run_bench("logic_bench.py", tmp_path, str(ROOT / "tests" / "cases" / "garbled_parameters.json"))
    assert result.returncode != 0
    assert result.stderr.startswith("error: ") and "failures" not in result.stdout


def test_logic_leaves_no_output_unknown_after_reset(tmp_path):
    result = run_bench("logic_reset.py", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "unknowns = 0"
