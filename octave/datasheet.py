"""The datasheet (doc/datasheet.md and doc/plots/) from recorded sign-off figures, the model sweep and the jitter estimate."""

import argparse
import csv
import fnmatch
import io
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/octave.toml", "signoff/octave_cascade.toml"]
PENDING = "signoff/pending"
RESULTS = "doc/results"
SWEEP = "doc/sweep/sweep.csv"
HISTOGRAM = "doc/sweep/histogram.csv"
JITTER = "doc/results/jitter.csv"
DATASHEET = "doc/datasheet.md"
PLOTS = "doc/plots"
PLOT_LIMIT_BYTES = 100_000
COMMAND = "python3 -m octave.datasheet"

VALUES_FIELDS = ["row", "where", "value", "unit", "netlist"]
RUNS_FIELDS = ["bench", "point", "corner", "at", "sample", "figure", "value", "note"]
SWEEP_FIELDS = ["corner", "fin_hz", "phase_error_deg", "hr3_db", "hr5_db", "duty_min_pct", "duty_max_pct",
                "power_mw", "outputs_ok", "error"]
HISTOGRAM_FIELDS = ["sample", "phase_error_deg", "phase_sigma_deg", "hr3_db", "hr5_db", "error"]
JITTER_FIELDS = ["corner", "fin_hz", "block", "count", "noise_mv", "gain", "input_slope_v_per_ns", "jitter_fs"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# Conditions of a bench that a row's own words leave out but its figure depends on. rx_startup's bench
# ramps the supply over 200 ns (its ramp parameter), while the input's coupling capacitor charges toward
# the trip point, so a faster ramp starts the receiver later.
CONDITIONS = {
    "rx_startup": "from a 200 ns supply ramp; a faster ramp takes longer",
}
SOURCES = {
    "model": "model",
    "extracted": "extracted cascade",
    "schematic": "schematic",
}


class DatasheetError(Exception):
    pass


# CONFIGURATIONS

class Config:
    def __init__(self, path, root=ROOT):
        self.path = Path(path)
        self.name = self.path.stem
        self.root = Path(root)
        self.specs, self.corners, self.benches, self.cells = [], [], [], []
        self._load(self.root / self.path)
        self.extracted = [cell["name"] for cell in self.cells if "extracted" in cell]

    def _load(self, path):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read the configuration {path}: {error}") from None
        if "include" in data:
            self._load(self.root / data["include"])
        self.specs += data.get("spec", [])
        self.corners += data.get("corner", [])
        self.benches += data.get("bench", [])
        self.cells += data.get("cell", [])

    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def bench(self, name):
        for bench in self.benches:
            if bench["name"] == name:
                return bench
        return None


def instantiates(deck, cells, root=ROOT, seen=None):
    """True if the deck, or a file that it includes, places an instance of one of the cells."""
    seen = set() if seen is None else seen
    deck = Path(deck).resolve()
    if deck in seen or not deck.exists():
        return False
    seen.add(deck)
    for line in deck.read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            if instantiates(deck.parent / words[1].strip("'\""), cells, root, seen):
                return True
        elif words[0][0].lower() == "x" and words[-1] in cells:
            return True
    return False


def row_source(config, figure, netlist):
    """model, extracted or schematic, for a row's figure as signoff recorded it."""
    bench_name = figure.split(".")[0]
    if bench_name == "model":
        return "model"
    if netlist in ("layout", "extracted"):
        return "extracted"
    bench = config.bench(bench_name)
    if bench and "deck" in bench and instantiates(config.root / bench["deck"], config.extracted, config.root):
        return "extracted"
    return "schematic"


# PENDING LIST

def read_pending(path):
    """{key: reason} from signoff/pending."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    pending = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path} line {number} has a key and no reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        name, _, item = key.partition(":spec:")
        if item and fnmatch.fnmatch(config, name) and fnmatch.fnmatch(row, item):
            return reason
    return None


# RECORDED FIGURES

def _rows(path, fields, what):
    """(comment lines, [dict]) from a CSV file with # comment lines first and the given header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{what} {path} is missing ({error.strerror})") from None
    comments = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(body)
    header = next(reader, None)
    if header is None or header[:len(fields)] != fields:
        raise DatasheetError(f"{path} does not start with the columns {','.join(fields)}")
    rows = []
    for number, values in enumerate(reader, start=2):
        if len(values) != len(header):
            raise DatasheetError(f"{path} row {number} has {len(values)} fields, the header {len(header)}")
        rows.append(dict(zip(header, values)))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return comments, rows


def _number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {what} {text!r} is not finite")
    return value


def read_values(path, named=True):
    """(run text, [(row, where, value, unit, netlist)]) from a recorded values.csv, or signoff's own."""
    comments, rows = _rows(path, VALUES_FIELDS, "the recorded values")
    values = [(row["row"], row["where"], _number(row["value"], path, f"the value of {row['row']}"),
               row["unit"], row["netlist"]) for row in rows]
    runs = [line.split(":", 1)[1].strip() for line in comments if line.startswith("Run:")]
    if named and not runs:
        raise DatasheetError(f"{path} names no run (a '# Run:' line)")
    return (runs[0] if runs else None), values


def read_runs(path):
    """[dict] of per-point figures from a recorded NAME_runs.csv; empty if the file was not recorded."""
    if not Path(path).exists():
        return []
    _, rows = _rows(path, RUNS_FIELDS, "the recorded run figures")
    for row in rows:
        row["value"] = _number(row["value"], path, f"the figure {row['figure']}") if row["value"] else None
        row["at"] = dict(pair.split("=", 1) for pair in row["at"].split(";") if pair)
    return rows


# RECORDING

def parse_point(name, corners):
    """(corner, {parameter: value}, sample) from a run folder name such as tt_fin_860000000.0_vin_0.4_sample_3."""
    corner = max((c for c in corners if name == c or name.startswith(c + "_")), key=len, default=None)
    if corner is None:
        raise DatasheetError(f"run folder {name} starts with no corner of the configuration")
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        raise DatasheetError(f"run folder {name} does not split into parameters and values")
    pairs = dict(zip(words[::2], words[1::2]))
    sample = pairs.pop("sample", "")
    return corner, pairs, sample


def run_figures(folder):
    """[(figure, value)] printed by a run's post script, or by its deck when it has none, and its error.

    A deck's failed measures are left out when the run printed figures, since a bench lists those it expects
    to fail, while a post script's error always counts."""
    post = folder / "post.log"
    log = post if post.exists() else folder / "run.log"
    if not log.exists():
        return [], "no log"
    figures, errors = [], []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.append((match.group(1), float(match.group(2))))
        elif line.startswith("Error"):
            errors.append(line.strip())
    if figures and not post.exists():
        errors = []
    return figures, "; ".join(errors)


def shown_path(path):
    """A run's path from build/signoff/ on, the part that every clone shares."""
    text = str(path)
    return text[text.index("build/signoff/"):] if "build/signoff/" in text else text


def record(source, config_path, run_text, results=RESULTS, root=ROOT, part=None):
    """Copy a run's figures. A part (a run of some benches alone) is kept beside the whole run's record, and its
    rows take the place of the whole run's."""
    config = Config(config_path, root)
    name = f"{config.name}.{part}" if part else config.name
    folder = Path(source)
    spec = folder if (folder / "values.csv").exists() else folder / "spec"
    values_path = spec / "values.csv"
    read_values(values_path, named=False)

    results = Path(root) / results
    results.mkdir(parents=True, exist_ok=True)
    header = [
        f"# Copied from signoff's output ({shown_path(values_path)}) by {COMMAND} record; not edited.",
        f"# Run: {run_text}",
        f"# Configuration: {config.path}",
    ]
    body = [line for line in values_path.read_text().splitlines() if line.strip()]
    (results / f"{name}_values.csv").write_text("\n".join(header + body) + "\n")

    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(RUNS_FIELDS)
    corners = config.corner_names()
    named = {spec["figure"] for spec in config.specs}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner, at, sample = parse_point(point.name, corners)
            at_text = ";".join(f"{key}={value}" for key, value in at.items())
            figures, error = run_figures(point)
            for figure, value in figures:
                if f"{bench.name}.{figure}" not in named:
                    continue
                writer.writerow([bench.name, point.name, corner, at_text, sample, figure, repr(value), ""])
            if error or not figures:
                writer.writerow([bench.name, point.name, corner, at_text, sample, "error", "", error or "no figure"])
    runs_header = [
        f"# Figures that the rows name, from each run folder under {shown_path(spec)}, read from its post.log or",
        f"# run.log by {COMMAND} record.",
        f"# Run: {run_text}",
        f"# Configuration: {config.path}",
    ]
    (results / f"{name}_runs.csv").write_text("\n".join(runs_header) + "\n" + buffer.getvalue())
    return results / f"{name}_values.csv"


# ROWS

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    return " and ".join(parts) + unit


def margin(spec, value):
    """Distance inside the limit; negative outside. The worst value has the smallest margin."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst(spec, points):
    """The point (where, value) with the smallest margin, the first of equals."""
    return min(points, key=lambda point: margin(spec, point[1])) if points else None


def pretty_where(where):
    """tt fin=470000000.0 vin=0.4 as tt, 470 MHz, 0.4 Vpp."""
    head, _, tail = where.partition(",")
    words = head.split()
    parts = words[:1]
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key == "fin":
            parts.append(f"{float(value) / 1e6:g} MHz")
        elif key == "vin":
            parts.append(f"{float(value):g} Vpp")
        else:
            parts.append(f"{key} {value}")
    text = ", ".join(parts)
    return f"{text},{tail}" if tail else text


def expected_points(spec, corners):
    """[(corner, {parameter: float})] at which the row runs."""
    at = spec.get("at", {})
    keys = sorted(at)
    lists = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    return [(corner, dict(zip(keys, map(float, combination))))
            for corner in spec.get("corners", corners) for combination in itertools.product(*lists)]


def points_from_runs(spec, runs, corners):
    """[(where, value)] from the recorded run figures, and the count of points that gave none."""
    bench, figure = spec["figure"].split(".", 1)
    found, missing = [], []
    for corner, at in expected_points(spec, corners):
        matching = [run for run in runs if run["bench"] == bench and run["corner"] == corner and not run["sample"]
                    and {key: float(value) for key, value in run["at"].items()} == at]
        values = [run["value"] for run in matching if run["figure"] == figure]
        where = " ".join([corner] + [f"{key}={value}" for key, value in at.items()])
        if values:
            found += [(where, value) for value in values]
        else:
            missing.append(where)
    return found, missing


class Row:
    def __init__(self, config, spec, values, runs, pending, run_label):
        self.config, self.spec = config, spec
        self.name = spec["name"]
        self.stretch = spec.get("stretch", False)
        recorded = [(where, value, netlist) for row, where, value, unit, netlist in values if row == self.name]
        self.points = [(where, value) for where, value, _ in recorded]
        self.missing = []
        self.partial = False
        if not recorded and runs and not spec.get("samples"):
            self.points, self.missing = points_from_runs(spec, runs, config.corner_names())
            self.partial = bool(self.points)
        netlist = recorded[0][2] if recorded else "schematic"
        self.source = row_source(config, spec["figure"], netlist)
        self.run = run_label if self.points else ""
        self.reason = pending_reason(pending, config.name, self.name)
        self.worst = worst(spec, self.points)

    def corner_of(self, where):
        return where.split()[0].rstrip(",")

    def status(self):
        met = self.worst is not None and margin(self.spec, self.worst[1]) >= 0 and not self.missing
        if self.stretch:
            return "stretch, met" if met else "stretch, not met"
        if self.reason is not None:
            return "unmet (pending)"
        if self.worst is None:
            return "no figure"
        if self.missing:
            return f"unmet ({len(self.missing)} points gave no figure)"
        return "met" if met else "missed"

    def worst_text(self):
        if self.worst is None:
            return "none"
        unit = f" {self.spec['unit']}" if self.spec.get("unit") else ""
        return f"{self.worst[1]:.4g}{unit}"

    def per_corner(self):
        """{corner: worst value} over the row's points."""
        table = {}
        for where, value in self.points:
            corner = self.corner_of(where)
            table.setdefault(corner, []).append((where, value))
        return {corner: worst(self.spec, points)[1] for corner, points in table.items()}


def build_rows(configs, results, pending, root=ROOT):
    """[Row] in the order of the configurations, and {run label: run text}.

    A row recorded in a part (NAME.PART_values.csv) takes its figures from there, else from NAME_values.csv."""
    rows, runs = [], {}
    for config in configs:
        main = Path(root) / results / f"{config.name}_values.csv"
        parts = sorted(Path(root, results).glob(f"{config.name}.*_values.csv"))
        sources = []
        for path in [main, *parts]:
            run_text, values = read_values(path)
            label = f"R{len(runs) + 1}"
            runs[label] = (run_text, config.path)
            figures = read_runs(path.with_name(path.name.replace("_values.csv", "_runs.csv")))
            sources.append((label, values, figures))
        for spec in config.specs:
            label, values, figures = next((source for source in sources[1:]
                                           if any(row == spec["name"] for row, *_ in source[1])), sources[0])
            rows.append(Row(config, spec, values, figures, pending, label))
    return rows, runs


# SWEEP AND JITTER

def read_records(path, fields, what):
    """(comments, rows without an error, rows with one) of the sweep or the histogram."""
    comments, rows = _rows(path, fields, what)
    good = [row for row in rows if not row["error"]]
    if not good:
        raise DatasheetError(f"{path} holds no {'point' if fields is SWEEP_FIELDS else 'sample'} without an error")
    for row in good:
        for field in fields[1:-1]:
            row[field] = _number(row[field], path, field)
    return comments, good, [row for row in rows if row["error"]]


def mismatch_summary(histogram):
    """The model histogram's figures in one sentence."""
    phase = [row["phase_error_deg"] for row in histogram]
    sigma = [row["phase_sigma_deg"] for row in histogram]
    rejection = min(min(row["hr3_db"], row["hr5_db"]) for row in histogram)
    return (f"over {len(histogram)} model draws max |phi_k| reads {sum(phase) / len(phase):.2f} degrees on average "
            f"and {max(phase):.2f} at worst, the sigma of phi_k {sum(sigma) / len(sigma):.2f} on average and "
            f"{max(sigma):.2f} at worst, and HR3 and HR5 stay at or above {rejection:.1f} dB.")


def failed_points(rows):
    """One sentence a corner on the sweep points that gave no figure, with their range and first error."""
    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], []).append(row)
    sentences = []
    for corner, points in corners.items():
        frequencies = sorted(float(row["fin_hz"]) / 1e6 for row in points)
        span = f"{frequencies[0]:g} MHz" if len(points) == 1 else f"{frequencies[0]:g} to {frequencies[-1]:g} MHz"
        sentences.append(f"{corner}: {len(points)} point{'s' if len(points) > 1 else ''} from {span} gave no "
                         f"figure ({points[0]['error']}).")
    return sentences


