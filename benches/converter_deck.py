"""Converter bench deck"""

import math

RESET_CLOCKS = 4
# Reset leaves the logic at clock 47, so clocks 48 and 49 follow the release before the first sample
RELEASE_CLOCKS = 3
FINE_START = 11
FINE_LENGTH = 9

REFERENCES = {"vrefp": 1.4, "vrefn": 0.2, "vcm": 0.8}


def level(value, ramp):
    """A source's value, or its rise from 0 V with the supply over the ramp."""
    if not ramp:
        return value
    return f"pwl(0 0 {ramp:.4e} {value})"


def supplies(ramp=0.0):
    """The supply and the references through 50 ohm, held or rising together from 0 V."""
    lines = ["* Supply and references through 50 ohm", f"Vdd vdd 0 {level('{vdd}', ramp)}"]
    lines += [f"{name.capitalize()}_source {name}_source 0 {level(value, ramp)}" for name, value in REFERENCES.items()]
    lines += [f"R{name[1:]} {name}_source {name} 50" for name in REFERENCES]
    return "\n".join(lines) + "\n"


SUPPLIES = supplies()


def ramp_clocks(ramp, period):
    """Whole clocks that the supply's rise takes before reset's four."""
    return math.ceil(ramp / period - 1e-9) if ramp else 0


def fine_clock(fine_pass, step):
    """Clock of one step of a fine conversion within its sample."""
    return FINE_START + FINE_LENGTH * fine_pass + step


def measure_both(name, positive, negative, when):
    """Measures of both sides of a differential node; a two-node voltage needs saved vectors that meas cannot make."""
    return [f"meas tran {name}_p find v({positive}) at={when:.5e}",
            f"meas tran {name}_n find v({negative}) at={when:.5e}"]


def release(period, ramp=0.0):
    """Reset's release, between edges, at least four clocks after the supply is up."""
    return (ramp_clocks(ramp, period) + RESET_CLOCKS + 0.75) * period


def clock_start(clock, sample, period, ramp=0.0):
    """Start of clock 0..49 of sample 0..7 of the first conversion after reset."""
    return (ramp_clocks(ramp, period) + RESET_CLOCKS + RELEASE_CLOCKS + 50 * sample + clock) * period


def input_source(name, sign, inputs, period, ramp=0.0):
    """A source that holds each conversion's input, changing before that conversion's track."""
    if len(inputs) == 1:
        return f"{name} {name.lower()}_node 0 {level(f'{0.8 + sign * inputs[0] / 2:.6f}', ramp)}"
    if ramp:
        raise ValueError("a supply ramp takes one input")
    points = [f"0 {0.8 + sign * inputs[0] / 2:.6f}"]
    for index, value in enumerate(inputs[1:], start=1):
        change = clock_start(47, 8 * index - 1, period)
        points.append(f"{change:.4e} {0.8 + sign * inputs[index - 1] / 2:.6f}")
        points.append(f"{change + 1e-9:.4e} {0.8 + sign * value / 2:.6f}")
    return f"{name} {name.lower()}_node 0 pwl({' '.join(points)})"


def deck(inputs, period, stop, saves, trim_code, step=5e-9, ramp=0.0):
    """Return the body of a deck that runs the whole converter from reset, one input a conversion.

    With a ramp, the supply, the references and the input rise together from 0 V, and the operating
    point is that of a chip with no supply."""
    inputs = list(inputs) if isinstance(inputs, (list, tuple)) else [inputs]
    trims = "\n".join(
        f"Vtrim{bit} trim{bit} 0 {level(f'{{{(trim_code >> bit) & 1}*vdd}}', ramp)}" for bit in range(3))
    codes = " ".join(f"code{bit}" for bit in range(11, -1, -1))
    released = release(period, ramp)
    return f"""
.include $ROOT/core/maazo.spice

{supplies(ramp)}
* Input through 500 ohm
{input_source("Vinp_source", 1, inputs, period, ramp)}
{input_source("Vinn_source", -1, inputs, period, ramp)}
Rinp vinp_source_node vinp 500
Rinn vinn_source_node vinn 500

* Clock, reset and trim with 200 ps edges
Vclk clk_source 0 pulse(0 {{vdd}} 0 200p 200p {period / 2 - 200e-12:.4e} {period:.4e})
Rclk clk_source clk 50
Vreset rst_n 0 pwl(0 0 {released:.4e} 0 {released + 200e-12:.4e} {{vdd}})
{trims}

Xconverter vinp vinn vrefp vrefn vcm clk rst_n trim2 trim1 trim0 {codes} valid vdd 0 maazo

* Let the step grow to 5 ns between edges; trapezoidal steps and KLU halve the run time with every code unchanged.
.option method=trap klu
.control
save {" ".join(saves)}
tran {step:.3e} {stop:.4e}
"""
