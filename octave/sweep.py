"""Band sweep of the model IP at every corner, and its mismatch histogram at the typical corner."""

import argparse
import concurrent.futures
import csv
import functools
import hashlib
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from octave import model
from octave.measure import MeasureError

ROOT = model.ROOT
CONFIGURATIONS = [ROOT / "signoff" / "octave.limits.toml", ROOT / "signoff" / "octave.toml"]
EXTRACTED = ROOT / "build" / "pex" / "octave_cascade.spice"
COMMAND = "python3 -m octave.sweep"

LOW, HIGH = 470e6, 860e6
FINE_STEP = 5e6
VIN = 0.4
FIT_FINS = (470e6, 665e6, 860e6)
FIT_FIN = 860e6  # the histogram's point
SAMPLES = 200
FIT_SAMPLES = 20
HELD_SPREAD = 0.25
SEED = 20260
WORKERS = 5

SWEEP_COLUMNS = ["corner", "fin_hz", "phase_error_deg", "hr3_db", "hr5_db", "duty_min_pct", "duty_max_pct", "power_mw",
                 "outputs_ok", "error"]
HISTOGRAM_COLUMNS = ["sample", "phase_error_deg", "phase_sigma_deg", "hr3_db", "hr5_db", "error"]


class SweepError(Exception):
    pass


# CORNERS AND POINTS

def corners(paths=CONFIGURATIONS):
    """tt, then every corner of the configuration files, each once and in file order."""
    names = ["tt"]
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SweepError(f"cannot read the corners of {path}: {error}") from None
        for corner in data.get("corner", []):
            if "name" not in corner:
                raise SweepError(f"{path} has a corner without a name")
            if corner["name"] not in names:
                names.append(corner["name"])
    return names


def frequencies(step):
    count = math.floor((HIGH - LOW) / step + 1e-6)
    points = [LOW + k * step for k in range(count + 1)]
    if points[-1] < HIGH - 1:
        points.append(HIGH)
    return points


# PROVENANCE

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def netlist_digest(path=EXTRACTED):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


# CSV