def read_sweep(path):
    return read_records(path, SWEEP_FIELDS, "the model sweep")


def read_histogram(path):
    return read_records(path, HISTOGRAM_FIELDS, "the mismatch histogram")


def read_jitter(path):
    comments, rows = _rows(path, JITTER_FIELDS, "the jitter estimate")
    for row in rows:
        row["jitter_fs"] = _number(row["jitter_fs"], path, "jitter_fs")
        row["fin_hz"] = _number(row["fin_hz"], path, "fin_hz")
    return comments, rows


# PLOTS

def transistor_points(runs, figure, reduce):
    """{corner: [(fin, value)]} from the lo bench's run figures, reduced over the input levels."""
    table = {}
    for run in runs:
        if run["bench"] != "lo" or run["sample"] or run["figure"] != figure or "fin" not in run["at"]:
            continue
        table.setdefault((run["corner"], float(run["at"]["fin"])), []).append(run["value"])
    points = {}
    for (corner, fin), values in sorted(table.items()):
        points.setdefault(corner, []).append((fin, reduce(values)))
    return points


def _figure_file(figure, path, note):
    figure.text(0.01, 0.005, note, fontsize=6, color="0.4", ha="left", va="bottom")
    figure.savefig(path, dpi=80, metadata={"Software": None, "Description": f"Generated by {COMMAND}"})
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_LIMIT_BYTES}")


