"""First conversion after power-up against the model"""

import sys

import spice
import characterise
import converter_deck
import measure

sys.path.insert(0, str(spice.ROOT / "model"))
from maazo import converter  # noqa: E402


def start(environment, vin, ramp, trim):
    """Start the transistor run of the first conversion after the supply rises from 0 V."""
    period = 1 / environment.fclk
    when = converter_deck.clock_start(49, 7, period, ramp) + 0.75 * period
    lines = [f"meas tran bit{bit} find v(code{bit}) at={when:.4e}" for bit in range(12)]
    # Read the first sample where the coarse search starts
    held = converter_deck.clock_start(6, 0, period, ramp) - 1e-9
    lines += converter_deck.measure_both("held", "xconverter.xcore.topp", "xconverter.xcore.topn", held)
    stop = converter_deck.clock_start(0, 8, period, ramp) + period
    saves = ["v(valid)", "v(vdd)", "v(xconverter.xcore.topp)", "v(xconverter.xcore.topn)"] + [f"v(code{bit})" for bit in range(12)]
    body = converter_deck.deck([vin], period, stop, saves, trim, ramp=ramp) + "\n".join(lines) + "\n.endc\n"
    return spice.start(environment, "power_up_run", body)


def main():
    environment = spice.Environment()
    vin = environment.parameter("vin")
    ramp = environment.parameter("ramp")
    spice.logic_model()
    spice.say(f"converting {vin:+.4f} V after a {ramp * 1e9:g} ns supply ramp at {environment.corner}, "
              f"{environment.fclk / 1e6:g} MHz")
    trim = characterise.trim_code(environment)
    run = start(environment, vin, ramp, trim)

    # Characterise the blocks for the model meanwhile
    parameters, _ = characterise.parameters(environment, trim)
    record = converter.convert(vin, parameters)

    names = ["held_p", "held_n"] + [f"bit{bit}" for bit in range(12)]
    found = spice.finish(run, names)
    code = measure.code_from_levels([found[f"bit{bit}"] for bit in range(12)], environment.vdd)
    held = found["held_p"] - found["held_n"]
    spice.say(f"the first sample leaves {held * 1e3:+.1f} mV on the top plates")
    print(f"held_mv = {held * 1e3:.2f}")
    print(f"transistor_code = {code}")
    print(f"model_code = {record.code}")
    print(f"code_error = {abs(code - record.code)}")


if __name__ == "__main__":
    spice.command(main, (measure.MeasureError,))
