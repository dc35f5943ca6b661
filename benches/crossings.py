"""Block figures at the crossings of the specification's ranges"""

import argparse
import pathlib
import subprocess
import tomllib

import spice

CONFIG = "benches/crossings.toml"

INTRO = """\
Crossings
=========

This file is written by ``make crossings`` (``benches/crossings.py``), which runs each block's shortest bench
once at every corner of ``benches/crossings.toml`` with ``signoff sim`` and tabulates what the benches print.
The crossings combine the specification's ranges in ways that the three locked corners leave out: fast devices
at low supply and slow devices at high supply at both temperature ends, the skewed sf and fs processes at both
supply and temperature ends, and slow and fast devices with the opposite MIM capacitance. They gate nothing in
CI. Drawn cells are simulated from their extracted netlists where their layout key is set, the rest from the
schematic. A limit in a column is the block's budget from the architecture, and a figure outside it is marked.
The first run found two misses, the CDAC's settling at fs, 1.62 V and -40 C and the buffer's gain at fs, 1.98 V
and 105 C. Both were mended, and the design review and the design failures describe them.
"""

# Each block, its bench, and the figures with their limits (low, high); None where the figure has none
BLOCKS = [
    ("CDAC", "cdac_settle", [
        ("settle_error_mv", "settling 25 ns, mV", None, 0.29),
        ("settle_error_fast_mv", "settling 12.5 ns for 40 MHz, mV", None, 0.29),
        ("overlap_pct", "break-before-make overlap, %", None, 1.0),
        ("track_error_mv", "sample error, mV", None, 0.29),
    ]),
    ("Booster", "cdac_settle", [
        ("booster_vgs_min", "switch Vgs in track, V", 0.9, None),
        ("booster_droop_mv", "droop over 2 us, mV", None, 100),
        ("booster_vgs_max", "largest Vgs, V", None, 1.98),
    ]),
    ("Comparator", "comparator", [
        ("weight", "second-pair weight", 0.5, 0.8),
        ("decision_ns", "decision at 0.5 mV, ns", None, 20),
    ]),
    ("FIA", "fia_trim", [
        ("trim_code", "trim code at 27 C", None, None),
        ("gain_corner", "gain at that code", None, None),
        ("gain_error_pct", "gain against 27 C, %", None, 8),
    ]),
    ("FIA levels", "fia_gain", [
        ("reservoir_bottom_min_v", "reservoir bottom, lowest, V", -0.3, None),
        ("pfet_source_over_well_v", "pfet source over its well, V", None, 0.3),
        ("coupled_min_v", "pfet gate, lowest, V", 0.0, None),
        ("coupled_max_v", "pfet gate, highest, V", None, 0.4),
    ]),
    ("Loop filter", "loop_filter", [
        ("a1", "a1", None, None),
        ("b1", "b1", None, None),
        ("a2", "a2", None, None),
        ("b2", "b2", None, None),
    ]),
    ("Buffer", "buffer", [
        ("gain_min", "gain over 0.1 to 0.3 V", 0.9, None),
        ("phase_margin_deg", "phase margin, deg", 60, None),
        ("bias_current_ua", "bias current, uA", None, None),
    ]),
]


def corners():
    with open(spice.ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run(folder, jobs, benches):
    """Run each block bench at every crossing, in a folder of its own."""
    for bench in benches:
        command = ["signoff", "sim", CONFIG, bench, "-j", str(jobs), "--out", str(folder / bench)]
        spice.say("running " + " ".join(command))
        done = subprocess.run(command, cwd=spice.ROOT)
        if done.returncode != 0:
            spice.say(f"signoff sim exited {done.returncode}; the table marks what is missing")


def collect(folder, names):
    """Read each bench's figures at each crossing; a missing run reads as None."""
    figures = {}
    for bench in {bench for _, bench, _ in BLOCKS}:
        for corner in names:
            run_folder = folder / bench / "spec" / bench / corner
            logs = [run_folder / "run.log", run_folder / "command.log"]
            log = next((path for path in logs if path.is_file()), None)
            if log is None:
                figures[bench, corner] = None
                continue
            try:
                figures[bench, corner] = spice.figures(log.read_text(), log=log)
            except spice.BenchError as error:
                spice.say(f"{bench} at {corner}: {error}")
                figures[bench, corner] = None
    return figures


def verdict(value, low, high):
    if value is None:
        return "not run"
    if (low is not None and value < low) or (high is not None and value > high):
        return "fails"
    return ""


def table(figures, names):
    """The reStructuredText of every figure at every crossing, and the list of misses."""
    text = []
    misses = []
    for block, bench, columns in BLOCKS:
        header = ["Crossing"] + [label for _, label, _, _ in columns]
        limits = ["limit"] + [limit_text(low, high) for _, _, low, high in columns]
        rows = [header, limits]
        for corner in names:
            found = figures[bench, corner]
            row = [corner]
            for name, label, low, high in columns:
                value = None if found is None else found.get(name)
                mark = verdict(value, low, high)
                if mark:
                    misses.append(f"{block} at {corner}: {label} {mark}" + (f" ({value:.4g})" if value is not None else ""))
                row.append("not run" if value is None else f"{value:.4g}" + (" (fails)" if mark else ""))
            rows.append(row)
        text += [block, "-" * len(block), "", grid(rows), ""]
    return "\n".join(text), misses


def limit_text(low, high):
    if low is None and high is None:
        return ""
    if low is None:
        return f"at most {high:g}"
    if high is None:
        return f"at least {low:g}"
    return f"{low:g} to {high:g}"


def grid(rows):
    """A reStructuredText grid table."""
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule]
    for index, row in enumerate(rows):
        lines.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
        lines.append(rule.replace("-", "=") if index == 0 else rule)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--folder", type=pathlib.Path, default=spice.ROOT / "build" / "crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--no-run", action="store_true", help="tabulate an earlier run")
    parser.add_argument("--bench", action="append", help="rerun only this bench (repeatable)")
    arguments = parser.parse_args()
    names = corners()
    if not arguments.no_run:
        run(arguments.folder, arguments.jobs, arguments.bench or sorted({bench for _, bench, _ in BLOCKS}))
    figures = collect(arguments.folder, names)
    body, misses = table(figures, names)
    listing = "\n".join(f"- {miss}" for miss in misses) or "- none"
    arguments.output.write_text(f"{INTRO}\nMisses\n------\n\n{listing}\n\n{body}")
    spice.say(f"wrote {arguments.output} with {len(misses)} misses")
    for miss in misses:
        spice.say(miss)


if __name__ == "__main__":
    main()
