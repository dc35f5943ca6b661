"""Datasheet tables and plots"""

import csv
import json
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from maazo import parameters as model_parameters  # noqa: E402
from maazo import spectrum  # noqa: E402

RUNS = ROOT / "build" / "signoff"
TYPICAL = ("tt temp=27", "tt vin=0.0371", "tt")
MODEL_SOURCE = "model, parameters from the block benches with the residue path extracted, `model`"
MIXED = "transistors, residue path extracted"
LAYOUT = "extracted layout"

# Each line of the electrical table: parameter, configuration, row, points, limit, source
ELECTRICAL = [
    ("SNDR, -1 dBFS sine at 4.96 kHz, dB", "maazo", "sndr", None, "at least 68 (71 stretch)", MODEL_SOURCE),
    ("SNDR at 100 kS/s (40 MHz), tt, dB", "maazo", "fast_sndr", None, "at least 68, stretch",
     "model, parameters from the block benches at 40 MHz, `model`"),
    ("Loop gain A, tt", "maazo", "loop_gain", None, "0.5 to 1.1", "model, from the block benches, `loop_gain`"),
    ("Loop gain A at 20 MHz, every corner and temperature", "maazo", "loop_gain_corners", None, "0.5 to 1.1",
     "model, from the block benches, `model`"),
    ("Loop gain A at 40 MHz, every corner and temperature", "maazo", "fast_loop_gain", None, "0.5 to 1.1",
     "model, from the block benches at 40 MHz, `loop_gain`"),
    ("Loop gain A, 6 mismatch samples at ff, 105 C", "maazo", "loop_gain_mismatch", None, "0.5 to 1.1",
     f"model, from the block benches of each sample, `sample_period`"),
    ("Held-residue drift, first to fourth fine conversion, mV", "maazo", "residue_drift", None, "at most 1",
     f"{MIXED}, `sample_period`"),
    ("Held-residue drift, 6 mismatch samples at ff, 105 C, mV", "maazo", "residue_drift_mismatch", None,
     "at most 1", f"{MIXED}, `sample_period`"),
    ("Held-residue drift at 40 MHz, tt, mV", "maazo", "fast_residue_drift", None, "at most 1, stretch",
     f"{MIXED}, `sample_period`"),
    ("FIA gain error after one trim at 27 C, %", "maazo", "fia_gain_trimmed", None, "at most 8",
     f"{MIXED}, `fia_trim`"),
    ("FIA gain error after one trim at 27 C, 40 MHz, tt, %", "maazo", "fast_fia_gain_trimmed", None,
     "at most 8, stretch", f"{MIXED}, `fia_trim`"),
    ("FIA gain at the trimmed code against 8, 27 C, 1.8 V, five processes, %", "residue", "fia_trim_target", None,
     "at most 2.5", f"{LAYOUT}, `fia_trim` in `signoff/residue.toml`"),
    ("FIA gain at the end of a 50 ns pass above a 25 ns pass, %", "residue", "fia_quench", None,
     "at most 6 (out of reach)", f"{LAYOUT}, `fia_gain` in `signoff/residue.toml`"),
    ("FIA gain rise over the last fifth of a 25 ns pass, %", "residue", "fia_quench_tail", None,
     "at most 2 (out of reach)", f"{LAYOUT}, `fia_gain` in `signoff/residue.toml`"),
    ("FIA gain error after trim, the corners and crossings of the residue path, %", "residue",
     "fia_gain_trimmed", None, "at most 8",
     f"{LAYOUT}, `fia_trim` in `signoff/residue.toml`"),
    ("FIA gain error after trim, 6 mismatch samples at ss, -40 C, %", "maazo", "fia_trim_mismatch", None,
     "at most 8", f"{MIXED}, `fia_trim`"),
    ("Buffer small-signal gain over the loop-filter swing", "maazo", "buffer_gain", None, "at least 0.9",
     f"{LAYOUT}, `buffer`"),
    ("Buffer gain, the corners and crossings of the residue path", "residue", "buffer_gain", None,
     "at least 0.9", f"{LAYOUT}, `buffer` in `signoff/residue.toml`"),
    ("Buffer loop phase margin, degrees", "maazo", "buffer_stability", None, "at least 60", f"{LAYOUT}, `buffer`"),
    ("Buffer phase margin, the corners and crossings of the residue path, degrees", "residue", "buffer_stability",
     None, "at least 60", f"{LAYOUT}, `buffer` in `signoff/residue.toml`"),
    ("Code error against the model, three DC inputs, tt, codes", "maazo", "dc_codes", None, "at most 4",
     f"{MIXED}, `conversion`"),
    ("Code error at 40 MHz (100 kS/s), tt, codes", "maazo", "fast_codes", None, "at most 4, stretch",
     f"{MIXED}, `conversion`"),
    ("First code after a 10 ns supply ramp against the model, +0.4321 V, codes", "maazo", "power_up_fast_ramp",
     None, "at most 4, as dc_codes", f"{MIXED}, `power_up`"),
    ("First code after a 5 us supply ramp against the model, -0.6543 V, codes", "maazo", "power_up_slow_ramp",
     None, "at most 4, as dc_codes", f"{MIXED}, `power_up`"),
    ("Fine code error, one sample period at +1.0986 V, fine LSB", "maazo", "fine_codes", None, "at most 1",
     f"{MIXED}, `sample_period`"),
    ("Fine code error, 6 mismatch samples at ff, 105 C, fine LSB", "maazo", "fine_codes_mismatch", None,
     "at most 1", f"{MIXED}, `sample_period`"),
    ("Fine code error at 40 MHz, tt, fine LSB", "maazo", "fast_fine_codes", None, "at most 1, stretch",
     f"{MIXED}, `sample_period`"),
    ("Second-pair voltage after each read against the loop's recurrence, %", "maazo", "loop_read", None,
     "at most 25", f"{MIXED}, `sample_period`"),
    ("Supply power with reference and logic, 50 kS/s, tt, uW", "maazo", "power", None, "at most 150",
     f"{MIXED}; logic share an OpenSTA estimate with the routed delays, `conversion`"),
    ("Supply power at 100 kS/s, tt, uW", "maazo", "fast_power", None, "at most 150, stretch",
     f"{MIXED}; logic share an OpenSTA estimate with the routed delays, `conversion`"),
    ("Comparator offset before trim, input referred, 3 sigma of 16 samples, mV", "maazo", "offset", None,
     "quoted only, stretch", "schematic, `offset`"),
    ("Logic bench failures", "maazo", "logic_bench", None, "0", "Icarus, `logic_bench`"),
    ("Outputs unknown after reset", "maazo", "logic_reset", None, "0", "Icarus, `logic_reset`"),
    ("Routing and antenna violations of the logic", "maazo", "flow_violations", None, "0", "OpenROAD, `flow`"),
    ("Worst setup slack, slow and fast with 5 % derate, ns", "maazo", "flow_setup_slack", None, "at least 0",
     "OpenROAD, `flow`"),
    ("Worst hold slack, slow and fast with 5 % derate, ns", "maazo", "flow_hold_slack", None, "at least 0",
     "OpenROAD, `flow`"),
]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def say(message):
    print(f"[generate] {message}", flush=True)