def broken(line):
    """Sweep points (fin, values...) with a row of NaN wherever points are missing, so a line is not drawn across."""
    if len(line) < 3:
        return line
    step = min(b[0] - a[0] for a, b in zip(line, line[1:]))
    result = [line[0]]
    for before, after in zip(line, line[1:]):
        if after[0] - before[0] > 1.5 * step:
            result.append(((before[0] + after[0]) / 2, *[math.nan] * (len(after) - 1)))
        result.append(after)
    return result


def plot_all(plots, runs, sweep, histogram, run_text):
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    plots = Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    colours = pyplot.get_cmap("tab20").colors
    corners = sorted({run["corner"] for run in runs if run["bench"] == "lo"} |
                     {row["corner"] for row in (sweep or [])})
    colour = {corner: colours[index % len(colours)] for index, corner in enumerate(corners)}
    note_model = "model sweep (lines)" if sweep else "model sweep pending"
    note = (f"Generated by {COMMAND}. Points: transistors, extracted cascade, worst over the input levels run\n"
            f"({run_text}). Lines: {note_model}. Dashed: limits.")
    written = []

    # PHASE AND HARMONICS
    figure, axes = pyplot.subplots(1, 3, figsize=(10, 3.6))
    panels = [("phase_error_deg", max, "max |phi_k| (deg)", [3.0]), ("hr3_db", min, "HR3 (dB)", [28.0]),
              ("hr5_db", min, "HR5 (dB)", [28.0])]
    for axis, (field, reduce, label, limits) in zip(axes, panels):
        for limit in limits:
            axis.axhline(limit, color="0.3", lw=0.8, ls="--")
        for corner in corners:
            if sweep:
                line = broken(sorted((row["fin_hz"], row[field]) for row in sweep if row["corner"] == corner))
                if line:
                    axis.plot([f / 1e6 for f, _ in line], [v for _, v in line], color=colour[corner], lw=1,
                              label=corner)
            points = transistor_points(runs, field, reduce).get(corner, [])
            if points:
                axis.plot([f / 1e6 for f, _ in points], [v for _, v in points], "o", color=colour[corner],
                          ms=4, label=corner)
        axis.set_xlabel("input frequency (MHz)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].set_yscale("log")
    axes[0].yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes[0].yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes[0].yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    entries = dict(zip(*reversed(axes[0].get_legend_handles_labels())))
    figure.legend(list(entries.values()), list(entries), fontsize=7, ncol=6, loc="upper center")
    figure.tight_layout(rect=(0, 0.08, 1, 0.88))
    _figure_file(figure, plots / "phase_harmonics.png", note)
    pyplot.close(figure)
    written.append("phase_harmonics.png")

    # DUTY CYCLE AND POWER
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.6))
    for corner in corners:
        if sweep:
            line = broken(sorted((row["fin_hz"], row["duty_min_pct"], row["duty_max_pct"], row["power_mw"])
                                 for row in sweep if row["corner"] == corner))
            if line:
                frequency = [f / 1e6 for f, *_ in line]
                axes[0].plot(frequency, [row[1] for row in line], color=colour[corner], lw=1)
                axes[0].plot(frequency, [row[2] for row in line], color=colour[corner], lw=1)
                axes[1].plot(frequency, [row[3] for row in line], color=colour[corner], lw=1)
        low = transistor_points(runs, "duty_pct", min).get(corner, [])
        high = transistor_points(runs, "duty_pct", max).get(corner, [])
        power = transistor_points(runs, "power_mw", max).get(corner, [])
        for points in (low, high):
            if points:
                axes[0].plot([f / 1e6 for f, _ in points], [v for _, v in points], "o", color=colour[corner], ms=4)
        if power:
            axes[1].plot([f / 1e6 for f, _ in power], [v for _, v in power], "o", color=colour[corner], ms=4,
                         label=corner)
    axes[0].set_ylabel("duty cycle, least and greatest (%)")
    for limit in (47.0, 53.0):
        axes[0].axhline(limit, color="0.3", lw=0.8, ls="--")
    axes[1].axhline(20.0, color="0.3", lw=0.8, ls="--")
    axes[1].set_ylabel("supply power (mW)")
    for axis in axes:
        axis.set_xlabel("input frequency (MHz)")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=6, ncol=2)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    _figure_file(figure, plots / "duty_power.png", note)
    pyplot.close(figure)
    written.append("duty_power.png")

    # MISMATCH
    samples = [run for run in runs if run["bench"] == "lo" and run["sample"]]
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.6))
    for axis, model_field, field, label in [
            (axes[0], "phase_error_deg", "phase_error_deg", "max |phi_k| of a sample (deg)"),
            (axes[1], "phase_sigma_deg", "phase_rms_deg", "sigma of phi_k of a sample (deg)")]:
        if histogram:
            axis.hist([row[model_field] for row in histogram], bins=20, color="0.75",
                      label=f"model, {len(histogram)} samples")
        marks = [run["value"] for run in samples if run["figure"] == field]
        axis.plot(marks, [0] * len(marks), "|", color="tab:red", ms=18, mew=1.2,
                  label=f"transistors, {len(marks)} samples")
        axis.set_xlabel(label)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("samples")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    note_histogram = "model histogram (bars)" if histogram else "model histogram pending"
    _figure_file(figure, plots / "mismatch.png",
                 f"Generated by {COMMAND}. Red: transistor mismatch samples at tt, 860 MHz, 0.4 Vpp, extracted "
                 f"cascade\n({run_text}). Bars: {note_histogram}.")
    pyplot.close(figure)
    written.append("mismatch.png")
    return written


