"""Self-checking bench of the control logic around the model"""

import os
import pathlib
import re
import struct
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

import spice

sys.path.insert(0, str(spice.ROOT / "model"))
from maazo import converter, parameters as parameter_files  # noqa: E402

PARAMETERS = spice.ROOT / "tests" / "cases" / "logic_bench_parameters.json"
BENCH = spice.ROOT / "benches" / "logic" / "maazo_control_bench.sv"
LOGIC = [spice.ROOT / "logic" / "maazo_weights.sv", spice.ROOT / "logic" / "maazo_control.sv"]
KIT_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
SETTINGS = "maazo_control_settings.svh"
CONVERSION_CLOCKS = 400
FIRST_CLOCK = 3                  # the first conversion starts on the third rising edge after release
ESTIMATES = 32
TIMEOUT = 600

PARAMETER_NAMES = ["fia_gain", "buffer_gain", "comparator_weight", "comparator_offset",
                   "integrator1_keep", "integrator1_take", "integrator2_keep", "integrator2_take",
                   "read_gain1", "read_gain2", "read_loss1", "read_loss2"]


def inputs():
    """Return the DC inputs in the order converted, over-range ones each followed by an in-range one."""
    spread = np.linspace(-1.2, 1.2, 201)
    scattered = [float(spread[(64 * i) % len(spread)]) for i in range(len(spread))]
    return [0.0371] + scattered[:70] + [1.4] + scattered[70:140] + [-1.4] + scattered[140:] + [1.4, -1.4, 0.0371]


def exact(value):
    """Write a double as SystemVerilog that gives back the same bits."""
    bits = struct.unpack("<Q", struct.pack("<d", float(value)))[0]
    return f"$bitstoreal(64'h{bits:016x})"


def settings(parameters, values):
    """Return the bench's include with the model's parameters, DAC steps and inputs."""
    lines = ["// Settings of this run", "", f"localparam int Inputs = {len(values)};",
             f"real attenuation = {exact(parameters.attenuation)};"]
    lines += [f"real {name} = {exact(getattr(parameters, name))};" for name in PARAMETER_NAMES]
    for name, steps in (("coarse_steps", converter.COARSE_STEPS), ("fine_steps", converter.FINE_STEPS)):
        lines.append(f"real {name}[{len(steps)}] = '{{{', '.join(exact(step) for step in steps)}}};")
    lines.append(f"real inputs[Inputs] = '{{{', '.join(exact(value) for value in values)}}};")
    return "\n".join(lines) + "\n"


def logic_sources():
    """Return the control logic's files and options, with the kit's cell models where it places kit cells."""
    if not any("sky130_fd_sc_hd__" in path.read_text() for path in LOGIC):
        return [], LOGIC
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise spice.BenchError("the logic places kit cells and PDK_ROOT is unset")
    models = [pathlib.Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog" / name for name in KIT_MODELS]
    for path in models:
        if not path.is_file():
            raise spice.BenchError(f"missing {path}")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], models + LOGIC


def simulate(folder, bench, top):
    """Build the logic with a bench in Icarus, run it and return what it printed."""
    options, sources = logic_sources()
    binary = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", top, "-I", str(folder),
                                *options, *map(str, sources), str(bench)],
                               capture_output=True, text=True, timeout=TIMEOUT)
        log.write_text(build.stdout + build.stderr)
        if build.returncode != 0:
            raise spice.BenchError(f"iverilog failed on {bench.name} (exit {build.returncode}); see {log}")
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=TIMEOUT,
                             cwd=folder)
    except FileNotFoundError as missing:
        raise spice.BenchError(f"missing tool: {missing.filename}") from None
    except subprocess.TimeoutExpired as expired:
        raise spice.BenchError(f"{expired.cmd[0]} ran past {TIMEOUT} s on {bench.name}") from None
    log.write_text(log.read_text() + run.stdout + run.stderr)
    if run.returncode != 0:
        raise spice.BenchError(f"vvp failed on {bench.name} (exit {run.returncode}); see {log}")
    return run.stdout


def binary(text):
    """Return a binary field's value, or None where any bit is unknown."""
    return int(text, 2) if re.fullmatch(r"[01]+", text) else None


@dataclass
class Observed:
    """What the bench printed."""
    estimates: dict = field(default_factory=dict)     # conversion: [(coarse, fine)]
    pulses: list = field(default_factory=list)        # (rising clock, clocks high)
    valid_unknown: list = field(default_factory=list)  # clocks
    results: dict = field(default_factory=dict)       # conversion: code, or None where unknown