def read_values(name):
    """Rows of one configuration's values.csv: {row: [(where, value)]}."""
    path = RUNS / name / "spec" / "values.csv"
    if not path.is_file():
        fail(f"missing {path}: run `signoff run signoff/{name}.toml` first")
    rows = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                fail(f"unreadable value in {path}: {record}")
            rows.setdefault(record["row"], []).append((record["where"], value))
    say(f"read {sum(map(len, rows.values()))} figures from {path.relative_to(ROOT)}")
    return rows


def number(value):
    if value is None:
        return ""
    if value == int(value) or abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def span(points):
    """Least, typical and greatest of a row's points."""
    values = [value for _, value in points]
    typical = next((value for where, value in points if where in TYPICAL), None)
    return min(values), typical, max(values)


def electrical_table(values):
    lines = ["| Parameter | Min | Typ | Max | Limit | Source |", "|---|---|---|---|---|---|"]
    for label, config, row, _, limit, source in ELECTRICAL:
        points = values[config].get(row)
        if not points:
            lines.append(f"| {label} | | | | {limit} | not measured in this run |")
            continue
        least, typical, greatest = span(points)
        lines.append(f"| {label} | {number(least)} | {number(typical)} | {number(greatest)} | {limit} | {source} |")
    return "\n".join(lines)


def run_folder(bench, where):
    """The run folder of one bench at one point, from its name in values.csv."""
    name = where.replace(" ", "_").replace("=", "_")
    path = RUNS / "maazo" / "spec" / bench / name
    if not path.is_dir():
        fail(f"missing run folder {path}")
    return path


def figures_of(path):
    """name = number lines of a command bench's log."""
    log = path / "command.log"
    if not log.is_file():
        fail(f"missing {log}")
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+) = ([-+\d.eE]+)$", log.read_text())}


