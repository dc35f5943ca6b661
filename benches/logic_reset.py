"""Reset test of the control logic in Icarus"""

import os
import pathlib
import re

import spice
import logic_bench

BENCH = spice.ROOT / "benches" / "logic" / "maazo_control_reset.sv"
RESETS = {
    "power_up": "at power-up, every input unknown",
    "mid_coarse": "on a rising edge in the coarse search",
    "mid_fine": "on a falling edge in a fine search",
    "last_clear": "on a falling edge while the last sample clears the loop",
    "asynchronous": "between edges while valid is high",
    "short_pulse": "for less than a clock between edges while the FIA amplifies",
}
REPORT = re.compile(r"reset (\w+) (\d+)((?: \w+(?:\[\d+\])?)*)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def parse(text):
    """Return each reset's unknown output bits; anything unread, missing or cut short is an error."""
    found = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        match = REPORT.fullmatch(line)
        if match:
            label, count, names = match.group(1), int(match.group(2)), match.group(3).split()
            if label not in RESETS or label in found or count != len(names):
                raise spice.BenchError(f"unexpected reset line: {line!r}")
            found[label] = names
        elif line == "done":
            done = True
        elif line == "timeout":
            raise spice.BenchError("the reset test timed out waiting for a phase of the logic")
        elif line and not FINISH.fullmatch(line):
            raise spice.BenchError(f"unreadable line from the reset test: {line!r}")
    missing = [label for label in RESETS if label not in found]
    if missing:
        raise spice.BenchError(f"no report for the reset {', '.join(missing)}")
    if not done:
        raise spice.BenchError("the reset test stopped before its end")
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spice.BenchError("not run by signoff: SIGNOFF_DIR is unset")

    # Run the resets in Icarus
    spice.say(f"running {len(RESETS)} resets of the control logic in Icarus")
    found = parse(logic_bench.simulate(pathlib.Path(folder).resolve(), BENCH, "maazo_control_reset"))

    # Count the output bits left unknown
    for label, text in RESETS.items():
        names = found[label]
        spice.say(f"reset {text}: {len(names)} outputs unknown{': ' + ' '.join(names) if names else ''}")
    print(f"unknowns = {sum(len(names) for names in found.values())}")


if __name__ == "__main__":
    spice.command(main)