LINES = {
    "estimate": re.compile(r"estimate (\d+) ([01xz]{5}) ([01xz]{6})"),
    "valid": re.compile(r"valid (\d+) (\d+)"),
    "valid_unknown": re.compile(r"valid unknown (\d+)"),
    "result": re.compile(r"result (\d+) ([01xz]{12})"),
    "done": re.compile(r"done"),
    "finish": re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)"),
}


def parse(text, count):
    """Read the bench's lines for count conversions; anything unread, missing or cut short is an error."""
    observed = Observed()
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        matches = ((kind, pattern.fullmatch(line)) for kind, pattern in LINES.items())
        kind, match = next(((kind, match) for kind, match in matches if match), (None, None))
        if kind is None:
            raise spice.BenchError(f"unreadable line from the bench: {line!r}")
        if kind == "estimate":
            conversion = (int(match.group(1)) - FIRST_CLOCK) // CONVERSION_CLOCKS
            observed.estimates.setdefault(conversion, []).append((binary(match.group(2)), binary(match.group(3))))
        elif kind == "valid":
            observed.pulses.append((int(match.group(1)), int(match.group(2))))
        elif kind == "valid_unknown":
            observed.valid_unknown.append(int(match.group(1)))
        elif kind == "result":
            conversion = int(match.group(1))
            if conversion in observed.results or conversion >= count:
                raise spice.BenchError(f"unexpected result line: {line!r}")
            observed.results[conversion] = binary(match.group(2))
        elif kind == "done":
            done = True
    if not done:
        raise spice.BenchError("the bench stopped before its end")
    missing = [str(index) for index in range(count) if index not in observed.results]
    if missing:
        raise spice.BenchError(f"no result for input {', '.join(missing)}")
    return observed


def valid_failures(observed, count):
    """Count missing, extra, long and unknown valid pulses; return the count and what was wrong."""
    due = {FIRST_CLOCK + CONVERSION_CLOCKS * (index + 1) - 1 for index in range(count)}
    failures, notes = 0, []
    for rise, clocks in observed.pulses:
        if rise not in due:
            failures += 1
            notes.append(f"extra valid at clock {rise}")
        elif clocks != 1:
            failures += 1
            notes.append(f"valid at clock {rise} stayed high {clocks} clocks")
    for rise in sorted(due - {rise for rise, _ in observed.pulses}):
        failures += 1
        notes.append(f"no valid at clock {rise}")
    if observed.valid_unknown:
        failures += len(observed.valid_unknown)
        notes.append(f"valid unknown on {len(observed.valid_unknown)} clocks from clock {observed.valid_unknown[0]}")
    return failures, notes


def expected_estimates(record):
    """Return a conversion's coarse and fine code pairs in the order of its estimates."""
    return [(record.coarse_codes[index // converter.FINE_PER_SAMPLE], record.fine_codes[index])
            for index in range(ESTIMATES)]


def first_difference(found, expected):
    """Return the index of the first estimate that differs or is missing or extra."""
    return next((index for index, (one, other) in enumerate(zip(found, expected)) if one != other),
                min(len(found), len(expected)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.BenchError("not run by signoff: SIGNOFF_DIR is unset")
    folder = pathlib.Path(folder).resolve()
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else PARAMETERS
    parameters = parameter_files.load(path)
    values = inputs()

    # Convert every input in the model, carrying the loop as the circuit does
    spice.say(f"converting {len(values)} inputs in the model with {path.name}")
    state = converter.LoopState()
    records = [converter.convert(vin, parameters, state) for vin in values]

    # Run the logic around the model's core
    (folder / SETTINGS).write_text(settings(parameters, values))
    spice.say(f"running the control logic in Icarus for {len(values)} conversions")
    observed = parse(simulate(folder, BENCH, "maazo_control_bench"), len(values))

    # Compare each conversion's code and estimates
    failures = 0
    for index, (vin, record) in enumerate(zip(values, records)):
        code = observed.results[index]
        estimates = observed.estimates.get(index, [])
        notes = []
        if code is None:
            notes.append("code unknown")
        elif code != record.code:
            notes.append("codes differ")
        if estimates != expected_estimates(record):
            wrong = first_difference(estimates, expected_estimates(record))
            notes.append(f"{len(estimates)} estimates, first wrong at {wrong}")
        failures += 1 if notes else 0
        shown = "x" if code is None else code
        spice.say(f"input {vin:+.4f} V  logic {shown:>4}  model {record.code:4d}  {'  '.join(notes)}".rstrip())

    # Check valid's timing
    wrong_valid, notes = valid_failures(observed, len(values))
    for note in notes:
        spice.say(note)
    spice.say(f"{len(observed.pulses)} valid pulses for {len(values)} conversions")
    print(f"failures = {failures + wrong_valid}")


if __name__ == "__main__":
    spice.command(main, (parameter_files.ParameterError,))