def worst_model_point(values):
    points = values["maazo"].get("sndr")
    if not points:
        fail("the run has no sndr figures")
    return min(points, key=lambda point: point[1])


def budget_table(values):
    where, sndr = worst_model_point(values)
    figures = figures_of(run_folder("model", where))
    names = [("quantization", "12-bit quantization of the codes"), ("loop", "loop and fine quantization, noiseless"),
             ("array", "sampled kT/C of the array"), ("integrator1", "loop filter share 1, kT/C"),
             ("integrator2", "loop filter share 2, kT/C"), ("fia_bias", "FIA pfet bias node, kT/C held for 4 passes"),
             ("fia", "FIA, estimate from .noise"), ("comparator", "comparator, estimate from .noise"),
             ("buffer", "buffer and far-plate reset, estimate from .noise"), ("mismatch", "CDAC mismatch, kit statistics"),
             ("sum", "sum in power"), ("total", "every source together")]
    lines = [f"At the worst model point ({where}, {sndr:.2f} dB):", "",
             "| Source | Input referred, uV rms |", "|---|---|"]
    for key, label in names:
        lines.append(f"| {label} | {figures[f'noise_{key}_uv']:.1f} |")
    lines += ["", "| Charge from one input pin per conversion, full scale | C |", "|---|---|",
              f"| Maazo, 8 samplings | {figures['input_charge_c']:.3g} |",
              f"| a design that resamples every fine cycle, 32 samplings | {figures['input_charge_resampling_c']:.3g} |",
              f"| ratio | {figures['input_charge_ratio']:.2f} |"]
    return "\n".join(lines), where


def power_table(values):
    """Power by part at 0.0371 V, tt, at both clocks."""
    clocks = [("50 kS/s, 20 MHz", "tt vin=0.0371"), ("100 kS/s, 40 MHz", "tt fclk=40000000.0 vin=0.0371")]
    figures = [figures_of(run_folder("conversion", where)) for _, where in clocks]
    parts = [("analog_power_uw", "analog blocks from the supply"), ("reference_power_uw", "reference charge at 1.8 V"),
             ("logic_power_uw", "control logic, OpenSTA with the routed delays, glitches counted"),
             ("power_uw", "total"),
             ("logic_zero_delay_power_uw", "control logic replayed without delays, for comparison, not in the total")]
    lines = ["| Part, tt, 0.0371 V, uW | " + " | ".join(label for label, _ in clocks) + " |",
             "|---|" + "---|" * len(clocks)]
    for key, label in parts:
        cells = ["" if found.get(key) is None else f"{found[key]:.1f}" for found in figures]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plots(values, worst):
    """The model's spectrum and SNDR against amplitude at the worst point, and FIA gain against temperature."""
    parameter_file = run_folder("model", worst) / "model_parameters.json"
    try:
        parameters = model_parameters.load(parameter_file)
    except model_parameters.ParameterError as error:
        fail(str(error))

    # Draw the spectrum at the worst point, leaving out the DC bin, which holds the offset-binary code's mean
    frequencies, powers = spectrum.spectrum(parameters)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    axes.plot(frequencies[1:] / 1e3, powers[1:], linewidth=0.7)
    save(figure, axes, "model_spectrum.png", "frequency, kHz", "dBFS",
         f"Model spectrum, {worst}, {spectrum.CONVERSIONS} conversions, rectangular window")

    # Sweep the amplitude at the same point
    sweep = spectrum.sndr_against_amplitude(parameters, amplitudes_dbfs=tuple(range(-60, 1, 5)))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    axes.plot([a for a, _ in sweep], [s for _, s in sweep], marker="o", markersize=3)
    axes.axhline(68, color="grey", linestyle="--", linewidth=0.8)
    save(figure, axes, "sndr_amplitude.png", "input amplitude, dBFS", "SNDR, dB",
         f"Model SNDR against amplitude, {worst}")

    # Plot the trimmed FIA gain at each corner against temperature
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    for corner in ("tt", "ss_cold", "ff_hot"):
        temperatures = (-40, 27, 105)
        gains = [figures_of(run_folder("fia_trim", f"{corner} temp={t}"))["gain_corner"] for t in temperatures]
        axes.plot(temperatures, gains, marker="o", label=corner)
    axes.legend(fontsize=8)
    save(figure, axes, "fia_gain_temperature.png", "temperature, C", "FIA gain after trim at 27 C",
         "FIA loop-filter gain after trim, each corner at its own supply, residue path extracted")


