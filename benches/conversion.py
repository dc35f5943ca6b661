"""Whole conversion on transistors against the model"""

import sys

import spice
import characterise
import converter_deck
import logic_power
import measure

sys.path.insert(0, str(spice.ROOT / "model"))
from maazo import converter  # noqa: E402

REFERENCES = {"vrefp": "Vrefp_source", "vrefn": "Vrefn_source", "vcm": "Vcm_source"}


def measurements(period, conversions, ramp=0.0):
    """Read each conversion's code after its valid, the first sample as the coarse search starts, and
    average power over the first conversion."""
    lines = ["meas tran valid_rise when v(valid)=0.9 rise=1"]
    for index in range(conversions):
        when = converter_deck.clock_start(49, 8 * index + 7, period, ramp) + 0.75 * period
        lines += [f"meas tran bit{index}_{bit} find v(code{bit}) at={when:.4e}" for bit in range(12)]
    held = converter_deck.clock_start(6, 0, period, ramp) - 1e-9
    lines += converter_deck.measure_both("held", "xconverter.xcore.topp", "xconverter.xcore.topn", held)
    start = converter_deck.clock_start(0, 0, period, ramp)
    end = converter_deck.clock_start(0, 8, period, ramp)
    lines.append(f"meas tran supply_current avg i(Vdd) from={start:.4e} to={end:.4e}")
    for name, source in REFERENCES.items():
        lines.append(f"meas tran {name}_charge integ i({source}) from={start:.4e} to={end:.4e}")
    stop = converter_deck.clock_start(0, 8 * conversions, period, ramp) + period
    return lines, stop, end - start


def start(environment, inputs, name, trim, ramp=0.0):
    """Start the transistor run of one conversion for each input, from reset, or from no supply over a ramp."""
    period = 1 / environment.fclk
    lines, stop, window = measurements(period, len(inputs), ramp)
    saves = ["v(valid)", "i(Vdd)", "v(xconverter.decision)", "v(xconverter.xcore.topp)", "v(xconverter.xcore.topn)"]
    saves += [f"v(code{bit})" for bit in range(12)]
    saves += [f"i({source})" for source in REFERENCES.values()]
    lines.append("wrdata decision.txt v(xconverter.decision)")
    body = converter_deck.deck(inputs, period, stop, saves, trim, ramp=ramp) + "\n".join(lines) + "\n.endc\n"
    return spice.start(environment, name, body), window


def finish(environment, run, conversions):
    """Wait for the run; return its codes, supply power, reference power and first held sample."""
    simulation, window = run
    names = ["valid_rise", "supply_current", "held_p", "held_n"] + [f"{name}_charge" for name in REFERENCES]
    names += [f"bit{index}_{bit}" for index in range(conversions) for bit in range(12)]
    found = spice.finish(simulation, names)
    codes = [measure.code_from_levels([found[f"bit{index}_{bit}"] for bit in range(12)], environment.vdd)
             for index in range(conversions)]
    analog, reference = measure.power(found["supply_current"], environment.vdd,
                                      [found[f"{name}_charge"] for name in REFERENCES], window)
    return codes, analog, reference, found["held_p"] - found["held_n"]


def logic_share(environment, code):
    """OpenSTA's estimate of the control logic's power over the conversion, replayed on the routed netlist.

    The replay carries the routed netlist's delays, so the power counts the glitches."""
    period = 1 / environment.fclk
    release = converter_deck.release(period)
    start, stop = converter_deck.clock_start(0, 0, period), converter_deck.clock_start(0, 8, period)
    times, values = logic_power.read_waveform(environment.folder / "decision.txt")
    decisions = logic_power.decisions_at_falling_edges(times, values, period, environment.vdd,
                                                        round(stop / period))
    folder = environment.folder / "logic_power"
    folder.mkdir(exist_ok=True)
    found = logic_power.estimate(folder, decisions, period, release, start, stop)
    if found.codes != [code]:
        raise spice.BenchError(f"the routed netlist gives codes {found.codes} on the replayed decisions, "
                               f"the transistor run {code}")
    applied = found.annotation
    spice.say(f"Icarus applied all {applied.cell_delays} cell delays and {applied.wire_delays} wire delays "
              f"of the routed netlist, and none of its {applied.timing_checks} timing checks")
    for note in applied.notes:
        spice.say(f"Icarus could not read the delay file's header at {note}")
    return found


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

    (code,), analog, reference, _ = finish(environment, run, 1)
    print(f"transistor_code = {code}")
    print(f"model_code = {record.code}")
    print(f"loop_gain = {parameters.loop_gain:.4f}")
    print(f"code_error = {abs(code - record.code)}")
    print(f"analog_power_uw = {analog * 1e6:.3f}")
    print(f"reference_power_uw = {reference * 1e6:.3f}")

    # Add the logic's share, which draws no current in ngspice, as OpenSTA's estimate
    spice.say("estimating the logic's power with OpenSTA from the routed netlist, its delays and this "
              "conversion's decisions")
    logic = logic_share(environment, code)
    spice.say(f"logic power {logic.power * 1e6:.1f} uW with the routed delays, "
              f"{logic.zero_delay_power * 1e6:.1f} uW without, an OpenSTA estimate at tt")
    print(f"logic_power_uw = {logic.power * 1e6:.3f}")
    print(f"logic_zero_delay_power_uw = {logic.zero_delay_power * 1e6:.3f}")
    print(f"power_uw = {(analog + reference + logic.power) * 1e6:.3f}")


if __name__ == "__main__":
    spice.command(main, (measure.MeasureError, logic_power.PowerError))
