"""Convert inputs on the model"""

import argparse
import sys

from . import converter, parameters


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maazo", description="Convert DC inputs on the Maazo model")
    parser.add_argument("parameter_file")
    parser.add_argument("inputs", nargs="+", type=float, help="differential inputs, V")
    arguments = parser.parse_args(argv)
    try:
        values = parameters.load(arguments.parameter_file)
    except parameters.ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"loop gain A {values.loop_gain:.3f}")
    for vin in arguments.inputs:
        record = converter.convert(vin, values)
        print(f"input {vin:+.4f} V  code {record.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