def pass_curve():
    """The FIA's gain through its pass at tt, before the quench and now, both extracted."""
    before = ROOT / "doc" / "fia_pass_before.csv"
    if not before.is_file():
        fail(f"missing {before}: run doc/fia_pass_before.py")
    rows = [line.split(",") for line in before.read_text().splitlines() if line and not line.startswith(("#", "time"))]
    old = [(int(ns), float(gain)) for ns, gain in rows]
    log = RUNS / "residue" / "spec" / "fia_gain" / "tt_temp_27" / "run.log"
    if not log.is_file():
        fail(f"missing {log}")
    new = [(int(ns), float(gain)) for ns, gain in re.findall(r"(?m)^pass_gain_(\d+) = ([-+\d.eE]+)$", log.read_text())]
    if len(new) != len(old):
        fail(f"{log} has {len(new)} points through the pass, against {len(old)} before")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    axes.plot(*zip(*old), marker="o", markersize=3, label="before, the pass sets the gain")
    axes.plot(*zip(*new), marker="o", markersize=3, label="quenched")
    for edge in (25, 50):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.legend(fontsize=8)
    save(figure, axes, "fia_pass_length.png", "time into the pass, ns", "FIA gain into its load",
         "FIA gain through its pass, tt, 27 C, trim code 4, extracted FIA and loop filter")


def save(figure, axes, name, x_label, y_label, title):
    """Label a plot and write it to doc/."""
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)
    say(f"wrote doc/{name}")


def run_seconds(folder):
    """Wall time of one run, from its first written file to its last."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    if not files:
        fail(f"the run folder {folder} is empty")
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times)


def command_cpu(folder):
    """CPU time of a command bench's simulations, from the line that spice.command prints at its end."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    found = re.findall(r"simulations took (\d+) s of CPU time in all", log.read_text())
    return float(found[-1]) if found else None


def times_table():
    """Each bench's runs, CPU time and wall time in the last signoff run of each configuration."""
    lines = ["| Configuration | Bench | Runs | CPU, s | Wall, s, all runs | Longest run, s |", "|---|---|---|---|---|---|"]
    checks = []
    for name in ("residue", "maazo"):
        spec = RUNS / name / "spec"
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs = sorted(path for path in bench.iterdir() if path.is_dir())
            if not runs:
                continue
            walls = [run_seconds(run) for run in runs]
            cpus = [command_cpu(run) for run in runs]
            cpu = "" if None in cpus else f"{sum(cpus):.0f}"
            lines.append(f"| {name} | `{bench.name}` | {len(runs)} | {cpu} | {sum(walls):.0f} | {max(walls):.0f} |")
        report = json.loads((RUNS / name / "report.json").read_text())
        for check in ("drc", "lvs", "pex", "spec", "faults"):
            seconds = report.get("checks", {}).get(check, {}).get("seconds")
            if seconds is not None:
                checks.append(f"{name} {check} {seconds:.0f} s")
    return "\n".join(lines + ["", "Wall time of each check in the same runs: " + ", ".join(checks) + "."])


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head


def replace_block(path, name, text):
    """Put text between a file's begin and end markers of that name."""
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    content = path.read_text()
    if begin not in content or end not in content:
        fail(f"{path.name} has no {name} markers")
    head, rest = content.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")
    say(f"wrote the {name} block of {path.relative_to(ROOT)}")


def main():
    values = {name: read_values(name) for name in ("maazo", "residue")}
    verdicts = {}
    for name in values:
        report = RUNS / name / "report.json"
        verdicts[name] = json.loads(report.read_text()).get("verdict", "?") if report.is_file() else "?"
    origin = (f"Generated by `make datasheet` (doc/generate.py) from the `signoff run` of commit {commit()} "
              f"(maazo {verdicts['maazo']}, residue {verdicts['residue']}). Min and max span every corner, "
              "temperature and sample that the row runs; typ is tt at 27 C, or tt at 0.0371 V for the converter rows.")
    budget, worst = budget_table(values)
    electrical = "\n\n".join([origin, electrical_table(values)])
    replace_block(ROOT / "doc" / "datasheet.md", "electrical", electrical)
    replace_block(ROOT / "doc" / "datasheet.md", "power", power_table(values))
    replace_block(ROOT / "doc" / "datasheet.md", "budget", budget)
    replace_block(ROOT / "README.md", "results", electrical)
    replace_block(ROOT / "README.md", "times", times_table())
    plots(values, worst)
    pass_curve()


if __name__ == "__main__":
    main()