# DOCUMENT

DESIGN = """\
saiph-octave is an eight-phase LO generator IP for the UHF receiver of a mobile-TV tuner, on IHP SG13G2 at
1.2 V. It takes one single-ended sine of 470 to 860 MHz from a 50-ohm source and gives eight rail-to-rail
outputs 45 degrees apart, for a harmonic-rejection mixer that sums them 1:sqrt2:1. Nothing in it runs above
the LO frequency, and nothing divides it.

A self-biased inverter receiver squares the input and gives a true and a complement output. Eight seed
chains copy these onto the first of seven identical corrector stages, each node taking the polarity nearest
its target phase. Every stage pulls its eight nodes toward equal spacing, so the errors of the seeds, the
receiver and the earlier stages decay along the cascade. Eight tapered drivers carry the last stage to the
mixer switches.

The correctors' inverters are current-limited on two rails (vbn, vbp). A tracking bias, clocked by the
receiver, draws a unit current of 2 alpha C_sc vdd f through two switched 54 fF MIM capacitors (alpha = 0.3),
so a node's transition stays a fixed fraction of the period over the band and the corners. With no input the
bias current is zero and the cascade stops within a few nanoseconds. The technique is that of Un, Mak and
Martins, "An Open-Loop Octave-Phase Local-Oscillator Generator with High-Precision Correlated Phases for
VHF/UHF Mobile-TV Tuners" (Section II).
"""

