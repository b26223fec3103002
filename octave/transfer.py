"""Decay of a phase-error pattern across the middle of three corrector stages, from one transient run."""

import os
import sys

import numpy as np

from octave.measure import (MEASURED_PERIODS, MeasureError, crossings, mean_phase, post_inputs, post_parser,
                            read_columns, unwrap_phases)

STAGES = (1, 2, 3)
STOPPED_PATTERNS = (4, 5)
STOPPED_WINDOW = 30e-9  # the deck saves this much after the last input edge plus three stage delays
SMALLEST_INPUT_DEG = 0.05  # below this the ratio of errors says nothing


def node_names(stage):
    return [f"s{stage}_{k}" for k in range(8)]


def stage_phases(columns, stage, frequency, level, start, stop):
    """phi_k of one stage's eight nodes in degrees, about their circular mean."""
    time = columns["time"]
    x = []
    for k, name in enumerate(node_names(stage)):
        rises = [t for t in crossings(time, columns[name], level, True) if start <= t < stop]
        if not rises:
            raise MeasureError(f"{name} has no rising edge in the last {MEASURED_PERIODS} periods")
        x.append(mean_phase(rises, frequency, k / 8))
    x = unwrap_phases(np.array(x))
    return (x - x.mean()) * 360


def smallest_swing(columns, stage, vdd, start, stop):
    window = (columns["time"] >= start) & (columns["time"] <= stop)
    return min((columns[name][window].max() - columns[name][window].min()) / vdd for name in node_names(stage))


def stopped_edges(columns, level, start):
    time = columns["time"]
    edges = [t for stage in STAGES for name in node_names(stage) for rising in (True, False)
             for t in crossings(time, columns[name], level, rising) if t >= start]
    return len(edges), max(edges, default=start) - start


def transfer(columns, frequency, vdd, stopped=False):
    time = columns["time"]
    stop = time[-1]
    level = vdd / 2
    if stopped:
        if stop - time[0] < STOPPED_WINDOW:
            raise MeasureError(f"the run holds {1e9 * (stop - time[0]):.2f} ns after the stop, less than "
                               f"{1e9 * STOPPED_WINDOW:.0f}")
        count, last = stopped_edges(columns, level, time[0])
        return {"stopped_edges": count, "run_on_ns": 1e9 * last}

    start = stop - MEASURED_PERIODS / frequency
    if start < time[0]:
        raise MeasureError(f"the run holds {(stop - time[0]) * frequency:.2f} periods, fewer than {MEASURED_PERIODS}")

    into = stage_phases(columns, 1, frequency, level, start, stop)
    out = stage_phases(columns, 2, frequency, level, start, stop)
    error_in, error_out = float(np.max(np.abs(into))), float(np.max(np.abs(out)))
    if error_in < SMALLEST_INPUT_DEG:
        raise MeasureError(f"the error into the middle stage is {error_in:.3f} degrees, too small for a decay")
    return {
        "error_in_deg": error_in,
        "error_out_deg": error_out,
        "decay": error_out / error_in,
        "swing_pct": 100 * smallest_swing(columns, 3, vdd, start, stop),
    }


def report(figures):
    return "\n".join(f"{name} = {value:.5g}" for name, value in figures.items())


# COMMAND

def main(argv=None):
    parser = post_parser("python3 -m octave.transfer", __doc__, "transfer.txt")
    parser.add_argument("--pattern", help="input pattern, 4 or 5 for a stopped input (default: $SIGNOFF_PATTERN)")
    args = parser.parse_args(argv)
    try:
        data, frequency, vdd = post_inputs(args, "transfer.txt")
        pattern = _pattern(args.pattern or os.environ.get("SIGNOFF_PATTERN", "0"))
        names = [name for stage in STAGES for name in node_names(stage)]
        columns = read_columns(data, required=names)
        print(report(transfer(columns, frequency, vdd, stopped=pattern in STOPPED_PATTERNS)))
    except MeasureError as error:
        print(f"Error: octave.transfer: {error}", file=sys.stderr)
        return 1
    return 0


def _pattern(text):
    try:
        return int(float(text))
    except ValueError:
        raise MeasureError(f"pattern is not a number: {text!r}") from None


if __name__ == "__main__":
    sys.exit(main())
