"""Added jitter of the LO chain, estimated from .noise at each block's crossing and the slope of its edge."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from octave.measure import MeasureError, crossings, read_columns

STAGES = 7
HELD_TOLERANCE = 0.05  # V from vdd/2 at the operating point of .noise
MEASURED_PERIODS = 4
TOP_HZ = 1e11

# Each block: its spectrum file in the jitter run, the edge at its input and how often it sits in the chain.
# The corrector nodes that feed a stage and the driver are read from the lo bench, where they carry their
# real load; the last stage's nodes are taken as the middle stage's.
BLOCKS = [
    ("receiver", "noise_receiver.txt", "source", None, 1),
    ("seed", "noise_seed.txt", "edges", "outp", 1),
    ("stage", "noise_node.txt", "lo", "xdut.xcascade.s4_{k}", STAGES),
    ("driver", "noise_driver.txt", "lo", "xdut.xcascade.s4_{k}", 1),
]
FIELDS = ["corner", "fin_hz", "block", "count", "noise_mv", "gain", "input_slope_v_per_ns", "jitter_fs"]


class JitterError(Exception):
    pass


# READING

def read_spectrum(path):
    """(frequency, output density, input-referred density), in V/sqrt(Hz), from an ngspice wrdata file."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or lines[0] != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        raise JitterError(f"{path} is not a noise spectrum (frequency, onoise_spectrum, inoise_spectrum)")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise JitterError(f"{path} holds a non-number") from None
    if data.shape[1] != 3 or not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0) \
            or np.any(np.diff(data[:, 0]) <= 0):
        raise JitterError(f"{path} holds a short row or a zero, negative, unordered or non-finite point")
    return data[:, 0], data[:, 1], data[:, 2]


def gain_at(frequency, output, referred, point):
    """Small-signal gain from the block's input to its output at one frequency, from the two densities."""
    if not frequency[0] <= point <= frequency[-1]:
        raise JitterError(f"the spectrum does not reach {point:.3g} Hz")
    return float(np.interp(np.log(point), np.log(frequency), output / referred))


def band_noise(frequency, density, low, high):
    """RMS voltage of the spectrum between low and high, by the trapezoid rule on the analysis points."""
    if frequency[0] > low or frequency[-1] < high:
        raise JitterError(f"the spectrum runs from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                          f"not over the band {low:.3g} to {high:.3g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    power = density[inside] ** 2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency[inside]))))


def edge_slope(columns, names, frequency, vdd):
    """Slope in V/s at the vdd/2 crossings of the last periods, the slower of the rising and falling means."""
    time = columns["time"]
    start = time[-1] - MEASURED_PERIODS / frequency
    means = []
    for rising in (True, False):
        slopes = []
        for name in names:
            voltage = columns[name]
            for moment in crossings(time, voltage, vdd / 2, rising):
                if moment < start:
                    continue
                index = np.searchsorted(time, moment)
                slopes.append(abs(voltage[index] - voltage[index - 1]) / (time[index] - time[index - 1]))
        if not slopes:
            raise JitterError(f"{', '.join(names)} has no {'rising' if rising else 'falling'} edge "
                              f"in the last {MEASURED_PERIODS} periods")
        means.append(float(np.mean(slopes)))
    return min(means)