DIAGRAM = """\
```
lo_in --> octave_rx --outp/outn--+--> 8 x octave_seed --> octave_cascade --> 8 x octave_drv --> lo0 ... lo7
  50 ohm                         |                        (7 x octave_stage)
                                 +--> octave_bias --vbn/vbp--^
```

Each octave_stage holds eight nodes. Node i is driven from the previous stage by octave_invl (six fingers),
from node i+3 of its own stage by the ring inverter octave_invr (five fingers) and from node i+4 by the
complement inverter octave_invc (one finger). All three are current-limited on vbn and vbp, so their 6:5:1
weights are mirror ratios.
"""

PORTS = """\
| Port | Direction | Description |
|---|---|---|
| lo_in | input | Sine, 470 to 860 MHz, 0.2 to 1.0 Vpp open-circuit from 50 ohm, AC-coupled inside |
| lo0 ... lo7 | output | Rail-to-rail square waves, lo_k lagging lo0 by k x 45 degrees |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

There is no control input and no trim.
"""

RANGE = """\
| Parameter | Least | Greatest | Unit |
|---|---|---|---|
| Supply vdd | 1.08 | 1.32 | V |
| Temperature | -20 | 85 | C |
| Input frequency | 470 | 860 | MHz |
| Input swing, open-circuit from 50 ohm | 0.2 | 1.0 | Vpp |

Each output is specified into one sg13_lv_nmos mixer switch gate (w 20 um, l 0.13 um, 10 fingers) through an
estimated 200 um wire of 40 ohm and 30 fF.
"""


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_table(configs):
    rows, seen = [], set()
    for config in configs:
        for corner in config.corners:
            if corner["name"] in seen:
                continue
            seen.add(corner["name"])
            passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap") if key in corner)
            extra = ", ".join(f"{key} {value}" for key, value in corner.get("params", {}).items())
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         ", ".join(part for part in (passives, extra) if part) or "typical"])
    return markdown_table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives"], rows)


