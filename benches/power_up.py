"""First conversion after power-up against the model"""

import sys

import spice
import characterise
import conversion
import measure

sys.path.insert(0, str(spice.ROOT / "model"))
from maazo import converter  # noqa: E402


def main():
    environment = spice.Environment()
    vin = environment.parameter("vin")
    ramp = environment.parameter("ramp")
    spice.logic_model()
    spice.say(f"converting {vin:+.4f} V after a {ramp * 1e9:g} ns supply ramp at {environment.corner}, "
              f"{environment.fclk / 1e6:g} MHz")
    trim = characterise.trim_code(environment)
    run = conversion.start(environment, [vin], "power_up_run", trim, ramp)

    # Characterise the blocks for the model meanwhile
    parameters, _ = characterise.parameters(environment, trim)
    record = converter.convert(vin, parameters)

    (code,), _, _, held = conversion.finish(environment, run, 1)
    spice.say(f"the first sample leaves {held * 1e3:+.1f} mV on the top plates")
    print(f"held_mv = {held * 1e3:.2f}")
    print(f"transistor_code = {code}")
    print(f"model_code = {record.code}")
    print(f"code_error = {abs(code - record.code)}")


if __name__ == "__main__":
    spice.command(main, (measure.MeasureError,))