def write_csv(path, columns, rows, comments):
    """A CSV file led by # comment lines. A row that failed keeps its error and leaves its figures empty."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="raise")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: _cell(row.get(name, "")) for name in columns})


def _cell(value):
    if isinstance(value, (float, np.floating)):
        return f"{float(value):.6g}" if math.isfinite(value) else ""
    return str(value).replace("\n", " ")


def sweep_row(corner, fin, figures=None, error=""):
    row = {"corner": corner, "fin_hz": f"{fin:.0f}", "error": error}
    if figures is not None:
        row.update(phase_error_deg=figures["phase_error_deg"], hr3_db=figures["hr3_db"], hr5_db=figures["hr5_db"],
                   duty_min_pct=min(figures["duty_pct"]), duty_max_pct=max(figures["duty_pct"]),
                   power_mw=figures["power_mw"], outputs_ok=figures["outputs_ok"])
    return row


def histogram_row(sample, figures=None, error=""):
    row = {"sample": sample, "error": error}
    if figures is not None:
        row.update(phase_error_deg=figures["phase_error_deg"], phase_sigma_deg=figures["phase_rms_deg"],
                   hr3_db=figures["hr3_db"], hr5_db=figures["hr5_db"])
    return row


# FITS

def run_fit(configuration, corner, folder, fin=FIT_FIN, samples=0, jobs=1, nominal=None):
    """signoff sim of the fit bench at one corner and frequency, [params.json] of its runs.

    Each fit runs its ngspice decks one at a time, so the number of parallel fits bounds the cores in use.
    """
    out = Path(folder, f"fit_{corner}_{fin / 1e6:.0f}" + (f"_{samples}_samples" if samples else ""))
    command = ["signoff", "sim", str(configuration), "fit", "--corner", corner, "--samples", str(samples), "--at",
               f"fin={fin:.0f}", "--at", f"vin={VIN}", "-j", str(jobs), "--out", str(out)]
    environment = dict(os.environ, OCTAVE_FIT_RUNS="1")
    if nominal:
        environment["OCTAVE_FIT_NOMINAL"] = str(nominal)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    Path(f"{out}.log").write_text(result.stdout + result.stderr)
    found = sorted(Path(out, "spec", "fit").glob("*/params.json"))
    if result.returncode != 0 or len(found) != max(samples, 1):
        lines = (result.stdout + result.stderr).strip().split("\n")
        reason = next((line for line in lines if "exited" in line or "error" in line.lower()), lines[-1])
        raise SweepError(f"the fit at {corner}, {fin / 1e6:.0f} MHz failed ({len(found)} parameter files): "
                         f"{reason.strip()}")
    for path in found:
        for name in ("header.spice", "cells.spice"):
            if not Path(path.parent, name).is_file():
                raise SweepError(f"the fit at {corner} left no {name} in {path.parent}")
    return out, found


def frequency_fit(task):
    configuration, corner, fin, folder = task
    _, (path,) = run_fit(configuration, corner, folder, fin)
    return {"corner": corner, "fin": fin, "params": json.loads(path.read_text()),
            "header": str(path.parent / "header.spice"), "netlist": str(path.parent / "cells.spice")}


def interpolate(fits, fin):
    """Parameters at fin, linear in fin between the two nearest fits of a corner (held beyond the end ones)."""
    fits = sorted(fits, key=lambda entry: entry["fin"])
    if not fits:
        raise SweepError("no fit to interpolate")
    if len(fits) == 1 or fin <= fits[0]["fin"]:
        return fits[0]["params"]
    if fin >= fits[-1]["fin"]:
        return fits[-1]["params"]
    upper = next(k for k, entry in enumerate(fits) if entry["fin"] >= fin)
    low, high = fits[upper - 1], fits[upper]
    weight = (fin - low["fin"]) / (high["fin"] - low["fin"])

    def blend(a, b, where):
        if isinstance(a, dict):
            if set(a) != set(b):
                raise SweepError(f"the fits at {low['fin'] / 1e6:.0f} and {high['fin'] / 1e6:.0f} MHz differ in {where}")
            return {key: blend(a[key], b[key], f"{where} {key}") for key in a}
        if isinstance(a, bool) or not isinstance(a, (int, float)):
            return a
        return (1 - weight) * a + weight * b

    params = {key: blend(low["params"][key], high["params"][key], key) for key in ("cells", "bias", "passives")}
    return dict(low["params"], **params, fin=fin)


def corner_fits(configuration, names, folder, jobs):
    """{corner: [fit at each of FIT_FINS]} and {corner: error} of the corners whose fits failed."""
    tasks = [(configuration, name, fin, folder) for name in names for fin in FIT_FINS]
    fits, failed = {name: [] for name in names}, {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for task, job in [(task, pool.submit(frequency_fit, task)) for task in tasks]:
            try:
                fits[task[1]].append(job.result())
                print(f"fit {task[1]} {task[2] / 1e6:.0f} MHz: done", flush=True)
            except SweepError as error:
                failed[task[1]] = str(error)
                print(f"fit {task[1]} {task[2] / 1e6:.0f} MHz: {error}", file=sys.stderr, flush=True)
    return {name: entries for name, entries in fits.items() if name not in failed}, failed


def mismatch_sigma(configuration, folder, samples, jobs, nominal):
    """One-sigma spread of every cell parameter, from fits of the kit's mismatch samples at tt.

    Each sample holds the bench's rails at the nominal fit's voltages, since the IP's rails are common to
    every cell.
    """
    fit = load_fit()
    out, runs = run_fit(configuration, "tt", folder, FIT_FIN, samples, jobs, nominal)
    try:
        sigma = fit.sigma_of(runs)
    except fit.FitError as error:
        raise SweepError(f"the mismatch spread failed: {error}") from None
    Path(folder, "params_sigma.json").write_text(json.dumps(sigma, indent=1) + "\n")
    return sigma, sample_deviations(runs)


# MODEL RUNS

def load_fit():
    try:
        from octave import fit
    except ImportError as error:
        raise SweepError(f"octave.fit cannot be loaded: {error}") from None
    return fit


def compile_cells(folder):
    fit = load_fit()
    try:
        return [str(path) for path in fit.compile_models(Path(folder, "osdi")).values()]
    except fit.FitError as error:
        raise SweepError(f"the cells do not compile: {error}") from None


@functools.cache
def extracted_capacitors():
    """The extracted wiring, read once in each process."""
    return model.cascade_capacitors(EXTRACTED.read_text())


def model_point(task):
    """(key, figures or None, error) of one model run; never raises, so a failed point keeps its row."""
    key, folder, fit, osdi, fin, draws = task
    started = time.time()
    try:
        vdd = float(fit["params"]["vdd"])
        figures, _ = model.run_model(folder, fit["header"], fit["params"], extracted_capacitors(), osdi, vdd, fin, VIN,
                                     draws)
        return key, figures, "", time.time() - started
    except (model.ModelError, MeasureError, OSError, KeyError, ValueError) as error:
        return key, None, str(error), time.time() - started


def held_parameters(sigma):
    """[(cell, parameter)] whose spread is too wide to be a mismatch, held at the fitted value."""
    held = []
    for cell, spreads in sigma["cells"].items():
        for name, spread in spreads.items():
            if spread["sigma"] > HELD_SPREAD * abs(spread["mean"]):
                held.append((cell, name))
    return held


def sample_deviations(paths):
    """{cell: (parameter names, rows)}: each mismatch sample's fitted parameters less their mean, one row a sample."""
    samples = []
    for path in paths:
        try:
            samples.append(json.loads(Path(path).read_text())["cells"])
        except (OSError, json.JSONDecodeError, KeyError) as error:
            raise SweepError(f"cannot read the cells of {path}: {error}") from None
    if len(samples) < 2:
        raise SweepError(f"{len(samples)} mismatch samples give no spread")
    deviations = {}
    for cell, entry in samples[0].items():
        names = sorted(entry["params"])
        try:
            rows = np.array([[sample[cell]["params"][name] for name in names] for sample in samples], dtype=float)
        except KeyError as error:
            raise SweepError(f"a mismatch sample lacks {cell} {error}") from None
        deviations[cell] = (names, rows - rows.mean(axis=0))
    return deviations