def performance(rows, runs):
    table = []
    for row in rows:
        where = pretty_where(row.worst[0]) if row.worst else ""
        if row.partial:
            where += f" ({len(row.missing)} points gave no figure)" if row.missing else ""
        about = ", ".join(part for part in (row.spec.get("about", ""), CONDITIONS.get(row.name)) if part)
        table.append([f"`{row.name}`", about, limit_text(row.spec), row.worst_text(), where,
                      SOURCES[row.source], row.run, row.status()])
    text = markdown_table(["Row", "Figure", "Limit", "Worst", "Where", "Source", "Run", "Status"], table)
    text += "\n\nRuns:\n\n" + "\n".join(f"- {label}: {run_text} (`{path}`)" for label, (run_text, path) in runs.items())
    return text


def per_corner(rows, configs):
    corners = []
    for config in configs:
        corners += [name for name in config.corner_names() if name not in corners]
    chosen = [row for row in rows if len(row.spec.get("corners", corners)) > 1 and not row.spec.get("samples")]
    table = []
    for row in chosen:
        values = row.per_corner()
        runs_at = row.spec.get("corners", row.config.corner_names())
        cells = []
        for corner in corners:
            if corner not in runs_at:
                cells.append("")
            elif corner in values:
                without = sum(1 for where in row.missing if row.corner_of(where) == corner)
                cells.append(f"{values[corner]:.3g}" + (f" ({without} none)" if without else ""))
            else:
                cells.append("none")
        table.append([f"`{row.name}`"] + cells)
    return markdown_table(["Row"] + corners, table)


