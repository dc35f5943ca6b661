"""Whole conversion on transistors against the model"""

import sys

import spice
import characterise
import converter_deck
import measure

sys.path.insert(0, str(spice.ROOT / "model"))
from maazo import converter  # noqa: E402

REFERENCES = {"vrefp": "Vrefp_source", "vrefn": "Vrefn_source", "vcm": "Vcm_source"}


def measurements(period, conversions):
    """Read each conversion's code after its valid, and average power over the first."""
    lines = ["meas tran valid_rise when v(valid)=0.9 rise=1"]
    for index in range(conversions):
        when = converter_deck.clock_start(49, 8 * index + 7, period) + 0.75 * period
        lines += [f"meas tran bit{index}_{bit} find v(code{bit}) at={when:.4e}" for bit in range(12)]
    start = converter_deck.clock_start(0, 0, period)
    end = converter_deck.clock_start(0, 8, period)
    lines.append(f"meas tran supply_current avg i(Vdd) from={start:.4e} to={end:.4e}")
    for name, source in REFERENCES.items():
        lines.append(f"meas tran {name}_charge integ i({source}) from={start:.4e} to={end:.4e}")
    stop = converter_deck.clock_start(0, 8 * conversions, period) + period
    return lines, stop, end - start


def start(environment, inputs, name, trim):
    """Start the transistor run of one conversion for each input, from reset."""
    period = 1 / environment.fclk
    lines, stop, window = measurements(period, len(inputs))
    saves = ["v(valid)", "i(Vdd)"] + [f"v(code{bit})" for bit in range(12)]
    saves += [f"i({source})" for source in REFERENCES.values()]
    body = converter_deck.deck(inputs, period, stop, saves, trim) + "\n".join(lines) + "\n.endc\n"
    return spice.start(environment, name, body), window


def finish(environment, run, conversions):
    """Wait for the run; return its codes, supply power and reference power."""
    simulation, window = run
    names = ["valid_rise", "supply_current"] + [f"{name}_charge" for name in REFERENCES]
    names += [f"bit{index}_{bit}" for index in range(conversions) for bit in range(12)]
    found = spice.finish(simulation, names)
    codes = [measure.code_from_levels([found[f"bit{index}_{bit}"] for bit in range(12)], environment.vdd)
             for index in range(conversions)]
    analog, reference = measure.power(found["supply_current"], environment.vdd,
                                      [found[f"{name}_charge"] for name in REFERENCES], window)
    return codes, analog, reference


def main():
    environment = spice.Environment()
    vin = environment.parameter("vin")
    spice.logic_model()
    spice.say(f"converting {vin:+.4f} V at {environment.corner}, {environment.fclk / 1e6:g} MHz")
    trim = characterise.trim_code(environment)
    run = start(environment, [vin], "conversion_run", trim)

    # Characterise the blocks for the model meanwhile
    parameters, _ = characterise.parameters(environment, trim)
    spice.say(f"loop gain A {parameters.loop_gain:.3f} from the block benches")
    record = converter.convert(vin, parameters)

    (code,), analog, reference = finish(environment, run, 1)
    print(f"transistor_code = {code}")
    print(f"model_code = {record.code}")
    print(f"loop_gain = {parameters.loop_gain:.4f}")
    print(f"code_error = {abs(code - record.code)}")
    print(f"analog_power_uw = {analog * 1e6:.3f}")
    print(f"reference_power_uw = {reference * 1e6:.3f}")

    # Leave power_uw unprinted until the logic's share is counted: it draws no current in ngspice
    spice.say(f"analog and reference power {(analog + reference) * 1e6:.1f} uW; "
              "power_uw waits for the control logic's share")


if __name__ == "__main__":
    spice.command(main, (measure.MeasureError,))
