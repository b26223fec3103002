"""Phase, harmonic, duty and power figures of the eight LO outputs, from one transient run."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

OUTPUTS = [f"lo{k}" for k in range(8)]
NODES = [f"xdut.xcascade.s4_{k}" for k in range(8)]  # the middle corrector stage, where a bench saves it
SUPPLY = "i(vdd)"
MEASURED_PERIODS = 4
C4_EIGHT = 0.9650  # c4(8), the bias of a sample standard deviation of eight values
EDGE_WINDOW_DEG = 22.5
FLOOR = 1e-15  # keeps an exact zero harmonic finite in dB


class MeasureError(Exception):
    pass


# READING

def read_columns(path, required=(*OUTPUTS, SUPPLY)):
    """{name: array} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = [_column_name(word) for word in rows[0]]
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, the header {len(header)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a non-number: {' '.join(row)}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        table.append(values)
    data = np.array(table)
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in ["time", *required] if name not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path} has time points out of order")
    return columns


def _column_name(word):
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        return word[2:-1]
    if word == "vdd#branch":
        return SUPPLY
    return word


# EDGES

def crossings(time, voltage, level, rising):
    """Times where voltage passes level, linearly interpolated between time points."""
    above = voltage > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def high_intervals(time, voltage, level, start, stop):
    """[(begin, end)] within [start, stop] where voltage is above level."""
    rises = crossings(time, voltage, level, True)
    falls = crossings(time, voltage, level, False)
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    before = [rising for moment, rising in edges if moment <= start]
    state = bool(before[-1]) if before else np.interp(start, time, voltage) > level
    intervals, begin = [], start if state else None
    for moment, rising in edges:
        if not start < moment < stop:
            continue
        if rising and begin is None:
            begin = moment
        elif not rising and begin is not None:
            intervals.append((begin, moment))
            begin = None
    if begin is not None:
        intervals.append((begin, stop))
    return intervals


# FIGURES

def mean_phase(rises, frequency, place):
    """Mean of rising edges, in periods, as an offset from place (also in periods) on the unit circle."""
    return np.angle(np.mean(np.exp(2j * np.pi * (np.asarray(rises) * frequency - place)))) / (2 * np.pi)


def unwrap_phases(x):
    """x (in periods) moved by whole periods to the branch nearest their circular mean."""
    centre = np.angle(np.sum(np.exp(2j * np.pi * x))) / (2 * np.pi)
    return x - np.round(x - centre)


def fourier(intervals, frequency, harmonic, start, stop):
    """Complex Fourier coefficient of a 0/1 switching function, summed exactly over its high intervals."""
    omega = 2 * np.pi * harmonic * frequency
    total = sum(np.exp(-1j * omega * begin) - np.exp(-1j * omega * end) for begin, end in intervals)
    return total / (1j * omega * (stop - start))


def rejection_db(fundamental, harmonic):
    return 20 * math.log10(max(abs(fundamental), FLOOR) / max(abs(harmonic), FLOOR))


