"""Model tests"""

import json
import subprocess
import sys

import pytest

from conftest import ROOT
from maazo import converter, parameters, weights

NOMINAL = ROOT / "tests" / "cases" / "nominal_parameters.json"
GARBLED = ROOT / "tests" / "cases" / "garbled_parameters.json"


@pytest.fixture
def nominal():
    return parameters.load(NOMINAL)


def test_locked_inputs_convert_within_a_code_of_ideal(nominal):
    for vin in (-0.8123, 0.0371, 0.9482):
        record = converter.convert(vin, nominal)
        assert abs(record.code - converter.ideal_code(vin)) <= 1, vin


def test_code_ends_match_the_array_scale(nominal):
    # Exactly 32 C1 sample the input, so the code clamps at the full scale and not before
    assert converter.convert(-1.2, nominal).code == 0
    assert converter.convert(1.2, nominal).code == 4095
    assert abs(converter.convert(-1.19, nominal).code - converter.ideal_code(-1.19)) <= 1
    assert abs(converter.convert(1.19, nominal).code - converter.ideal_code(1.19)) <= 1
    assert abs(converter.convert(-1.1, nominal).code - converter.ideal_code(-1.1)) <= 1
    assert abs(converter.convert(1.1, nominal).code - converter.ideal_code(1.1)) <= 1


def test_accumulator_arithmetic_clamps_at_both_ends():
    total = sum(weights.WEIGHTS)
    assert weights.code_from_accumulator(0) == 0
    assert weights.code_from_accumulator(total * (16 * 31 + 63)) == 4095
    assert weights.code_from_accumulator(total * 279) == 2044
    assert weights.code_from_accumulator(total * 280) == 2052


def test_over_range_leaves_the_next_conversion_unharmed(nominal):
    state = converter.LoopState()
    converter.convert(1.5, nominal, state)
    after = converter.convert(0.0371, nominal, state).code
    assert after == converter.convert(0.0371, nominal).code


def test_loop_gain_is_k_g_G_b1(nominal):
    assert nominal.loop_gain == pytest.approx(0.6 * 0.9 * 8.0 * 0.2)


def test_dead_loop_changes_the_reads(nominal):
    live = converter.convert(0.0371, nominal).second_pair
    assert max(abs(v) for v in live) > 1e-3
    dead = parameters.from_mapping({**json.loads(NOMINAL.read_text()), "buffer_gain": 0.05})
    assert max(abs(v) for v in converter.convert(0.0371, dead).second_pair) < max(abs(v) for v in live) / 5


def test_loop_gain_outside_its_window_loses_the_code(nominal):
    # The loop is stable only for 0 < A < 1.3; at A = 2.2 the reads grow and the code walks off
    values = json.loads(NOMINAL.read_text())
    unstable = parameters.from_mapping({**values, "comparator_weight": 1.5})
    assert unstable.loop_gain > 2
    stable_reads = converter.convert(0.0371, nominal).second_pair
    unstable_reads = converter.convert(0.0371, unstable).second_pair
    assert max(map(abs, unstable_reads)) > 3 * max(map(abs, stable_reads))
    assert abs(converter.convert(0.0371, unstable).code - converter.ideal_code(0.0371)) > 4


@pytest.mark.parametrize("path", [GARBLED, ROOT / "tests" / "cases" / "absent.json"])
def test_bad_parameter_files_fail(path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_missing_and_unphysical_parameters_fail():
    values = json.loads(NOMINAL.read_text())
    for key in ("fia_gain", "read_gain2"):
        with pytest.raises(parameters.ParameterError, match=key):
            parameters.from_mapping({k: v for k, v in values.items() if k != key})
    with pytest.raises(parameters.ParameterError, match="finite"):
        parameters.from_mapping({**values, "fia_gain": float("nan")})
    with pytest.raises(parameters.ParameterError, match="outside"):
        parameters.from_mapping({**values, "integrator1_keep": 1.5})
    with pytest.raises(parameters.ParameterError, match="unknown"):
        parameters.from_mapping({**values, "fia_gian": 8.0})


def test_command_line_reports_loop_gain_and_fails_on_garbage():
    environment = {"PYTHONPATH": str(ROOT / "model")}
    good = subprocess.run([sys.executable, "-m", "maazo", str(NOMINAL), "0.0371"], env=environment,
                          capture_output=True, text=True)
    assert good.returncode == 0 and "loop gain A 0.864" in good.stdout
    bad = subprocess.run([sys.executable, "-m", "maazo", str(GARBLED), "0.0371"], env=environment,
                         capture_output=True, text=True)
    assert bad.returncode == 2 and "unreadable" in bad.stderr


def test_taper_is_the_best_for_the_planned_loop():
    assert tuple(weights.choose_taper()) == weights.WEIGHTS
    flat = weights.shaped_error_power([8] * 32)
    assert weights.shaped_error_power(weights.WEIGHTS) < 0.5 * flat
