"""Over-range conversion followed by an in-range one"""

import sys

import spice
import characterise
import conversion
import measure

sys.path.insert(0, str(spice.ROOT / "model"))
from maazo import converter  # noqa: E402

INPUTS = (1.3, 0.0371)


def main():
    environment = spice.Environment()
    spice.logic_model()
    spice.say(f"converting {INPUTS[0]:+.4f} V, then {INPUTS[1]:+.4f} V, at {environment.corner}")
    trim = characterise.trim_code(environment)
    run = conversion.start(environment, list(INPUTS), "overrange_run", trim)
    parameters, _ = characterise.parameters(environment, trim)
    expected = converter.convert(INPUTS[1], parameters).code
    codes, _, _, _ = conversion.finish(environment, run, len(INPUTS))
    print(f"overrange_code = {codes[0]}")
    print(f"after_code = {codes[1]}")
    print(f"model_code = {expected}")
    print(f"after_error = {abs(codes[1] - expected)}")


if __name__ == "__main__":
    spice.command(main, (measure.MeasureError,))
