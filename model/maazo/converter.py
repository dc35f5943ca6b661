"""Conversion model"""

from dataclasses import dataclass, field

import numpy as np

from . import weights as weighting

SAMPLES = 8
FINE_PER_SAMPLE = 4
FULL_SCALE = 2.4
COARSE_STEPS = FULL_SCALE / 2 * np.array([1 / 2, 1 / 4, 1 / 8, 1 / 16, 1 / 32])     # 600 mV to 37.5 mV
FINE_STEPS = FULL_SCALE / 512 * np.array([16, 8, 4, 2, 1, 1 / 2])                     # 75 mV to 2.34 mV


@dataclass
class LoopState:
    integrator1: float = 0.0
    integrator2: float = 0.0
    read: float = 0.0                # held at the comparator's second pair, V


@dataclass
class Record:
    """What one conversion leaves behind."""
    code: int = 0
    coarse_codes: list = field(default_factory=list)
    fine_codes: list = field(default_factory=list)      # 32, in order
    second_pair: list = field(default_factory=list)     # second-pair differential after each read, V
    residues: list = field(default_factory=list)        # top-plate residue after each sixth decision, V
    accumulator: int = 0


def search(start, steps, attenuation, second_pair, parameters):
    """Run one SAR search on the top plates; return bits and the final top-plate voltage."""
    top = start
    bits = []
    for step in steps:
        outp = top + parameters.comparator_weight * second_pair + parameters.comparator_offset > 0
        bit = 0 if outp else 1
        top += attenuation * step * (1 if bit else -1)
        bits.append(bit)
    return bits, top


def advance_loop(state, residue, parameters):
    """Amplify the residue, share it into both integrators and read them; return the read."""
    return share_and_read(state, parameters.fia_gain * residue, parameters)


def share_and_read(state, load, parameters):
    """Share the FIA's load voltage into both integrators and read them; return the read."""
    state.integrator1 = (parameters.integrator1_keep * state.integrator1
                         + parameters.integrator1_take * load)
    state.integrator2 = (parameters.integrator2_keep * state.integrator2
                         + parameters.integrator2_take * state.integrator1)
    filter_output = parameters.read_gain1 * state.integrator1 + parameters.read_gain2 * state.integrator2
    state.integrator1 -= parameters.read_loss1 * filter_output
    state.integrator2 -= parameters.read_loss2 * filter_output
    state.read = parameters.buffer_gain * filter_output
    return state.read


def fine_search(held, second_pair, parameters):
    """Return the fine code that the SAR finds from a held top-plate residue and loop read."""
    bits, _ = search(held, FINE_STEPS, parameters.attenuation, second_pair, parameters)
    return bits_to_code(bits)


def bits_to_code(bits):
    code = 0
    for bit in bits:
        code = 2 * code + bit
    return code


def convert(vin, parameters, state=None, record=None):
    """Convert one differential input the way the circuit and the logic do."""
    state = LoopState() if state is None else state
    record = Record() if record is None else record
    attenuation = parameters.attenuation
    accumulator = 0
    estimate_index = 0
    for sample in range(SAMPLES):
        # Sample on the bottom plates, inverted onto the top plates
        held = -attenuation * float(vin)

        # Search the coarse section
        coarse_bits, coarse_top = search(held, COARSE_STEPS, attenuation, state.read, parameters)
        coarse_code = bits_to_code(coarse_bits)
        record.coarse_codes.append(coarse_code)

        for _ in range(FINE_PER_SAMPLE):
            # Search the fine section with the held loop read
            fine_bits, residue = search(coarse_top, FINE_STEPS, attenuation, state.read, parameters)
            fine_code = bits_to_code(fine_bits)
            record.fine_codes.append(fine_code)
            record.residues.append(residue)

            record.second_pair.append(advance_loop(state, residue, parameters))

            # Accumulate the weighted estimate
            estimate = 16 * coarse_code + fine_code
            accumulator += weighting.WEIGHTS[estimate_index] * estimate
            estimate_index += 1

    # Clear the loop at the conversion's end
    state.integrator1 = 0.0
    state.integrator2 = 0.0
    state.read = 0.0
    record.accumulator = accumulator
    record.code = weighting.code_from_accumulator(accumulator)
    return record


def ideal_code(vin):
    """The 12-bit code of an ideal quantizer: 0 at -1.2 V, 4095 at +1.2 V."""
    return int(np.clip(np.floor((vin + FULL_SCALE / 2) / FULL_SCALE * 4096), 0, 4095))
