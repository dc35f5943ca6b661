"""Loop gain from the block benches"""

import spice
import characterise
import measure


def main():
    environment = spice.Environment()
    spice.say(f"loop gain at {environment.corner}, {environment.temp:g} C, {environment.vdd:g} V")
    trim = characterise.trim_code(environment)
    parameters, _ = characterise.parameters(environment, trim)
    print(f"comparator_weight = {parameters.comparator_weight:.4f}")
    print(f"buffer_gain = {parameters.buffer_gain:.4f}")
    print(f"fia_gain = {parameters.fia_gain:.4f}")
    print(f"loop_gain = {parameters.loop_gain:.4f}")


if __name__ == "__main__":
    spice.command(main, (measure.MeasureError,))
