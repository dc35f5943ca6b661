"""Model parameters"""

import json
import math
from dataclasses import MISSING, dataclass, fields


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or out of range."""


@dataclass(frozen=True)
class Parameters:
    unit_capacitance: float          # C1 of the CDAC, F
    top_parasitic: float             # top-plate capacitance outside the array, F
    fia_gain: float                  # FIA differential gain into the loop filter's input capacitors
    buffer_gain: float               # buffer input to comparator second pair, coupling included
    comparator_weight: float         # k, second pair against main pair
    integrator1_keep: float          # a1
    integrator1_take: float          # b1
    integrator2_keep: float          # a2
    integrator2_take: float          # b2
    read_gain1: float                # share of s1 in the read
    read_gain2: float                # share of s2 in the read
    read_loss1: float = 0.0          # s1 lost to the read load, per volt read
    read_loss2: float = 0.0          # s2 lost to the read load, per volt read
    comparator_offset: float = 0.0   # at the top plates, V

    @property
    def attenuation(self):
        """Top-plate volts for one volt of input."""
        return 32 * self.unit_capacitance / (35 * self.unit_capacitance + self.top_parasitic)

    @property
    def loop_gain(self):
        """A = k g G b1, with the read share of s1."""
        return (self.comparator_weight * self.buffer_gain * self.fia_gain
                * self.integrator1_take * self.read_gain1)


RANGES = {
    "unit_capacitance": (10e-15, 1e-12),
    "top_parasitic": (0.0, 5e-12),
    "fia_gain": (0.5, 50.0),
    "buffer_gain": (0.05, 2.0),
    "comparator_weight": (0.05, 5.0),
    "integrator1_keep": (0.0, 1.0),
    "integrator1_take": (0.0, 1.0),
    "integrator2_keep": (0.0, 1.0),
    "integrator2_take": (0.0, 1.0),
    "read_gain1": (0.0, 2.0),
    "read_gain2": (0.0, 2.0),
    "read_loss1": (0.0, 1.0),
    "read_loss2": (0.0, 1.0),
    "comparator_offset": (-0.1, 0.1),
}


def from_mapping(values):
    """Check every field and build Parameters."""
    if not isinstance(values, dict):
        raise ParameterError("parameters must be a JSON object")
    known = {field.name for field in fields(Parameters)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
    checked = {}
    for field in fields(Parameters):
        if field.name not in values:
            if field.default is not MISSING:
                continue
            raise ParameterError(f"missing parameter: {field.name}")
        value = values[field.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"parameter {field.name} is not a finite number: {value!r}")
        low, high = RANGES[field.name]
        if not low <= value <= high:
            raise ParameterError(f"parameter {field.name} = {value} lies outside {low} to {high}")
        checked[field.name] = float(value)
    return Parameters(**checked)


def load(path):
    """Read a parameter file written by a bench."""
    try:
        with open(path) as handle:
            values = json.load(handle)
    except FileNotFoundError:
        raise ParameterError(f"parameter file not found: {path}") from None
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"parameter file {path} is unreadable: {error}") from None
    return from_mapping(values)


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump({field.name: getattr(parameters, field.name) for field in fields(Parameters)},
                  handle, indent=2)
        handle.write("\n")