def pending_notes(rows, pending):
    lines = []
    for row in rows:
        if row.reason is None:
            continue
        figure = (f"Worst figure {row.worst_text()} at {pretty_where(row.worst[0])}" if row.worst
                  else "No figure yet")
        lines.append(f"- `{row.name}` ({limit_text(row.spec)}). {figure}. {row.reason}")
    text = "\n".join(lines) if lines else "Every row of the specification is met or printed as stretch."
    parts = [f"- {key}: {reason}" for key, reason in pending.items() if ":" not in key]
    if parts:
        text += "\n\nParts of the specification not built yet:\n\n" + "\n".join(parts)
    return text


def jitter_section(jitter):
    if jitter is None:
        return "The jitter estimate is pending: doc/results/jitter.csv is not recorded yet.\n"
    comments, rows = jitter
    points = sorted({(row["corner"], row["fin_hz"]) for row in rows}, key=lambda point: (point[0] != "tt", point))
    blocks = ["receiver", "seed", "stage", "driver", "chain"]
    table = []
    for corner, fin in points:
        found = {row["block"]: row for row in rows if row["corner"] == corner and row["fin_hz"] == fin}
        cells = [f"{found[block]['jitter_fs']:.0f}" if block in found else "" for block in blocks]
        degrees = f"{found['chain']['jitter_fs'] * 1e-15 * fin * 360:.2f}" if "chain" in found else ""
        table.append([corner, f"{fin / 1e6:g}"] + cells + [degrees])
    text = """\
The added jitter is an estimate, not a simulation: ngspice's devices are silent in transient, and ngspice has
no periodic noise analysis. We hold each block at its vdd/2 crossing and take its output noise from .noise,
integrated from fin/2 to 100 GHz. That noise is referred to the block's input by the block's small-signal
gain at fin and divided by the slope of the edge at its input. Dividing by the output's own slope instead
would count the trip-point gain of an inverter chain, which a passing edge does not see. Each block's own
devices are the only noise sources:

- The receiver is held at its self-biased trip point with its 50-ohm source (made silent, since that noise
  belongs to the source) and read at fb, the first inverter's output. Its input edge is the source's 0.4 Vpp
  sine at its zero crossing, so its share doubles at 0.2 Vpp. The gain inverters after fb latch outp at a
  rail at rest and are left out. Their noise reaches the input divided by the first inverter's gain (about 9
  at tt).
- A seed is held by a noiseless source and loaded by the first stage's octave_invl. Its input edge is the
  receiver's outp in a transient of the same bench.
- A corrector node is held by noiseless sources, with its ring input at the rail that helps the edge and
  its own loads. The bias rails are held quiet, because the tracking bias is common to all eight phases.
  Its input edge is a middle stage's node in the lo bench (extracted cascade).
- A driver is held by a noiseless source into its mixer load, with the same input edge as a corrector node.

The blocks are taken to add in power, each of the seven stages once. Any averaging of the noise by the
cascade's correction is left out.

"""
    text += markdown_table(["Corner", "fin (MHz)", "Receiver (fs)", "Seed (fs)", "One stage (fs)",
                            "Driver (fs)", "Chain (fs rms)", "Chain (deg rms)"], table)
    commands = [line for line in comments if line.startswith(("signoff", "python3"))]
    if commands:
        text += "\n\nMade by:\n\n" + "\n".join(f"    {command}" for command in commands)
    return text + "\n"


