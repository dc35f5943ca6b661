"""CDAC and its mismatch"""

import functools
import math
from dataclasses import dataclass

import numpy as np

FULL_SCALE = 2.4
REFERENCE_SWING = FULL_SCALE / 4     # vrefp less vcm, and vcm less vrefn, V
COARSE_STEPS = FULL_SCALE / 2 * np.array([1 / 2, 1 / 4, 1 / 8, 1 / 16, 1 / 32])     # 600 mV to 37.5 mV
FINE_STEPS = FULL_SCALE / 512 * np.array([16, 8, 4, 2, 1, 1 / 2])                     # 75 mV to 2.34 mV

# One side of the array as drawn: group, instances, w and l of each in um, value of each in C1,
# and whether the group samples the input. Both sides are the same cell.
ARRAY = (
    ("coarse4", 16, 8.0, 8.0, 1.0, True),
    ("coarse3", 8, 8.0, 8.0, 1.0, True),
    ("coarse2", 4, 8.0, 8.0, 1.0, True),
    ("coarse1", 2, 8.0, 8.0, 1.0, True),
    ("coarse0", 1, 8.0, 8.0, 1.0, True),
    ("fine5", 2, 8.0, 8.0, 1.0, False),
    ("fine4", 1, 8.0, 8.0, 1.0, True),
    ("fine3", 1, 5.61, 5.61, 1 / 2, False),
    ("fine2", 1, 3.93, 3.93, 1 / 4, False),
    ("fine1", 1, 2.73, 2.73, 1 / 8, False),
    ("fine0", 1, 1.89, 1.89, 1 / 16, False),
    ("dummy", 1, 1.89, 1.89, 1 / 16, False),
)
COARSE_GROUPS = ("coarse4", "coarse3", "coarse2", "coarse1", "coarse0")
FINE_GROUPS = ("fine5", "fine4", "fine3", "fine2", "fine1", "fine0")
SIDES = ("positive", "negative")

# Matching of cap_mim_m3_1 as the benches simulate it (SKY130 combined device models, subcircuit
# sky130_fd_pr__cap_mim_m3_1 and the global parameter sw_mm_cmim, "MIM capacitor Ca CBCM data"):
# sigma(C)/C = sw_mm_cmim / sqrt(wc * lc), with sw_mm_cmim = 4.7e-3 um and wc = w + sw_cap_mim_dw in um.
# The typical corner has sw_cap_mim_dw = 0.15 um (its capacitor parameters). The kit's older ngspice
# library gives a larger term, 2.8e-2 um, but the benches do not use that library.
MIM_MATCHING = 4.7e-3                # um
MIM_WIDTH_CHANGE = 0.15              # sw_cap_mim_dw at typical, um

MISMATCH_SEED = 1


@dataclass(frozen=True)
class Steps:
    """Top-plate differential volts that the array gives for each move."""
    sampling: float                  # top-plate volts for one volt of input, before inversion
    coarse: tuple                    # one coarse group moved from vcm to a reference
    fine: tuple                      # one fine group moved from vcm to a reference


def relative_sigma(width, length):
    """Kit's standard deviation of one instance, relative to its value."""
    return MIM_MATCHING / math.sqrt((width + MIM_WIDTH_CHANGE) * (length + MIM_WIDTH_CHANGE))


def ideal_steps(parameters):
    """Steps of matched capacitors, from the attenuation alone."""
    attenuation = parameters.attenuation
    return Steps(attenuation, tuple(attenuation * COARSE_STEPS), tuple(attenuation * FINE_STEPS))


def drawn_capacitances(parameters, seed, scale=1.0):
    """Draw every instance of both sides; return each side's group capacitances, F."""
    generator = np.random.default_rng(seed)
    sides = {}
    for side in SIDES:
        groups = {}
        for group, instances, width, length, value, _ in ARRAY:
            errors = scale * relative_sigma(width, length) * generator.standard_normal(instances)
            groups[group] = float(np.sum(parameters.unit_capacitance * value * (1.0 + errors)))
        sides[side] = groups
    return sides


def steps_from_capacitances(sides, top_parasitic):
    """Conserve each side's top-plate charge and take the differential result."""
    sampling = 0.0
    coarse = np.zeros(len(COARSE_GROUPS))
    fine = np.zeros(len(FINE_GROUPS))
    for groups in sides.values():
        total = sum(groups.values()) + top_parasitic

        # Sample half the differential input on each side
        sampled = sum(groups[group] for group, *_, samples in ARRAY if samples)
        sampling += 0.5 * sampled / total

        # Move one group's bottom plate by a reference swing
        coarse += [REFERENCE_SWING * groups[group] / total for group in COARSE_GROUPS]
        fine += [REFERENCE_SWING * groups[group] / total for group in FINE_GROUPS]
    return Steps(sampling, tuple(coarse), tuple(fine))


def drawn_steps(parameters, seed, scale=1.0):
    """Steps of the array drawn at a seed, with the kit's deviations times scale."""
    return steps_from_capacitances(drawn_capacitances(parameters, seed, scale), parameters.top_parasitic)


@functools.lru_cache(maxsize=64)
def steps(parameters):
    """Steps of the array that the parameters describe."""
    if parameters.mismatch_seed is None:
        return ideal_steps(parameters)
    return drawn_steps(parameters, parameters.mismatch_seed)
