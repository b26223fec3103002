"""Square-wave outputs with known edges, written as ngspice wrdata text."""

import math
import tomllib
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"


def load(name):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    case.setdefault("vdd", 1.2)
    case.setdefault("periods", 6)
    case.setdefault("start_deg", 10.0)
    case.setdefault("rise_ps", 20.0)
    case.setdefault("error_deg", [0.0] * 8)
    case.setdefault("duty_pct", [50.0] * 8)
    case.setdefault("low", [0.0] * 8)
    case.setdefault("high", [case["vdd"]] * 8)
    case.setdefault("order", list(range(8)))
    case.setdefault("supply_ma", 1.0)
    case.setdefault("ripple_ma", 0.0)
    case.setdefault("stuck", [])
    return case


def rising_edges(case, k):
    """Rising vdd/2 crossings of output k: its place k/8, its error, and the case's offset."""
    period = 1 / case["fin"]
    place = case["order"][k] / 8 + (case["start_deg"] + case["error_deg"][k]) / 360
    first = place % 1 - 1
    return [(first + n) * period for n in range(case["periods"] + 2)]


def waveform(case, k):
    """Corner points of output k's trapezoids."""
    period, rise = 1 / case["fin"], case["rise_ps"] * 1e-12
    low, high = case["low"][k], case["high"][k]
    times, values = [], []
    for edge in rising_edges(case, k):
        fall = edge + case["duty_pct"][k] / 100 * period
        times += [edge - rise / 2, edge + rise / 2, fall - rise / 2, fall + rise / 2]
        values += [low, high, high, low]
    return np.array(times), np.array(values)


def render(case):
    """The case as the text of a wrdata file: time, lo0..lo7 and i(vdd)."""
    stop = case["periods"] / case["fin"]
    shapes = [waveform(case, k) for k in range(8)]
    grid = np.concatenate([times for times, _ in shapes] + [np.linspace(0, stop, 40 * case["periods"] + 1)])
    grid = np.unique(grid[(grid >= 0) & (grid <= stop)])
    columns = [grid]
    for k, (times, values) in enumerate(shapes):
        if k in case["stuck"]:
            columns.append(np.full_like(grid, case["low"][k]))
        else:
            columns.append(np.interp(grid, times, values))
    current = case["supply_ma"] + case["ripple_ma"] * np.sin(2 * math.pi * case["fin"] * grid)
    columns.append(-1e-3 * current)
    header = " time " + " ".join(f"v(lo{k})" for k in range(8)) + " i(vdd)"
    rows = [" ".join(f"{value: .16e}" for value in row) for row in np.array(columns).T]
    return "\n".join([header, *rows]) + "\n"


def sums_reference(case, harmonic):
    """Fourier terms of the eight 1:sqrt2:1 sums, in closed form from the case's own edges."""
    period = 1 / case["fin"]
    omega = 2 * math.pi * harmonic * case["fin"]
    terms = []
    for k in range(8):
        edge = rising_edges(case, k)[0]
        width = case["duty_pct"][k] / 100 * period
        terms.append(np.exp(-1j * omega * edge) * (1 - np.exp(-1j * omega * width)) / (1j * omega * period))
    d = [terms[k] - terms[(k + 4) % 8] for k in range(8)]
    return [d[(k - 1) % 8] + math.sqrt(2) * d[k] + d[(k + 1) % 8] for k in range(8)]


def rejection_reference(case, harmonic):
    fundamental, other = sums_reference(case, 1), sums_reference(case, harmonic)
    return min(20 * math.log10(abs(a) / abs(b)) for a, b in zip(fundamental, other))