def draw_mismatch(params, deviations, instances, rng, held=()):
    """Parameters of every cell instance drawn around the fitted ones with the mismatch samples' covariance.

    One instance's draw is sum_j z_j d_j / sqrt(N - 1), with z_j standard normal and d_j the deviation of sample j,
    so its parameters move together as they do between the samples' fits: a fit that trades one parameter against
    another for the same curve does not add spread. A parameter in held keeps its fitted value.
    """
    held = set(held)
    draws = {}
    for instance, cell in instances.items():
        nominal = params["cells"][cell]["params"]
        drawn = dict(nominal)
        if cell in deviations:
            names, rows = deviations[cell]
            shift = rng.standard_normal(len(rows)) @ rows / np.sqrt(len(rows) - 1)
            for name, delta in zip(names, shift):
                if name not in nominal or (cell, name) in held:
                    continue
                drawn[name] = nominal[name] + float(delta)
                if drawn[name] * nominal[name] < 0:
                    raise SweepError(f"{instance} {name} drawn across zero")
        draws[instance] = drawn
    return draws


def run_all(tasks, jobs):
    """(key, figures, error) of every task, from a pool of model runs."""
    results = []
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        for done, (key, figures, error, _) in enumerate(pool.map(model_point, tasks), start=1):
            results.append((key, figures, error))
            if error:
                print(f"{key}: {error}", file=sys.stderr, flush=True)
            if done % 50 == 0:
                print(f"{done} of {len(tasks)} runs", flush=True)
    return results


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "model_runs"), help="run folder")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "sweep"), help="folder of the recorded results")
    parser.add_argument("--corners", help="comma-separated corners (default: tt and every corner of the configuration)")
    parser.add_argument("--fin", help="comma-separated frequencies in Hz in place of the band (a short check)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch runs")
    parser.add_argument("--fit-samples", type=int, default=FIT_SAMPLES, help="mismatch samples of the fit at tt")
    parser.add_argument("--jobs", type=int, default=WORKERS, help=f"parallel runs, at most {WORKERS}")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        if not 1 <= args.jobs <= WORKERS:
            raise SweepError(f"--jobs must be 1 to {WORKERS}")
        work = Path(args.work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        names = args.corners.split(",") if args.corners else corners()
        if "tt" not in names:
            raise SweepError("the histogram needs the tt corner")
        revision = commit()
        digest = netlist_digest()
        osdi = compile_cells(work)

        # fits, at each corner and fit frequency
        configuration = CONFIGURATIONS[-1]
        fits, failed_fits = corner_fits(configuration, names, work, args.jobs)

        def point(name, fin):
            """Fit of one sweep point, interpolated in fin."""
            entry = fits[name][-1]
            return {"params": interpolate(fits[name], fin), "header": entry["header"], "netlist": entry["netlist"]}

        # every corner every 5 MHz, a fixed count of runs
        fine = frequencies(FINE_STEP)
        rows = {}
        grids = {name: fine for name in names}
        note = f"every corner every {FINE_STEP / 1e6:.0f} MHz"
        if args.fin:
            grids = {name: sorted({float(text) for text in args.fin.split(",")} | {LOW, HIGH}) for name in names}
            note = f"at {', '.join(f'{fin / 1e6:g}' for fin in grids['tt'])} MHz only"
        common = [
            f"Generated by {COMMAND} from commit {revision}, extracted cascade {EXTRACTED.relative_to(ROOT)} "
            f"(sha256 {digest}).",
            "Figures come from the behavioural model, not from the transistors. Its Verilog-A cells are fitted at "
            f"each corner at {', '.join(f'{fin / 1e6:.0f}' for fin in FIT_FINS)} MHz, and every parameter is "
            "interpolated linearly in fin between them.",
        ]

        # band sweep
        tasks = []
        for name in names:
            for fin in grids[name]:
                if name in failed_fits:
                    rows[(name, fin)] = sweep_row(name, fin, None, failed_fits[name])
                    continue
                tasks.append(((name, fin), work / "sweep" / name / f"{fin:.0f}", point(name, fin), osdi, fin, None))
        for key, figures, error in run_all(tasks, args.jobs):
            rows[key] = sweep_row(key[0], key[1], figures, error)
        minutes = (time.time() - started) / 60
        write_csv(Path(args.doc, "sweep.csv"), SWEEP_COLUMNS,
                  [rows[(name, fin)] for name in names for fin in grids[name]],
                  common + [f"Input {VIN} Vpp, {note}. The fits and the sweep took {minutes:.0f} minutes on "
                            f"{args.jobs} workers."])

        # mismatch histogram
        samples, held = {}, []
        if "tt" in fits:
            typical = point("tt", FIT_FIN)
            nominal_path = work / "params_nominal.json"
            nominal_path.write_text(json.dumps(typical["params"], indent=1) + "\n")
            sigma, deviations = mismatch_sigma(configuration, work, args.fit_samples, args.jobs, nominal_path)
            held = held_parameters(sigma)
            nominal = typical["params"]
            cells = model.instance_cells(model.model_netlist(nominal, extracted_capacitors(), HIGH))
            rng = np.random.default_rng(SEED)
            tasks = []
            for sample in range(args.samples):
                try:
                    draws = draw_mismatch(nominal, deviations, cells, rng, held)
                except SweepError as error:
                    samples[sample] = histogram_row(sample, None, str(error))
                    continue
                tasks.append((("sample", sample), work / "histogram" / f"{sample:03d}", typical, osdi, FIT_FIN, draws))
            for key, figures, error in run_all(tasks, args.jobs):
                samples[key[1]] = histogram_row(key[1], figures, error)
        else:
            for sample in range(args.samples):
                samples[sample] = histogram_row(sample, None, failed_fits.get("tt", "no tt fit"))
        held_text = ", ".join(f"{cell} {name}" for cell, name in held) or "none"
        write_csv(Path(args.doc, "histogram.csv"), HISTOGRAM_COLUMNS, [samples[k] for k in range(args.samples)],
                  common + [f"Mismatch at tt, {HIGH / 1e6:.0f} MHz, {VIN} Vpp, {args.samples} samples: the parameters of every "
                            f"cell instance are drawn by numpy default_rng({SEED}) with the covariance of {args.fit_samples} "
                            "fits of the kit's mismatch samples, each on the nominal fit's bias rails: the sigma of each "
                            "fitted parameter, and how the parameters of one cell move together.",
                            f"Held at the fitted value, spread over a quarter of the mean: {held_text}."])
        minutes = (time.time() - started) / 60
        failures = sum(bool(row["error"]) for row in rows.values()) + sum(bool(row["error"]) for row in samples.values())
        print(f"sweep: {len(rows)} points and {len(samples)} samples in {minutes:.1f} minutes, {failures} failed")
        return 1 if failures else 0
    except (SweepError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"Error: octave.sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
