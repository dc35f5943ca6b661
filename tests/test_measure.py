"""Bench measurement tests"""

import math

import pytest

import measure
import spice


def test_code_reads_bit_zero_first():
    assert measure.code_from_levels([1.8, 0.0, 0.0, 1.8], 1.8) == 9
    assert measure.code_from_levels([0.0, 0.0, 0.0, 1.8], 1.8) == 8


def test_code_refuses_mid_rail_and_missing_bits():
    with pytest.raises(measure.MeasureError, match="between"):
        measure.code_from_levels([1.8, 0.9], 1.8)
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([], 1.8)
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([1.8, float("nan")], 1.8)


def test_worst_difference_in_both_orders():
    assert measure.worst_difference([1, 5, 3], [1, 2, 3]) == 3
    assert measure.worst_difference([1, 2, 3], [1, 5, 3]) == 3
    assert measure.worst_difference([4, 2], [1, 2]) == measure.worst_difference([1, 2], [4, 2])
    with pytest.raises(measure.MeasureError):
        measure.worst_difference([1, 2], [1])


def test_drift_is_input_referred_and_unsigned():
    assert measure.drift(0.010, 0.0105, 0.5) == pytest.approx(1e-3)
    assert measure.drift(0.0105, 0.010, 0.5) == pytest.approx(1e-3)
    with pytest.raises(measure.MeasureError):
        measure.drift(0.0, 0.001, 0.0)


def test_relative_error_sees_a_dead_loop_and_a_halved_one():
    predicted = [0.01, -0.02, 0.015, 0.005]
    assert measure.relative_rms_error(predicted, predicted) == 0
    assert measure.relative_rms_error([0.0] * 4, predicted) == pytest.approx(1.0)
    assert measure.relative_rms_error([p / 2 for p in predicted], predicted) == pytest.approx(0.5)
    assert measure.relative_rms_error([-p for p in predicted], predicted) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.relative_rms_error([0.0] * 4, [0.0] * 4)


def test_power_counts_supply_and_absolute_reference_charge():
    analog, reference = measure.power(-10e-6, 1.8, [1e-12, -2e-12], 20e-6)
    assert analog == pytest.approx(18e-6)
    assert reference == pytest.approx(3e-12 * 1.8 / 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.power(-1e-6, 1.8, [], 0.0)


def test_figures_read_measures_and_echoes():
    text = "code0               =  1.800000e+00\nloop_gain = 0.81\nnoise line\n"
    found = spice.figures(text, ["code0", "loop_gain"])
    assert found == {"code0": 1.8, "loop_gain": 0.81}


def test_figures_fail_on_a_failed_measure_or_a_missing_name():
    with pytest.raises(spice.BenchError):
        spice.figures("meas tran tvalid when v(valid)=0.9 rise=1 failed!\n")
    with pytest.raises(spice.BenchError, match="unmeasured"):
        spice.figures("a = 1\n", ["a", "b"])
    with pytest.raises(spice.BenchError):
        spice.figures("Error: measure  tvalid  (WHEN) : out of interval\n")


def test_line_fit_finds_slope_and_offset():
    slope, offset = measure.line_fit([-1e-3, 1e-3, 3e-3], [-8e-3 + 2e-3, 8e-3 + 2e-3, 24e-3 + 2e-3])
    assert slope == pytest.approx(8.0)
    assert offset == pytest.approx(2e-3)
    slope, _ = measure.line_fit([3e-3, 1e-3, -1e-3], [-24e-3, -8e-3, 8e-3])
    assert slope == pytest.approx(-8.0)
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1e-3, 1e-3], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1e-3], [1.0])


def test_relative_error_floor_holds_a_quiet_loop_and_still_sees_a_dead_one():
    quiet = [-0.05e-3, -0.12e-3, -0.18e-3, -0.24e-3]
    offset = [p - 0.07e-3 for p in quiet]
    assert measure.relative_rms_error(offset, quiet, 1e-3) == pytest.approx(0.07)
    live = [-1e-3, 4e-3, 3e-3, 1.3e-3]
    assert measure.relative_rms_error([0.0] * 4, live, 1e-3) == pytest.approx(1.0)
