"""Convert inputs on the model"""

import argparse
import csv
import sys
import time

from . import budget, converter, parameters, spectrum


def arguments_from(argv):
    parser = argparse.ArgumentParser(prog="python3 -m maazo", description="Run the Maazo model")
    parser.add_argument("parameter_file")
    parser.add_argument("inputs", nargs="*", type=float, help="differential DC inputs to convert, V")
    parser.add_argument("--sndr", action="store_true", help="print the SNDR of a -1 dBFS sine")
    parser.add_argument("--budget", action="store_true", help="print the input-referred noise budget")
    parser.add_argument("--charge", action="store_true", help="print the charge drawn from the input")
    parser.add_argument("--spectrum", metavar="CSV", help="write the sine's spectrum to a CSV file")
    parser.add_argument("--sweep", metavar="CSV", help="write SNDR against input amplitude to a CSV file")
    parser.add_argument("--conversions", type=int, default=spectrum.CONVERSIONS, help="conversions in the sine record")
    parser.add_argument("--cycles", type=int, default=spectrum.CYCLES, help="sine periods in the record, odd")
    parser.add_argument("--seed", type=int, default=spectrum.NOISE_SEED, help="seed of the noise draws")
    parser.add_argument("--mismatch-seed", type=int, help="draw the CDAC mismatch at this seed")
    return parser.parse_args(argv)


def say(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def write_spectrum(path, values, arguments):
    frequencies, powers = spectrum.spectrum(values, arguments.conversions, arguments.cycles, seed=arguments.seed)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "power_dbfs"])
        writer.writerows(zip(frequencies.tolist(), powers.tolist()))
    print(f"wrote the spectrum to {path}")


def write_sweep(path, values, arguments):
    rows = spectrum.sndr_against_amplitude(values, conversions=arguments.conversions, cycles=arguments.cycles,
                                           seed=arguments.seed)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["amplitude_dbfs", "sndr_db"])
        writer.writerows(rows)
    print(f"wrote SNDR against amplitude to {path}")


def main(argv=None):
    arguments = arguments_from(argv)
    try:
        values = parameters.load(arguments.parameter_file)
        if arguments.mismatch_seed is not None:
            values = parameters.from_mapping({**parameters.to_mapping(values),
                                              "mismatch_seed": arguments.mismatch_seed})
        spectrum.check_record(arguments.conversions, arguments.cycles)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    say("loop_gain", values.loop_gain)
    print("no CDAC mismatch" if values.mismatch_seed is None else f"CDAC mismatch at seed {values.mismatch_seed}")

    # Convert DC inputs without noise
    for vin in arguments.inputs:
        record = converter.convert(vin, values)
        print(f"input {vin:+.4f} V  code {record.code}")

    # Convert the sine
    if arguments.sndr or arguments.budget:
        frequency = spectrum.input_frequency(arguments.conversions, arguments.cycles)
        print(f"sine of {spectrum.AMPLITUDE_DBFS:.0f} dBFS at {frequency:.1f} Hz, bin {arguments.cycles} of "
              f"{arguments.conversions} conversions, {spectrum.WINDOW} window, noise seed {arguments.seed}")
    if arguments.sndr:
        start = time.process_time()
        say("sndr_db", spectrum.sndr_db(values, arguments.conversions, arguments.cycles, seed=arguments.seed), 2)
        say("sndr_cpu_s", time.process_time() - start, 2)
    if arguments.budget:
        print(f"each source alone at {budget.FACTOR:g} times its value, on the unrounded estimate")
        figures = budget.noise_budget(values, arguments.conversions, arguments.cycles, seed=arguments.seed)
        for name, value in figures.items():
            say(name, value, 1)

    # Count the input charge
    if arguments.charge:
        print("charge from one input pin per conversion at full-scale input")
        for name, value in converter.input_charge(values).items():
            print(f"{name} = {value:.4g}")

    # Write the plots' data
    try:
        if arguments.spectrum:
            write_spectrum(arguments.spectrum, values, arguments)
        if arguments.sweep:
            write_sweep(arguments.sweep, values, arguments)
    except OSError as error:
        print(f"error: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
