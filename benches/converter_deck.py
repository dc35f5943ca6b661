"""Converter bench deck"""

RESET_CLOCKS = 4
FINE_START = 11
FINE_LENGTH = 9

SUPPLIES = """* Supply and references through 50 ohm
Vdd vdd 0 {vdd}
Vrefp_source vrefp_source 0 1.4
Vrefn_source vrefn_source 0 0.2
Vcm_source vcm_source 0 0.8
Rrefp vrefp_source vrefp 50
Rrefn vrefn_source vrefn 50
Rcm vcm_source vcm 50
"""


def fine_clock(fine_pass, step):
    """Clock of one step of a fine conversion within its sample."""
    return FINE_START + FINE_LENGTH * fine_pass + step


def measure_both(name, positive, negative, when):
    """Measures of both sides of a differential node; a two-node voltage needs saved vectors that meas cannot make."""
    return [f"meas tran {name}_p find v({positive}) at={when:.5e}",
            f"meas tran {name}_n find v({negative}) at={when:.5e}"]


def clock_start(clock, sample, period):
    """Start of clock 0..49 of sample 0..7 of the first conversion after reset."""
    return (RESET_CLOCKS + 2 + 50 * sample + clock) * period


def input_source(name, sign, inputs, period):
    """A source that holds each conversion's input, changing before that conversion's track."""
    if len(inputs) == 1:
        return f"{name} {name.lower()}_node 0 {0.8 + sign * inputs[0] / 2:.6f}"
    points = [f"0 {0.8 + sign * inputs[0] / 2:.6f}"]
    for index, value in enumerate(inputs[1:], start=1):
        change = clock_start(47, 8 * index - 1, period)
        points.append(f"{change:.4e} {0.8 + sign * inputs[index - 1] / 2:.6f}")
        points.append(f"{change + 1e-9:.4e} {0.8 + sign * value / 2:.6f}")
    return f"{name} {name.lower()}_node 0 pwl({' '.join(points)})"


def deck(inputs, period, stop, saves, trim_code, step=5e-9):
    """Return the body of a deck that runs the whole converter from reset, one input a conversion."""
    inputs = list(inputs) if isinstance(inputs, (list, tuple)) else [inputs]
    trims = "\n".join(
        f"Vtrim{bit} trim{bit} 0 {{{(trim_code >> bit) & 1}*vdd}}" for bit in range(3))
    codes = " ".join(f"code{bit}" for bit in range(11, -1, -1))
    release = (RESET_CLOCKS + 0.75) * period
    return f"""
.include $ROOT/core/maazo.spice

{SUPPLIES}
* Input through 500 ohm
{input_source("Vinp_source", 1, inputs, period)}
{input_source("Vinn_source", -1, inputs, period)}
Rinp vinp_source_node vinp 500
Rinn vinn_source_node vinn 500

* Clock, reset and trim with 200 ps edges
Vclk clk_source 0 pulse(0 {{vdd}} 0 200p 200p {period / 2 - 200e-12:.4e} {period:.4e})
Rclk clk_source clk 50
Vreset rst_n 0 pwl(0 0 {release:.4e} 0 {release + 200e-12:.4e} {{vdd}})
{trims}

Xconverter vinp vinn vrefp vrefn vcm clk rst_n trim2 trim1 trim0 {codes} valid vdd 0 maazo

* Let the step grow to 5 ns between edges; trapezoidal steps and KLU halve the run time with every code unchanged.
.option method=trap klu
.control
save {" ".join(saves)}
tran {step:.3e} {stop:.4e}
"""