def measure(columns, frequency, vdd):
    time = columns["time"]
    period = 1 / frequency
    stop = time[-1]
    start = stop - MEASURED_PERIODS * period
    if start < time[0]:
        raise MeasureError(f"the run holds {(stop - time[0]) / period:.2f} periods, fewer than {MEASURED_PERIODS}")
    level = vdd / 2

    # edges and phases
    edges, spans = [], []
    for k, name in enumerate(OUTPUTS):
        voltage = columns[name]
        rises = [t for t in crossings(time, voltage, level, True) if start <= t < stop]
        if not rises:
            raise MeasureError(f"{name} has no rising edge in the last {MEASURED_PERIODS} periods")
        edges.append(np.array(rises))
        inside = voltage[(time >= start) & (time <= stop)]
        spans.append(inside.min() < 0.1 * vdd and inside.max() > 0.9 * vdd)
    per_output = np.array([mean_phase(rises, frequency, k / 8) for k, rises in enumerate(edges)])
    x = unwrap_phases(per_output)
    reference = x.mean()
    phi = (x - reference) * 360

    # edges within 22.5 degrees of their place
    outputs_ok = 0
    for k, rises in enumerate(edges):
        offsets = (rises * frequency - k / 8 - reference) % 1
        offsets = np.minimum(offsets, 1 - offsets) * 360
        outputs_ok += bool(spans[k] and np.all(offsets <= EDGE_WINDOW_DEG))

    # 1:sqrt2:1 sums
    switching = [high_intervals(time, columns[name], level, start, stop) for name in OUTPUTS]
    coefficients = np.array([[fourier(intervals, frequency, n, start, stop) for n in (1, 3, 5)] for intervals in switching])
    differences = coefficients - np.roll(coefficients, -4, axis=0)
    weighted = np.roll(differences, 1, axis=0) + math.sqrt(2) * differences + np.roll(differences, -1, axis=0)
    hr3 = min(rejection_db(row[0], row[1]) for row in weighted)
    hr5 = min(rejection_db(row[0], row[2]) for row in weighted)

    # duty and supply
    duty = [100 * sum(end - begin for begin, end in intervals) / (stop - start) for intervals in switching]
    window = (time >= start) & (time <= stop)
    grid = np.concatenate([[start], time[window], [stop]])
    current = np.interp(grid, time, columns[SUPPLY])
    supply_a = -np.trapezoid(current, grid) / (stop - start)

    figures = {
        "phi_deg": list(phi),
        "phase_error_deg": float(np.max(np.abs(phi))),
        "phase_rms_deg": float(math.sqrt(np.sum(phi ** 2) / 8) / C4_EIGHT),
        "hr3_db": hr3,
        "hr5_db": hr5,
        "duty_pct": duty,
        "supply_ma": supply_a * 1e3,
        "power_mw": supply_a * vdd * 1e3,
        "outputs_ok": outputs_ok,
    }

    # swing of the middle corrector stage
    saved = [name for name in NODES if name in columns]
    if saved and len(saved) < len(NODES):
        raise MeasureError(f"the run saves {len(saved)} of the eight middle-stage nodes")
    if saved:
        swings = [np.ptp(columns[name][window]) / vdd for name in NODES]
        figures["node_swing_pct"] = 100 * min(swings)
    return figures


def report(figures):
    lines = [f"phi{k}_deg = {value:.4f}" for k, value in enumerate(figures["phi_deg"])]
    for name in ("phase_error_deg", "phase_rms_deg", "hr3_db", "hr5_db"):
        lines.append(f"{name} = {figures[name]:.4f}")
    lines += [f"duty_pct = {value:.4f}" for value in figures["duty_pct"]]
    lines += [f"supply_ma = {figures['supply_ma']:.5f}", f"power_mw = {figures['power_mw']:.5f}", f"outputs_ok = {figures['outputs_ok']}"]
    if "node_swing_pct" in figures:
        lines.append(f"node_swing_pct = {figures['node_swing_pct']:.4f}")
    return "\n".join(lines)


# COMMAND

def positive_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {text!r}") from None
    if not value > 0:
        raise MeasureError(f"{what} must be positive: {text!r}")
    return value


def post_parser(prog, description, data_name):
    """Arguments of a bench's post script: the wrdata file, fin and vdd."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("data", nargs="?", help=f"wrdata file (default: $SIGNOFF_DIR/{data_name})")
    parser.add_argument("--fin", help="input frequency in Hz (default: $SIGNOFF_FIN)")
    parser.add_argument("--vdd", help="supply in volts (default: $SIGNOFF_VDD)")
    return parser


def post_inputs(args, data_name):
    """The wrdata file, fin and vdd, from the arguments or from the bench's environment."""
    if args.data is None and "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("give a data file, or run as a bench's post script with SIGNOFF_DIR set")
    data = args.data or Path(os.environ["SIGNOFF_DIR"], data_name)
    frequency = positive_number(args.fin or os.environ.get("SIGNOFF_FIN"), "fin")
    vdd = positive_number(args.vdd or os.environ.get("SIGNOFF_VDD"), "vdd")
    return data, frequency, vdd


def main(argv=None):
    args = post_parser("python3 -m octave.measure", __doc__, "lo.txt").parse_args(argv)
    try:
        data, frequency, vdd = post_inputs(args, "lo.txt")
        print(report(measure(read_columns(data), frequency, vdd)))
    except MeasureError as error:
        print(f"Error: octave.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