def write_datasheet(configs, rows, runs, jitter, missing, pending, provenance, path, mismatch=""):
    lines = [
        f"<!-- Generated by {COMMAND} from doc/results/, doc/sweep/, the signoff configurations and signoff/pending. "
        "Edit the generator, not this file. -->",
        "",
        "# saiph-octave: eight-phase LO generator",
        "",
        "## Design",
        "",
        DESIGN,
        "## Block diagram",
        "",
        DIAGRAM,
        "![Drawn cascade](octave_cascade.png)",
        "",
        "The cascade is drawn as seven abutted rows of eight node slices, every node track of equal length "
        "between grounded shields.",
        "",
        "## Ports",
        "",
        PORTS,
        "## Operating range",
        "",
        RANGE,
        "The rows are judged at these corners (res and cap are the kit's resistor and capacitance corners, "
        "cap_cpara scales the drawn wiring alone):",
        "",
        corner_table(configs),
        "",
        "## Performance",
        "",
        "Every row of the specification, with its worst figure over the points at which it runs. Source says "
        "where the figure comes from: extracted cascade means the drawn cascade's extraction with the receiver, "
        "seeds, bias and drivers on the schematic with estimated wires; schematic means the schematic blocks "
        "with estimated wires; model means the behavioural model. Stretch rows are printed and gate nothing. "
        "Where some runs of a row gave no value, signoff records none for the row, so its figures are read from "
        "the runs that gave one and the points without one are counted.",
        "",
        performance(rows, runs),
        "",
        "### At each corner",
        "",
        "The worst figure of each row that runs at more than one corner. An empty cell is a corner at which the "
        "row does not run, and none counts the points of a corner that gave no figure.",
        "",
        per_corner(rows, configs),
        "",
        "## Plots",
        "",
    ]
    if "sweep" in missing:
        lines += ["The model sweep and its mismatch histogram are pending (doc/sweep/ is not recorded yet), so the "
                  "plots below show the transistor points alone.", ""]
    else:
        lines += ["The model's lines and bars come from doc/sweep/, whose records say:", ""]
        lines += [f"> {line}  " for line in provenance] + [""]
    lines += [
        "Max |phi_k|, HR3 and HR5 against the input frequency at each corner. A transistor point is the worst "
        "over the input levels run at that corner and frequency.",
        "",
        "![Phase error and harmonic rejection](plots/phase_harmonics.png)",
        "",
        f"Mismatch at tt, 860 MHz, 0.4 Vpp{': ' + mismatch if mismatch else ''}",
        "",
        "![Mismatch](plots/mismatch.png)",
        "",
        "Duty cycle and supply power against the input frequency:",
        "",
        "![Duty cycle and power](plots/duty_power.png)",
        "",
        "## Added jitter",
        "",
        jitter_section(jitter),
        "## Open rows",
        "",
        pending_notes(rows, pending),
        "",
    ]
    Path(path).write_text("\n".join(lines))


def generate(root=ROOT, allow_missing=(), configs=CONFIGS):
    root = Path(root)
    configs = [Config(path, root) for path in configs]
    pending = read_pending(root / PENDING)
    rows, runs = build_rows(configs, RESULTS, pending, root)
    missing = set(allow_missing)

    sweep = histogram = jitter = None
    provenance = []
    if "sweep" in missing:
        for path in (SWEEP, HISTOGRAM):
            if (root / path).exists():
                raise DatasheetError(f"{path} exists, so --allow-missing sweep must be dropped")
    else:
        comments, sweep, failed = read_sweep(root / SWEEP)
        provenance += comments + failed_points(failed)
        comments, histogram, failed = read_histogram(root / HISTOGRAM)
        provenance += [line for line in comments if line not in provenance]
        provenance += [f"{len(failed)} mismatch samples gave no figure and are not drawn."] if failed else []
    if "jitter" not in missing:
        jitter = read_jitter(root / JITTER)

    lo_runs = read_runs(root / RESULTS / f"{configs[0].name}_runs.csv")
    if not lo_runs:
        raise DatasheetError(f"{RESULTS}/{configs[0].name}_runs.csv is missing, so the plots have no transistor points")
    plot_all(root / PLOTS, lo_runs, sweep, histogram, runs["R1"][0])
    write_datasheet(configs, rows, runs, jitter, missing, pending, provenance, root / DATASHEET,
                    mismatch_summary(histogram) if histogram else "")
    return root / DATASHEET


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--allow-missing", action="append", default=[], choices=["sweep", "jitter"],
                        help="generate with this part marked pending")
    commands = parser.add_subparsers(dest="command")
    recorder = commands.add_parser("record", help="copy a sign-off run's figures into doc/results/")
    recorder.add_argument("--from", dest="source", required=True, help="signoff's output folder, or its spec/")
    recorder.add_argument("--config", required=True, help="the configuration that the run judged")
    recorder.add_argument("--run", required=True, help="the run's name, as the datasheet cites it")
    recorder.add_argument("--part", help="a run of some benches alone, recorded beside the whole run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "record":
            print(record(arguments.source, arguments.config, arguments.run, part=arguments.part))
        else:
            print(generate(allow_missing=arguments.allow_missing))
    except DatasheetError as error:
        print(f"Error: octave.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
