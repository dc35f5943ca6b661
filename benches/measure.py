"""Converter bench measurements"""

import math


class MeasureError(ValueError):
    """An input that no figure can be made from."""


def code_from_levels(levels, vdd):
    """Read a digital word from bridge output levels, bit 0 first."""
    if not levels:
        raise MeasureError("no bits to read")
    code = 0
    for bit, level in enumerate(levels):
        if not isinstance(level, (int, float)) or not math.isfinite(level):
            raise MeasureError(f"bit {bit} has no level: {level!r}")
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"bit {bit} is between levels at {level:.3f} V")
        code |= (level > vdd / 2) << bit
    return code


def worst_difference(measured, expected):
    """Largest absolute difference between two equal-length sequences."""
    if len(measured) != len(expected) or not measured:
        raise MeasureError(f"cannot compare {len(measured)} values with {len(expected)}")
    return max(abs(a - b) for a, b in zip(measured, expected))


def drift(first, last, attenuation):
    """Input-referred change of the held top-plate difference."""
    if not attenuation > 0:
        raise MeasureError(f"attenuation must be positive, not {attenuation}")
    return abs(last - first) / attenuation


def relative_rms_error(measured, predicted, floor=0.0):
    """RMS of measured less predicted, over the RMS of predicted or the floor, whichever is larger."""
    if len(measured) != len(predicted) or not measured:
        raise MeasureError(f"cannot compare {len(measured)} values with {len(predicted)}")
    scale = max(math.sqrt(sum(p * p for p in predicted) / len(predicted)), floor)
    if scale < 1e-6:
        raise MeasureError("the predicted values are all near zero, so no relative error can be made")
    error = math.sqrt(sum((m - p) ** 2 for m, p in zip(measured, predicted)) / len(predicted))
    return error / scale


def power(supply_current, vdd, reference_charges, window, reference_volts=1.8):
    """Supply power plus the absolute reference charge counted at 1.8 V; return both parts."""
    if window <= 0:
        raise MeasureError(f"the averaging window must be positive, not {window}")
    analog = -supply_current * vdd
    reference = sum(abs(charge) for charge in reference_charges) * reference_volts / window
    return analog, reference


def line_fit(inputs, outputs):
    """Least-squares slope and intercept of outputs against inputs."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise MeasureError(f"cannot fit {len(outputs)} values against {len(inputs)}")
    count = len(inputs)
    mean_in = sum(inputs) / count
    mean_out = sum(outputs) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    if spread <= 0:
        raise MeasureError("the inputs do not vary, so no slope can be fitted")
    slope = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    return slope, mean_out - slope * mean_in