def held_levels(path):
    """{block: output level in V at the operating point of .noise} from the jitter run's log."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error.strerror}") from None
    levels = {}
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0].startswith("held_") and words[1] == "=":
            block = words[0][len("held_"):].removesuffix("_v").replace("node", "stage")
            try:
                levels[block] = float(words[2])
            except ValueError:
                raise JitterError(f"{path}: {line.strip()} is not a level") from None
    return levels


# ESTIMATE

def estimate(noise_dir, lo_dir, frequency, vdd, swing):
    """[(block, count, noise V, gain, input slope V/s, jitter s)] at one corner and frequency, and the total.

    A block's jitter is its output noise over the band, referred to its input by its gain at fin, over the
    slope of the edge at its input. Dividing by the output's own slope instead would count the trip-point
    gain of an inverter chain, which the edge passing through never sees, many times over."""
    try:
        waveforms = {
            "edges": read_columns(Path(noise_dir) / "edges.txt", ("outp",)),
            "lo": read_columns(Path(lo_dir) / "lo.txt", tuple(f"lo{k}" for k in range(8))),
        }
    except MeasureError as error:
        raise JitterError(str(error)) from None
    held = held_levels(Path(noise_dir) / "run.log")
    rows = []
    for block, spectrum, source, pattern, count in BLOCKS:
        if abs(held.get(block, math.inf) - vdd / 2) > HELD_TOLERANCE:
            raise JitterError(f"the {block} was not held at its crossing: {held.get(block, 'no level')} V "
                              f"against {vdd / 2:g} V")
        frequencies, output, referred = read_spectrum(Path(noise_dir) / spectrum)
        noise = band_noise(frequencies, output, frequency / 2, TOP_HZ)
        gain = gain_at(frequencies, output, referred, frequency)
        if source == "source":
            slope = math.pi * frequency * swing  # the open-circuit sine at its zero crossing
        else:
            names = sorted({pattern.format(k=k) for k in range(8)})
            missing = [name for name in names if name not in waveforms[source]]
            if missing:
                raise JitterError(f"the {source} waveforms have no column {', '.join(missing)}")
            slope = edge_slope(waveforms[source], names, frequency, vdd)
        rows.append((block, count, noise, gain, slope, noise / (gain * slope)))
    total = math.sqrt(sum(count * jitter ** 2 for _, count, _, _, _, jitter in rows))
    return rows, total


# TABLE

def write_table(path, results, commands):
    lines = [
        "# Generated by python3 -m octave.jitter. An estimate, not a simulation of jitter: ngspice's devices are",
        "# silent in transient and it has no periodic noise analysis. Each block's output noise from .noise at its",
        "# vdd/2 crossing, integrated from fin/2 to 100 GHz, referred to its input by its gain at fin and divided",
        "# by the slope of its input edge; blocks add in power, each of the seven stages once, and the cascade's",
        "# correction is taken not to filter the noise. Schematic receiver, seed, corrector node and driver;",
        "# receiver at its source's 0.4 Vpp sine, seed input from the same run, corrector nodes from the lo bench",
        "# (extracted cascade).",
    ]
    lines += [f"# {command}" for command in commands]
    lines.append(",".join(FIELDS))
    for corner, frequency, rows, total in results:
        for block, count, noise, gain, slope, jitter in rows:
            lines.append(f"{corner},{frequency:.0f},{block},{count},{noise * 1e3:.4g},{gain:.4g},{slope / 1e9:.4g},"
                         f"{jitter * 1e15:.4g}")
        lines.append(f"{corner},{frequency:.0f},chain,1,,,,{total * 1e15:.4g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m octave.jitter")
    parser.add_argument("--run", nargs=6, action="append", required=True,
                        metavar=("CORNER", "FIN", "VDD", "VIN", "NOISE_DIR", "LO_DIR"),
                        help="a corner's jitter bench run folder and lo bench run folder")
    parser.add_argument("--command", action="append", default=[], help="a command line to record with the table")
    parser.add_argument("--out", default="doc/results/jitter.csv")
    arguments = parser.parse_args(argv)

    results = []
    try:
        for corner, frequency, vdd, swing, noise_dir, lo_dir in arguments.run:
            rows, total = estimate(noise_dir, lo_dir, float(frequency), float(vdd), float(swing))
            results.append((corner, float(frequency), rows, total))
            for block, count, noise, gain, slope, jitter in rows:
                print(f"{corner} {float(frequency) / 1e6:.0f} MHz {block}: {noise * 1e3:.3f} mV, gain {gain:.3g}, "
                      f"input {slope / 1e9:.2f} V/ns, {jitter * 1e15:.1f} fs x {count}")
            print(f"{corner} {float(frequency) / 1e6:.0f} MHz chain: {total * 1e15:.1f} fs rms")
    except (JitterError, ValueError) as error:
        print(f"Error: octave.jitter: {error}", file=sys.stderr)
        return 1
    write_table(arguments.out, results, arguments.command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
