"""Parameters of the behavioural model, fitted from block simulations of the transistor cells at one corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ROOT / "model"
MIXER_LOAD = ROOT / "benches" / "mixer_load.sp"
EXTRACTED = ROOT / "build" / "pex" / "octave_cascade.spice"

ALPHA = 0.3  # the bias divider's ratio, 3/10
AC_FREQUENCY = 1e9
DC_STEPS_IN = 240
DC_STEPS_OUT = 48
RAMP = 300e-12  # about a corrector node's rail-to-rail edge
HOLD = 200e-12
OUTPUT_SHARE = 0.6
CHORD_MARGIN = 1.03
TRACKING_SETTLE = 60e-9  # the tracking bias settles within this from the first clock edge
TRACKING_PERIODS = 8
CLOCK_EDGE = 60e-12
RAIL_FINGERS = 670  # the cascade's limit fingers of each kind, less two
SENSE_UNITS = 8
RAIL_WIRE = {"n": 353e-15, "p": 349e-15}  # the drawn cascade's rail wiring
NGSPICE_TIMEOUT = 900
MAX_RUNS = 3
NOMINAL = "OCTAVE_FIT_NOMINAL"  # environment: the nominal params.json of a mismatch sample
RUN_LIMIT = "OCTAVE_FIT_RUNS"  # environment: ngspice runs of one fit at a time, MAX_RUNS if unset
EDGE_WIRE = "25f"  # a corrector node's extracted wiring
EDGE_DELAY = 45.0  # degrees from the drive input's edge to the node's, about the cascade's stage delay
EDGE_SLOPE = 51.0  # degrees of the period from 20 to 80 percent, the cascade node's own edge
EDGE_PERIODS = 4
# Half the steps of 720 a period halve the edge runs and move the edge figures by at most 0.013 degrees, with the
# same edge scales. With the tracking run's 10 ps steps, the model bench's agreement goes from 0.050 to 0.053
# degrees (tt, 860 MHz).
EDGE_STEPS = 360  # time steps per period
EDGE_FIRST = (np.geomspace(0.8, 2.0, 5), np.geomspace(0.8, 2.0, 5), np.geomspace(1.0, 4.0, 3))
EDGE_REFINE = (np.array([0.9, 1.0, 1.1]), np.array([0.96, 1.0, 1.04]))
EDGE_TOLERANCE = 0.1  # of each edge figure, the fit fails beyond it
EDGE_SHIFT = 20.0  # degrees of lag on node 0's drive input in the second copy of the stage
TRANSFER_WEIGHT = 45.0  # degrees of edge error that weigh as much as the whole transfer


class FitError(Exception):
    pass


class SimulationError(FitError):
    pass


@dataclass(frozen=True)
class Cell:
    subckt: str
    input: str
    output: str
    module: str = "octave_inv"


# One inverter each. A fixed-limit inverter is every device of its subcircuit whose gate is the input node and
# whose drain is the output node. A corrector is its whole subcircuit.
CELLS = {
    "invl": Cell("octave_invl", "in", "out", "octave_invlim"),
    "invr": Cell("octave_invr", "in", "out", "octave_invlim"),
    "invc": Cell("octave_invc", "in", "out", "octave_invlim"),
    "seed1": Cell("octave_seed", "in", "mid"),
    "seed2": Cell("octave_seed", "mid", "out"),
    "drv1": Cell("octave_drv", "in", "mid1"),
    "drv2": Cell("octave_drv", "mid1", "mid2"),
    "drv3": Cell("octave_drv", "mid2", "out"),
    "rx_first": Cell("octave_rxamp", "gate", "fb"),
    "rx_gain": Cell("octave_rxamp", "fb", "mid"),
    "rx_split": Cell("octave_rxamp", "mid", "split"),
    "rx_comp": Cell("octave_rxamp", "split", "compmid"),
    "rx_out": Cell("octave_rxamp", "truemid", "outp"),
    "rx_latch": Cell("octave_rxamp", "truemid", "compmid"),
}

LIMITED = [key for key, cell in CELLS.items() if cell.module == "octave_invlim"]

# Node 0 of stage 4 in the extracted cascade: the internal nodes' prefix and the input of each corrector
DRAWN = {"invl": ("xs4_xl0_", "s3_0"), "invr": ("xs4_xr0_", "s4_3"), "invc": ("xs4_xc0_", "s4_4")}
DRAWN_OUTPUT = "s4_0"


# NETLIST

def read_subckts(path):
    """{name: [instance lines]} of a SPICE netlist, comments dropped and continuations joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subckts[current].append(line)
    return subckts


def instance(subckts, subckt, name):
    for line in subckts.get(subckt, []):
        if line.split()[0].lower() == name:
            return line
    raise FitError(f"{subckt} has no instance {name}")


def rename(line, nodes, count, prefix):
    """An instance line with its first count nodes mapped, unmapped nodes given a prefix."""
    words = line.split()
    mapped = [nodes.get(word, f"{prefix}_{word}") for word in words[1:1 + count]]
    return " ".join([f"{words[0]}_{prefix}", *mapped, *words[1 + count:]])


def inverter_devices(subckts, cell):
    """MOS lines of a fixed-limit inverter, with the gate on in and the drain on out."""
    devices = []
    for line in subckts.get(cell.subckt, []):
        words = line.split()
        if len(words) < 6 or "mos" not in words[5].lower():
            continue
        drain, gate, source = words[1:4]
        if gate == cell.input and drain == cell.output:
            if source not in ("vdd", "vss"):
                raise FitError(f"{cell.subckt} {words[0]} has its source on {source}, not a rail")
            devices.append(line)
    kinds = {("pmos" in line.split()[5].lower()) for line in devices}
    if kinds != {True, False}:
        raise FitError(f"{cell.subckt} has no nmos and pmos pair from {cell.input} to {cell.output}")
    return devices


def drawn_correctors(netlist):
    """Subcircuits octave_invl_drawn and so on, with the devices of one drawn instance of each corrector.

    The IP runs on the extracted cascade, whose devices carry their drawn junctions and no estimated layout
    parasitics, and the model IP adds the extracted wiring itself. The schematic cells would count the wiring
    twice, so the correctors are fitted on their drawn devices alone.
    """
    subckts = read_subckts(netlist)
    if "octave_cascade" not in subckts or not any("xs4_xl0_" in line for line in subckts["octave_cascade"]):
        subckts = read_subckts(EXTRACTED)
    cascade = subckts.get("octave_cascade")
    if not cascade:
        raise FitError(f"neither {netlist} nor {EXTRACTED} holds the extracted octave_cascade")
    lines = []
    for key, (prefix, source) in DRAWN.items():
        nodes = {source: "in", DRAWN_OUTPUT: "out", f"{prefix}high": "high", f"{prefix}low": "low"}
        devices = [line for line in cascade if line[0] in "xX" and any(word.startswith(prefix) for word in line.split()[1:5])]
        if len(devices) != 4:
            raise FitError(f"the extracted cascade has {len(devices)} devices of {prefix[:-1]}, not 4")
        lines.append(f".subckt {CELLS[key].subckt}_drawn in out vbn vbp vdd vss")
        for device in devices:
            words = device.split()
            mapped = [nodes.get(word, word) for word in words[1:5]]
            unknown = [word for word in mapped if word not in ("in", "out", "high", "low", "vbn", "vbp", "vdd", "vss")]
            if unknown:
                raise FitError(f"extracted device {words[0]} of {prefix[:-1]} reaches node {unknown[0]}")
            lines.append(" ".join([words[0], *mapped, *words[5:]]))
        lines.append(f".ends {CELLS[key].subckt}_drawn")
    return lines


# DECKS

def deck(title, header, netlist, body, control):
    return "\n".join([
        f"{title} (generated by python3 -m octave.fit)",
        f".include {header}",
        f".include {netlist}",
        *body,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


def bias_rails(subckts, vdd, held=None):
    """vbn and vbp from the unit current iunit through one unit diode of octave_bias each.

    The cascade's limit gates load each rail with a few pF, so a switching cell hardly moves it. The bench
    rails get 10 pF each to match. With a single diode alone, the drain-gate kick of a switching limit device
    would move the limit current by half for hundreds of ps.
    """
    if held:
        return [f"vddbias vddbias 0 {vdd}", f"vbnheld vbn 0 {held['vbn']:.9g}", f"vbpheld vbp 0 {held['vbp']:.9g}"]
    diode_n, diode_p = instance(subckts, "octave_bias", "xdn1"), instance(subckts, "octave_bias", "xdp1")
    return [
        f"vddbias vddbias 0 {vdd}",
        "ibiasn vddbias vbn {iunit}",
        rename(diode_n, {"vbn_diode": "vbn", "vss": "0"}, 4, "rail"),
        "cbn vbn 0 10p",
        rename(diode_p, {"vbp_diode": "vbp", "vdd": "vddbias"}, 4, "rail"),
        "ibiasp vbp 0 {iunit}",
        "cbp vbp vddbias 10p",
    ]


def unit_senses(subckts, vdd, supply="vddbias"):
    """Units of each rail with their drains at vdd/2, as the tracking bias's own trim and its bench see them.

    SENSE_UNITS separate instances share each sense, so that under mismatch the sense adds little of its own
    to the tracking. The current read is their sum.
    """
    diode_n, diode_p = instance(subckts, "octave_bias", "xdn1"), instance(subckts, "octave_bias", "xdp1")
    lines = [f"vsensemid sensemid 0 {vdd / 2}", "vsensen sensemid sensen 0", "vsensep sensep sensemid 0"]
    for index in range(SENSE_UNITS):
        lines += [place(diode_n, ["sensen", "vbn", "0", "0"], f"unit{index}"),
                  place(diode_p, ["sensep", "vbp", supply, supply], f"unit{index}")]
    return lines


def place(line, nodes, suffix):
    """An instance line with its nodes replaced in order."""
    words = line.split()
    return " ".join([f"{words[0]}_{suffix}", *nodes, *words[1 + len(nodes):]])


def cell_instances(subckts, vdd, held=None):
    """Every cell between the common nodes vin and vout, each with its own supply and measuring sources."""
    body = ["* UNIT BIAS RAILS", *bias_rails(subckts, vdd, held), "", "* CELLS"]
    for key, cell in CELLS.items():
        body += [f"vsup_{key} vdd_{key} 0 {vdd}", f"vmi_{key} vin in_{key} 0", f"vmo_{key} out_{key} vout 0"]
        if cell.module == "octave_invlim":
            body.append(f"x_{key} in_{key} out_{key} vbn vbp vdd_{key} 0 {cell.subckt}_drawn")
            continue
        nodes = {cell.input: f"in_{key}", cell.output: f"out_{key}", "vdd": f"vdd_{key}", "vss": "0"}
        body += [rename(line, nodes, 4, key) for line in inverter_devices(subckts, cell)]
    return body


def passive_instances(subckts, vdd):
    """Capacitors on the common node p, resistors from p to the mid-rail node mid, each through its own source."""
    mixer = read_subckts(MIXER_LOAD).get("mixer_load")
    if not mixer:
        raise FitError(f"{MIXER_LOAD} has no subcircuit mixer_load")
    body = [f"vmid mid 0 {vdd / 2}", f"vddp vddp 0 {vdd}"]

    def through(name, line, nodes, count=2):
        body.extend([f"vm_{name} p {name}_a 0", rename(line, nodes, count, name)])

    through("csc", instance(subckts, "octave_bias", "xcapa"), {"plate_a": "csc_a", "vss": "0"})
    through("coupling", instance(subckts, "octave_rxbias", "xcouple"), {"gate": "coupling_a", "in": "0"})
    through("bottom", instance(subckts, "octave_rxbias", "xbottom"), {"in": "bottom_a", "vss": "0"})
    through("wirec", instance({"m": mixer}, "m", "xwirec"), {"gate": "wirec_a", "vss": "0"})
    through("gate", instance({"m": mixer}, "m", "xswitch"), {"gate": "gate_a", "mid": "mid", "vss": "0"}, 4)
    through("wirer", instance({"m": mixer}, "m", "xwire"), {"lo": "wirer_a", "gate": "mid"})

    # the feedback stripes in series, from fb to gate
    body.append("vm_feedback p feedback_a 0")
    for index in range(1, 9):
        line = instance(subckts, "octave_rxbias", f"xfeedback{index}")
        body.append(rename(line, {"fb": "feedback_a", "gate": "mid", "vss": "0"}, 3, "feedback"))

    # the always-on transmission gate, from split to truemid
    body.append("vm_pass p pass_a 0")
    for name in ("xnpass", "xppass"):
        line = instance(subckts, "octave_rxamp", name)
        body.append(rename(line, {"split": "pass_a", "truemid": "mid", "vdd": "vddp", "vss": "0"}, 4, "pass"))
    return body


PASSIVE_CAPS = ["csc", "coupling", "bottom", "wirec", "gate"]
PASSIVE_RESISTORS = ["wirer", "feedback", "pass"]


def ramp_schedule(vdd):
    """(start, stop, moving pin, from, to) of the four ramps around the square that both edges trace.

    The input rises with the output high, then the output falls with the input high, and back. Between
    ramps each pin is held for HOLD.
    """
    corners = [(0.0, vdd), (vdd, vdd), (vdd, 0.0), (0.0, 0.0), (0.0, vdd)]
    legs = []
    for index in range(4):
        start = HOLD + index * (RAMP + HOLD)
        (in_from, out_from), (in_to, out_to) = corners[index], corners[index + 1]
        if in_from != in_to:
            legs.append((start, start + RAMP, "in", in_from, in_to, out_from))
        else:
            legs.append((start, start + RAMP, "out", out_from, out_to, in_from))
    return legs, [(0.0, *corners[0])] + [(leg[1], *corners[k + 1]) for k, leg in enumerate(legs)]


def ramp_sources(vdd):
    legs, _ = ramp_schedule(vdd)
    points = {"in": [(0.0, 0.0)], "out": [(0.0, vdd)]}
    for start, stop, pin, begin, finish, held in legs:
        other = "out" if pin == "in" else "in"
        points[pin] += [(start, begin), (stop, finish)]
        points[other] += [(start, held), (stop, held)]
    stop = legs[-1][1] + HOLD
    lines = []
    for pin in ("in", "out"):
        pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in points[pin] + [(stop, points[pin][-1][1])])
        lines.append(f"v{pin} v{pin} 0 pwl({pairs})")
    return lines, stop


# RUNNING

KIT_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


def kit_osdi(header):
    """The kit's compiled device models, found beside the model libraries that the header calls."""
    text = Path(header).read_text()
    library = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", text, re.M | re.I)
    if not library:
        raise FitError(f"{header} calls no cornerMOSlv.lib")
    paths = [Path(library.group(1)) / "osdi" / f"{name}.osdi" for name in KIT_OSDI]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FitError(f"missing kit model {missing[0]}")
    return paths


def write_spiceinit(workdir, header, extra=()):
    """ngspice reads .spiceinit from its working folder. A command bench gets none from signoff."""
    lines = ["* generated by python3 -m octave.fit", "set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in [*kit_osdi(header), *extra]]
    (Path(workdir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_slots():
    text = os.environ.get(RUN_LIMIT, str(MAX_RUNS))
    if not text.isdigit() or int(text) < 1:
        raise FitError(f"{RUN_LIMIT} must be a whole number of runs, not {text!r}")
    return threading.BoundedSemaphore(int(text))


RUNNING = None


def run_ngspice(path, outputs):
    global RUNNING
    if RUNNING is None:
        RUNNING = run_slots()
    with RUNNING:
        run_deck(path, outputs)


def run_deck(path, outputs):
    path = Path(path)
    log = path.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {NGSPICE_TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{path} failed with exit {result.returncode}, see {log}")
    failed = [line for line in (result.stdout + result.stderr).split("\n")
              if re.search(r"\berror\b|singular|timestep too small|no convergence", line, re.I)
              and "warning" not in line.lower()]
    if failed:
        raise SimulationError(f"{path}: {failed[0].strip()}")
    for output in outputs:
        if not Path(output).is_file():
            raise SimulationError(f"{path} wrote no {output}, see {log}")


def read_table(path, count=None):
    """Rows of numbers from an ngspice wrdata file with its header line, as a 2-D array."""
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise FitError(f"{path} holds no data")
    width = len(lines[0])
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != width:
            raise FitError(f"{path} line {number} has {len(row)} fields, the header {width}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise FitError(f"{path} line {number} holds a non-number") from None
        if not all(map(math.isfinite, values)):
            raise FitError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    table = np.array(rows)
    if count is not None and len(table) != count:
        raise FitError(f"{path} has {len(table)} rows, not {count}")
    return lines[0], table


# FITTING

def crossing(x, y):
    """The one x where y changes sign, interpolated."""
    signs = np.sign(y)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    zeros = np.nonzero(signs == 0)[0]
    if len(changes) + len(zeros) != 1:
        raise FitError(f"the output current changes sign {len(changes) + len(zeros)} times, not once")
    if len(zeros):
        return float(x[zeros[0]])
    i = changes[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def golden(error, low, high, steps=60):
    """The x in [low, high] that minimises error(x), for an error with one minimum there."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if error(a) < error(b):
            high = b
        else:
            low = a
    return (low + high) / 2


def limited(overdrive, gm, limit):
    return limit * np.tanh(gm * overdrive / limit)


def rail_limit(gm, reach, rail):
    """The tanh limit that gives the current rail at the distance reach from the trip, with slope gm there."""
    if gm * reach <= rail:
        return math.inf
    low, high = rail, 1e3 * rail
    if limited(reach, gm, high) < rail:
        return high
    for _ in range(100):
        middle = math.sqrt(low * high)
        if limited(reach, gm, middle) < rail:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_drive(overdrive, drive, rail_up, rail_down):
    """gm and both tanh limits, with each limit set so that the drive at the rail is exact.

    gm is then found by least squares over the whole curve. Matching the rail current keeps the output's
    slew right when the input edge is fast. A plain inverter's current does not bend towards a limit with its
    output held, so its fit ends at the lower bound of gm, 3 percent above the steeper side's chord slope.
    There that side's limit is about 3.4 times its rail current. Nearer the chord the limit would run off to
    a value that no longer changes the curve and would only carry noise into the mismatch sigmas.
    """
    below, above = overdrive < 0, overdrive > 0
    reach_up, reach_down = -float(overdrive[0]), float(overdrive[-1])
    if reach_up <= 0 or reach_down <= 0:
        raise FitError("the trip point is not inside the input sweep")
    floor = max(rail_up / reach_up, rail_down / reach_down) * CHORD_MARGIN

    def limits(gm):
        return rail_limit(gm, reach_up, rail_up), rail_limit(gm, reach_down, rail_down)

    def total(log_gm):
        gm = math.exp(log_gm)
        up, down = limits(gm)
        model = np.where(below, -limited(-overdrive, gm, up), limited(overdrive, gm, down))
        return float(np.sum((model - drive) ** 2))

    gm = math.exp(golden(total, math.log(floor), math.log(30 * floor)))
    if gm > 29 * floor:
        raise FitError(f"the gm fit ran to its bound at {gm:.3g} A/V")
    iup, idn = limits(gm)
    return gm, iup, idn


def fit_output(headroom, current, rail, half):
    """Output slope lam and knee of one side, with the input at its rail, by least squares over the swing.

    The model's current there is (rail / tanh(half / knee)) (1 + lam (h - half)) tanh(h / knee), which is
    rail at mid-rail. Both are fitted together, because the knee still bends the current at mid-rail.
    """
    mask = headroom > 0
    h, measured = headroom[mask], current[mask]
    if len(h) < 5:
        raise FitError("too few points to fit the output")

    def shape(lam, knee):
        return rail / math.tanh(half / knee) * (1 + lam * (h - half)) * np.tanh(h / knee)

    def knee_for(lam):
        def error(log_knee):
            return float(np.sum((shape(lam, math.exp(log_knee)) - measured) ** 2))
        log_knee = golden(error, math.log(1e-3), math.log(2 * half), 50)
        return math.exp(log_knee), error(log_knee)

    lam = golden(lambda lam: knee_for(lam)[1], 0.0, 0.75 / half, 40)
    knee = knee_for(lam)[0]
    if knee > 1.9 * half or knee < 1.1e-3:
        raise FitError(f"the knee fit ran to its bound at {knee:.3g} V")
    if lam > 0.74 / half:
        raise FitError(f"the output slope ran to its bound at {lam:.3g} 1/V")
    return lam, knee


def fit_dc(vin, vout, pull_up, supply, vdd):
    """gm, trip, limits, shoot-through, output slopes and knees from currents on a vin x vout grid.

    pull_up[j, i] is the current the cell drives into its output at vin[i], vout[j]; supply the current
    it draws from vdd.
    """
    half = vdd / 2
    middle = int(np.argmin(abs(vout - half)))
    if abs(vout[middle] - half) > 1e-6 * vdd:
        raise FitError("the output grid has no mid-rail point")
    if not (np.all(np.diff(vin) > 0) and np.all(np.diff(vout) > 0)):
        raise FitError("the sweep grid is not in order")
    if abs(vin[0]) > 1e-6 or abs(vin[-1] - vdd) > 1e-6 * vdd:
        raise FitError("the input sweep does not run from rail to rail")
    down = -pull_up[middle]

    vtrip = crossing(vin, down)
    rail_up, rail_down = float(pull_up[middle, 0]), float(down[-1])
    if rail_up <= 0 or rail_down <= 0:
        raise FitError(f"the rail currents have the wrong sign: pull-up {rail_up:.3g} A, pull-down {rail_down:.3g} A")

    # output slope and knee of each side, input at the rail
    lambda_up, vknee_up = fit_output(vdd - vout, pull_up[:, 0], rail_up, half)
    lambda_dn, vknee_dn = fit_output(vout, -pull_up[:, -1], rail_down, half)

    # drive against the input, with the rail clamps at mid-rail taken off
    clamp_up, clamp_down = math.tanh(half / vknee_up), math.tanh(half / vknee_dn)
    drive = np.where(vin < vtrip, down / clamp_up, down / clamp_down)
    gm, iup, idn = fit_drive(vin - vtrip, drive, rail_up / clamp_up, rail_down / clamp_down)
    ishoot = float(np.interp(vtrip, vin, supply[middle])) / clamp_up
    ishoot = min(max(ishoot, 1e-3 * min(iup, idn)), 0.999 * min(iup, idn))  # octave_invlim needs it above zero

    # output conductance at the trip point, carried by the shoot-through's own slope
    at_trip = np.array([np.interp(vtrip, vin, row) for row in pull_up])
    near = abs(vout - half) <= 0.1 * vdd + 1e-9
    conductance = -float(np.polyfit(vout[near], at_trip[near], 1)[0])
    bend = (1 - clamp_up ** 2) / vknee_up + (1 - clamp_down ** 2) / vknee_dn
    lambda_trip = (conductance / ishoot - bend) / (clamp_up + clamp_down)
    lambda_trip = min(max(lambda_trip, 0.0), 0.9 / half)  # keeps each side positive at the far rail
    return {"gm": gm, "vtrip": vtrip, "iup": iup, "idn": idn, "ishoot": ishoot, "lambda_up": lambda_up,
            "lambda_dn": lambda_dn, "lambda_trip": lambda_trip, "vknee_up": vknee_up, "vknee_dn": vknee_dn,
            "rail_up": rail_up, "rail_down": rail_down}


def per_unit(params, unit):
    """Parameters of octave_invlim from those of a fixed-limit fit at the unit current unit (A)."""
    scaled = {"gm_unit": params["gm"] / unit, "vtrip": params["vtrip"], "ratio_up": params["iup"] / unit,
              "ratio_dn": params["idn"] / unit, "shoot_unit": params["ishoot"] / unit}
    scaled.update({name: params[name] for name in
                   ("lambda_up", "lambda_dn", "lambda_trip", "vknee_up", "vknee_dn", "cin", "cout", "cmiller")})
    return scaled


def fit_capacitances(time, into_in, into_out, static_out, vdd):
    """cin, cout, cmiller from the pin currents of the ramps.

    into_in and into_out are the currents into the input and output pins; static_out(vin, vout) is the
    output pin's current at DC, taken off so that only charge is left. The ramps run at a node's own
    edge rate, so the internal nodes of a corrector lag as they do in the cascade.
    """
    legs, _ = ramp_schedule(vdd)
    slope = vdd / RAMP
    charge_in, charge_out, miller = [], [], []
    for start, stop, pin, begin, finish, held in legs:
        rate = slope if finish > begin else -slope
        if pin == "in":
            window = (time > start + 0.1 * RAMP) & (time < stop - 0.1 * RAMP)
            charge_in.append(float(np.mean(into_in[window])) / rate)

            # The Miller charge is what the output pin takes over the whole input edge and the hold after it.
            # A corrector's on switch moves its internal node's charge into the output at the same time, which
            # cancels most of the coupling on a falling input, so the two edges differ.
            span = (time >= start) & (time <= stop + HOLD)
            level = np.clip(begin + (time[span] - start) * (finish - begin) / RAMP, min(begin, finish),
                            max(begin, finish))
            static = np.array([static_out(value, held) for value in level])
            miller.append(-float(np.trapezoid(into_out[span] - static, time[span])) / (finish - begin))
        else:
            # The output's own charge is taken up to just past mid-rail, the part of its edge that sets the
            # delay. Nearer the far rail the on side's internal node follows the output and adds charge that
            # only the tail of the edge sees.
            window = (time > start + 0.1 * RAMP) & (time < start + OUTPUT_SHARE * RAMP)
            level = begin + (time[window] - start) * (finish - begin) / RAMP
            static = np.array([static_out(held, value) for value in level])
            charge_out.append(float(np.mean(into_out[window] - static)) / rate)
        if np.count_nonzero(window) < 10:
            raise FitError("the ramp run has too few time points")
    input_total, output_total = float(np.mean(charge_in)), float(np.mean(charge_out))
    if not (input_total > 0 and output_total > 0):
        raise FitError(f"the pins hold no charge: input {input_total:.3g} F, output {output_total:.3g} F")

    # One Miller capacitance serves both edges, so it is their mean, and both pins keep their own charge.
    cmiller = min(float(np.mean(miller)), input_total, output_total)
    if not cmiller > 0:
        raise FitError(f"cmiller came out at {cmiller:.3g} F")
    return {"cin": input_total - cmiller, "cout": output_total - cmiller, "cmiller": cmiller}


# RUNS

def read_header(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    corner = re.search(r"^\*\s*(\S+)", text)
    return {"temp": float(temp.group(1)) if temp else 27.0, "corner": corner.group(1) if corner else "unknown"}


def fit_passives(header, netlist, vdd, workdir):
    subckts = read_subckts(netlist)
    levels = np.linspace(0, vdd, 13)
    step = 0.01 * vdd
    control = [f"dc vp {vdd / 2 - step:.6g} {vdd / 2 + step:.6g} {step:.6g}",
               "wrdata passives_dc.txt " + " ".join(f"i(vm_{name})" for name in PASSIVE_RESISTORS),
               "destroy all"]
    for index, level in enumerate(levels):
        control += [f"alter vp dc={level:.6g}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                    f"wrdata passives_ac_{index}.txt " + " ".join(f"i(vm_{name})" for name in PASSIVE_CAPS),
                    "destroy all"]
    body = ["vp p 0 dc 0 ac 1", *passive_instances(subckts, vdd)]
    path = workdir / "passives.sp"
    path.write_text(deck("Passives of the behavioural model at the corner", header, netlist, body, control))
    outputs = [workdir / "passives_dc.txt", *(workdir / f"passives_ac_{i}.txt" for i in range(len(levels)))]
    run_ngspice(path, outputs)

    _, table = read_table(workdir / "passives_dc.txt", 3)
    resistances = {}
    for column, name in enumerate(PASSIVE_RESISTORS, start=1):
        slope = (table[2, column] - table[0, column]) / (table[2, 0] - table[0, 0])
        if not slope > 0:
            raise FitError(f"{name} draws no current from p")
        resistances[name] = 1 / slope
    omega = 2 * math.pi * AC_FREQUENCY
    caps = {name: [] for name in PASSIVE_CAPS}
    for index in range(len(levels)):
        _, table = read_table(workdir / f"passives_ac_{index}.txt", 1)
        for column, name in enumerate(PASSIVE_CAPS):
            caps[name].append(table[0, 2 + 2 * column] / omega)
    caps = {name: float(np.mean(values)) for name, values in caps.items()}
    for name, value in caps.items():
        if not value > 0:
            raise FitError(f"the capacitance of {name} came out at {value:.3g} F")
    return {
        "c_sc": caps["csc"],
        "passives": {
            "rx_coupling_c": caps["coupling"], "rx_bottom_c": caps["bottom"],
            "rx_feedback_r": resistances["feedback"], "rx_pass_r": resistances["pass"],
            "mixer_gate_c": caps["gate"], "mixer_wire_c": caps["wirec"], "mixer_wire_r": resistances["wirer"],
        },
    }


def tracking_deck(subckts, vdd, fin, settle=TRACKING_SETTLE):
    """octave_bias clocked at fin, its rails loaded as in the cascade, with one unit of each rail sensed."""
    finger_n = place(instance(subckts, "octave_invc", "xmnl"), ["sensemid", "vbn", "0", "0"], "load")
    finger_p = place(instance(subckts, "octave_invc", "xmpl"), ["sensemid", "vbp", "vddload", "vddload"], "load")
    period = 1 / fin
    clock = f"{CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g}"
    body = [
        f"vddbias vddbias 0 {vdd}",
        f"vddload vddload 0 {vdd}",
        f"vck ck 0 pulse(0 {vdd} 0 {clock})",
        f"vckb ckb 0 pulse({vdd} 0 0 {clock})",
        "xbias ck ckb vbn vbp vddbias 0 octave_bias",
        f"{finger_n} m={RAIL_FINGERS}",
        f"{finger_p} m={RAIL_FINGERS}",
        f"cwiren vbn 0 {RAIL_WIRE['n']:.6g}",
        f"cwirep vbp 0 {RAIL_WIRE['p']:.6g}",
        *unit_senses(subckts, vdd, "vddload"),
    ]
    early, late = settle, settle + TRACKING_PERIODS * period
    stop = late + TRACKING_PERIODS * period
    # Steps of 10 ps, against 5 ps, halve the run and move the tracking by 0.03 percent (tt, 860 MHz).
    control = [
        "save i(vsensen) i(vsensep) i(vddbias)",
        f"tran 10p {stop:.6g} 0 10p",
        f"meas tran unit_n avg i(vsensen) from={late:.6g} to={stop:.6g}",
        f"meas tran unit_p avg i(vsensep) from={late:.6g} to={stop:.6g}",
        f"meas tran early_n avg i(vsensen) from={early:.6g} to={late:.6g}",
        f"meas tran early_p avg i(vsensep) from={early:.6g} to={late:.6g}",
        f"meas tran supply avg i(vddbias) from={late:.6g} to={stop:.6g}",
        "echo unit_n unit_p early_n early_p supply > tracking.txt",
        "echo $&unit_n $&unit_p $&early_n $&early_p $&supply >> tracking.txt",
    ]
    return body, control


class Unsettled(FitError):
    pass


def read_tracking(path, settle=TRACKING_SETTLE):
    _, table = read_table(path, 1)
    unit_n, unit_p, early_n, early_p, supply = table[0]
    for late, early, rail in ((unit_n, early_n, "vbn"), (unit_p, early_p, "vbp")):
        if not late > 0:
            raise FitError(f"the tracking bias gives no unit current on {rail}")
        if abs(late - early) > 0.02 * late:
            raise Unsettled(f"the unit current on {rail} moves by more than 2 percent after {settle * 1e9:g} ns")
    return unit_n, unit_p, -supply


def fit_cells(header, netlist, vdd, unit, workdir, held=None):
    subckts = read_subckts(netlist)
    body = [f".param iunit={unit:.9g}", *drawn_correctors(netlist), *cell_instances(subckts, vdd, held),
            *unit_senses(subckts, vdd)]
    keys = list(CELLS)

    step_in, step_out = vdd / DC_STEPS_IN, vdd / DC_STEPS_OUT
    dc_vectors = ["v(vin)", "v(vout)"] + [f"i(vmo_{key})" for key in keys] + [f"i(vsup_{key})" for key in keys]
    dc_vectors += ["i(vsensen)", "i(vsensep)", "v(vbn)", "v(vbp)"]
    dc_control = [f"dc vin 0 {vdd + step_in / 2:.9g} {step_in:.9g} vout 0 {vdd + step_out / 2:.9g} {step_out:.9g}",
                  f"wrdata cells_dc.txt {' '.join(dc_vectors)}"]
    ramps, stop = ramp_sources(vdd)
    ramp_vectors = [f"i(vmi_{key}) i(vmo_{key})" for key in keys]
    ramp_control = ["save v(vin) v(vout) " + " ".join(f"vmi_{key}#branch vmo_{key}#branch" for key in keys),
                    f"tran 0.5p {stop:.6g} 0 1p", "linearize", f"wrdata cells_ramp.txt {' '.join(ramp_vectors)}"]
    decks = {
        "cells_dc": (["vin vin 0 dc 0", "vout vout 0 dc 0", *body], dc_control, [workdir / "cells_dc.txt"]),
        "cells_ramp": ([*ramps, *body], ramp_control, [workdir / "cells_ramp.txt"]),
    }
    jobs = []
    for name, (deck_body, control, outputs) in decks.items():
        path = workdir / f"{name}.sp"
        path.write_text(deck(f"Block simulation of the inverter cells, {name}", header, netlist, deck_body, control))
        jobs.append((path, outputs))
    with ThreadPoolExecutor(MAX_RUNS) as pool:
        for future in [pool.submit(run_ngspice, path, outputs) for path, outputs in jobs]:
            future.result()

    count_in, count_out = DC_STEPS_IN + 1, DC_STEPS_OUT + 1
    _, table = read_table(workdir / "cells_dc.txt", count_in * count_out)
    vin = table[:count_in, 1]
    vout = table[::count_in, 2]
    senses = (float(table[0, -4]), float(table[0, -3]))
    rails = {"vbn": float(table[0, -2]), "vbp": float(table[0, -1])}
    grid = {}
    for column, key in enumerate(keys):
        pull_up = table[:, 3 + column].reshape(count_out, count_in)
        supply = -table[:, 3 + len(keys) + column].reshape(count_out, count_in)
        grid[key] = (pull_up, supply)

    _, ramp = read_table(workdir / "cells_ramp.txt")
    time = ramp[:, 0]
    cells = {}
    for column, key in enumerate(keys):
        pull_up, supply = grid[key]

        def static_out(level_in, level_out, pull_up=pull_up):
            """The output pin's DC current on an edge of the grid."""
            if min(level_in, vdd - level_in) < 1e-9:
                return -float(np.interp(level_out, vout, pull_up[:, 0 if level_in < vdd / 2 else -1]))
            return -float(np.interp(level_in, vin, pull_up[0 if level_out < vdd / 2 else -1, :]))

        # vmi carries the current into the input pin, vmo the current out of the output pin
        into_in, into_out = ramp[:, 1 + 2 * column], -ramp[:, 2 + 2 * column]
        try:
            params = fit_dc(vin, vout, pull_up, supply, vdd)
            params.update(fit_capacitances(time, into_in, into_out, static_out, vdd))
        except FitError as error:
            raise FitError(f"{key}: {error}") from None
        rail_current = {"up": params.pop("rail_up"), "down": params.pop("rail_down")}
        if CELLS[key].module == "octave_invlim":
            params = per_unit(params, unit)
        cells[key] = {"module": CELLS[key].module, "params": params, "rail_current": rail_current}
    return cells, senses, rails


# CORRECTOR EDGES

# One whole stage, its drive inputs from ideal edges and each node loaded by a next-stage invl. Node k's rising
# edge is due at k x 45 degrees, its drive input falls EDGE_DELAY before that, and its load's output rises
# EDGE_DELAY after its falling edge. The stage's own ring sets the rest, so its edges and delay are those of the
# cascade, which a lone node between ideal inputs does not show.
STAGE_PHASES = 8


def edge_sources(vdd, fin):
    """Trapezoids at fin with the node's own 20 to 80 percent edge, each rising through mid-rail at its phase."""
    period = 1 / fin
    ramp = EDGE_SLOPE / 360 / 0.6 * period
    lines = []
    for k in range(STAGE_PHASES):
        for name, phase in ((f"drive{k}", k * 45 + 180 - EDGE_DELAY), (f"load{k}", k * 45 + 180 + EDGE_DELAY)):
            delay = ((phase / 360) % 1) * period - ramp / 2
            delay = delay + period if delay < 0 else delay
            lines.append(f"v{name} {name} 0 pulse(0 {vdd:.6g} {delay:.6g} {ramp:.6g} {ramp:.6g} "
                         f"{period / 2 - ramp:.6g} {period:.6g})")
    delay = ((180 - EDGE_DELAY + EDGE_SHIFT) / 360 % 1) * period - ramp / 2
    lines.append(f"vlate late 0 pulse(0 {vdd:.6g} {delay:.6g} {ramp:.6g} {ramp:.6g} {period / 2 - ramp:.6g} {period:.6g})")
    return lines


def stage_cells(node, late=False):
    """(cell, input, output) of a stage and its loads, node(k) naming the stage's node k.

    With late set, node 0's drive input lags by EDGE_SHIFT, which gives the share of a drive error that the
    stage passes on.
    """
    cells = []
    for k in range(STAGE_PHASES):
        drive = "late" if late and k == 0 else f"drive{k}"
        cells += [("invl", drive, node(k)), ("invr", node((k + 3) % 8), node(k)),
                  ("invc", node((k + 4) % 8), node(k)), ("invl", node(k), f"load{k}")]
    return cells


def edge_control(fin, nodes, output):
    period = 1 / fin
    step = period / EDGE_STEPS
    return [f"tran {step:.6g} {EDGE_PERIODS * period:.6g} {(EDGE_PERIODS - 1.5) * period:.6g} {step:.6g}",
            "linearize", f"wrdata {output} " + " ".join(f"v({node})" for node in nodes)]


def edge_transistor_deck(subckts, drawn, vdd, fin):
    body = [*drawn, f"vdd vdd 0 {vdd}", *bias_rails(subckts, vdd), *edge_sources(vdd, fin)]
    for copy, late in (("node", False), ("late", True)):
        body += [f"xwire{copy}{k} {copy}{k} 0 cparasitic c={EDGE_WIRE}" for k in range(STAGE_PHASES)]
        for index, (key, source, target) in enumerate(stage_cells(lambda k: f"{copy}{k}", late)):
            body.append(f"x{copy}{index} {source} {target} vbn vbp vdd 0 {CELLS[key].subckt}_drawn")
    return body, edge_control(fin, ["node0", "late0"], "edge_transistors.txt")


def scaled(params, up, down, gm):
    """Corrector parameters with the pull-up limit, the pull-down limit and the gm and shoot-through scaled."""
    return dict(params, ratio_up=params["ratio_up"] * up, ratio_dn=params["ratio_dn"] * down,
                gm_unit=params["gm_unit"] * gm, shoot_unit=params["shoot_unit"] * gm)


def edge_model_deck(cells, unit, vdd, fin, scales, output):
    """One copy of the stage bench per (up, down, gm) scale, every copy on the same sources."""
    body = [f"vdd vdd 0 {vdd}", f"viunit iunit 0 {unit * 1e6:.9g}", *edge_sources(vdd, fin)]
    nodes = []
    for copy, factors in enumerate(scales):
        for key in LIMITED:
            params = scaled(cells[key]["params"], *factors)
            body.append(f".model m{copy}_{key} octave_invlim " + " ".join(f"{name}={value:.8g}"
                                                                          for name, value in params.items()))
        for prefix, late in (("n", False), ("l", True)):
            body += [f"xwire{prefix}{copy}_{k} {prefix}{copy}_{k} 0 cparasitic c={EDGE_WIRE}" for k in range(STAGE_PHASES)]
            for index, (key, source, target) in enumerate(stage_cells(lambda k: f"{prefix}{copy}_{k}", late)):
                body.append(f"n{prefix}{copy}_{index} {source} {target} iunit vdd 0 m{copy}_{key}")
            nodes.append(f"{prefix}{copy}_0")
    return body, edge_control(fin, nodes, output)


def edge_figures(time, voltage, vdd, fin):
    """Rising and falling mid-crossings in degrees from their nominal 0 and 180, and both 20 to 80 percent edges.

    The run saves one and a half periods, so each edge is taken whole: the mid-crossing nearest its nominal
    phase, and the 20 and 80 percent crossings of the same direction nearest to it.
    """
    phase = time * fin * 360

    def crossings(level, rising):
        above = voltage > level * vdd
        found = []
        for i in np.nonzero(above[1:] != above[:-1])[0]:
            if above[i + 1] == rising:
                y0, y1 = voltage[i] - level * vdd, voltage[i + 1] - level * vdd
                found.append(float(phase[i] - y0 * (phase[i + 1] - phase[i]) / (y1 - y0)))
        return np.array(found)

    figures = []
    for rising, nominal in ((True, 0.0), (False, 180.0)):
        middle = crossings(0.5, rising)
        middle = middle[(middle > phase[0] + 90) & (middle < phase[-1] - 90)]
        if not len(middle):
            raise FitError(f"the corrector node never crosses mid-rail {'rising' if rising else 'falling'}")
        offsets = ((middle - nominal + 180) % 360) - 180
        centre = middle[np.argmin(abs(offsets))]
        low, high = crossings(0.2, rising), crossings(0.8, rising)
        if not (len(low) and len(high)):
            raise FitError("the corrector node does not swing from 20 to 80 percent of the supply")
        low, high = low[np.argmin(abs(low - centre))], high[np.argmin(abs(high - centre))]
        edge = (high - low) if rising else (low - high)
        if not 0 < edge < 180:
            raise FitError(f"the corrector node's {'rising' if rising else 'falling'} edge takes {edge:.0f} degrees")
        figures += [float(offsets[np.argmin(abs(offsets))]), float(edge)]
    return np.array(figures)  # rise crossing, rise edge, fall crossing, fall edge


def stage_figures(time, nominal, late, vdd, fin):
    """Edge figures of the nominal copy, and the share of the drive input's lag that reaches node 0."""
    figures = edge_figures(time, nominal, vdd, fin)
    shifted = edge_figures(time, late, vdd, fin)
    transfer = (shifted[0] - figures[0] + shifted[2] - figures[2]) / (2 * EDGE_SHIFT)
    return np.append(figures, transfer)  # rise crossing, rise edge, fall crossing, fall edge, transfer


def edge_table(path, count, vdd, fin):
    _, table = read_table(path)
    if table.shape[1] != 2 * count + 1:
        raise FitError(f"{path} has {table.shape[1]} columns, not {2 * count + 1}")
    return [stage_figures(table[:, 0], table[:, 1 + 2 * k], table[:, 2 + 2 * k], vdd, fin) for k in range(count)]


def grid_figures(path, count, vdd, fin):
    """Stage figures of every copy of a scale grid, None where a copy's node does not switch cleanly."""
    _, table = read_table(path)
    if table.shape[1] != 2 * count + 1:
        raise FitError(f"{path} has {table.shape[1]} columns, not {2 * count + 1}")
    figures = []
    for k in range(count):
        try:
            figures.append(stage_figures(table[:, 0], table[:, 1 + 2 * k], table[:, 2 + 2 * k], vdd, fin))
        except FitError:
            figures.append(None)
    return figures


def fit_edges(header, netlist, cells, unit, vdd, fin, workdir, reference):
    """Scales of the corrector drive that give the drawn stage's crossings and edges in the stage bench.

    The DC curves hold the input still, while the node's edge depends on how the drive builds up as the input
    moves and the switch's internal node empties into the output. A coarse grid over the three scales is
    followed by two finer ones, each around the best point of the one before.
    """
    def run(name, scales):
        body, control = edge_model_deck(cells, unit, vdd, fin, scales, f"{name}.txt")
        path = workdir / f"{name}.sp"
        path.write_text(deck("Corrector node of the behavioural cells, one copy per drive scale", header, netlist,
                             body, control))
        run_ngspice(path, [workdir / f"{name}.txt"])
        return grid_figures(workdir / f"{name}.txt", len(scales), vdd, fin)

    weights = np.array([1, 1, 1, 1, TRANSFER_WEIGHT])

    def cost(figures):
        return math.inf if figures is None else float(np.sum(((figures - reference) * weights) ** 2))

    scales = [(up, down, gm) for up in EDGE_FIRST[0] for down in EDGE_FIRST[1] for gm in EDGE_FIRST[2]]
    figures = run("edge_first", scales)
    for level, steps in enumerate(EDGE_REFINE, start=2):
        best = scales[int(np.argmin([cost(f) for f in figures]))]
        scales = [(best[0] * a, best[1] * b, best[2] * c) for a in steps for b in steps for c in steps]
        figures = run(f"edge_level{level}", scales)
    index = int(np.argmin([cost(f) for f in figures]))
    up, down, gm = scales[index]
    result = figures[index]
    excess = np.abs(result - reference)[[1, 3]] / reference[[1, 3]]  # the transfer is reported, not checked
    crossing_error = np.abs(result - reference)[[0, 2]] / reference[[1, 3]]
    if max(excess.max(), crossing_error.max()) > EDGE_TOLERANCE:
        raise FitError(f"the corrector node's edges miss the transistors' (rise {result[0]:.1f}/{result[1]:.1f}, "
                       f"fall {result[2]:.1f}/{result[3]:.1f} degrees against {reference[0]:.1f}/{reference[1]:.1f}, "
                       f"{reference[2]:.1f}/{reference[3]:.1f})")
    return {"up": up, "down": down, "gm": gm}, result


def unit_current(alpha, c_sc, vdd, fin):
    return 2 * alpha * c_sc * vdd * fin


def run_tracking(header, netlist, subckts, vdd, fin, workdir):
    """(unit_n, unit_p, supply) of the tracking bias, run again with twice the settling time if it is still moving.

    At the slow, hot corner the vbp rail takes longer than TRACKING_SETTLE to settle.
    """
    settle = TRACKING_SETTLE
    for attempt in range(2):
        body, control = tracking_deck(subckts, vdd, fin, settle)
        path = workdir / f"tracking{'_long' if attempt else ''}.sp"
        path.write_text(deck("Tracking bias clocked at fin, rails loaded as in the cascade", header, netlist, body,
                             control))
        (workdir / "tracking.txt").unlink(missing_ok=True)
        run_ngspice(path, [workdir / "tracking.txt"])
        try:
            return read_tracking(workdir / "tracking.txt", settle)
        except Unsettled:
            if attempt:
                raise
            settle *= 2


def fit_all(header, netlist, vdd, fin, workdir, nominal=None):
    """The params.json dictionary at the header's corner, from block simulations of the listed cells.

    nominal is the nominal sample's params.json when this is a mismatch sample. The IP's bias rails and its
    tracking bias are common to every cell, so a sample then holds the bench's rails at the nominal voltages
    and takes the tracking and the edge scales from the nominal fit, and its cells carry their own spread only.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    corner = read_header(header)
    osdi = compile_models(workdir / "osdi")
    write_spiceinit(workdir, header, osdi.values())
    subckts = read_subckts(netlist)
    held = nominal["rails"] if nominal else None

    with ThreadPoolExecutor(2) as pool:
        if not nominal:
            tracking_run = pool.submit(run_tracking, header, netlist, subckts, vdd, fin, workdir)
        passives = fit_passives(header, netlist, vdd, workdir)
        unit = unit_current(ALPHA, passives["c_sc"], vdd, fin)

        # the transistor stage bench runs alongside the cell fits
        if not nominal:
            body, control = edge_transistor_deck(subckts, drawn_correctors(netlist), vdd, fin)
            edge_path = workdir / "edge_transistors.sp"
            edge_path.write_text(deck("Corrector stage of the drawn transistor cells", header, netlist,
                                      [f".param iunit={unit:.9g}", *body], control))
            edge_run = pool.submit(run_ngspice, edge_path, [workdir / "edge_transistors.txt"])
        cells, senses, rails = fit_cells(header, netlist, vdd, unit, workdir, held)
        if nominal:
            scales, edges, rails = nominal["edge_scales"], nominal["edges"], held
            tracking_n, tracking_p = nominal["tracking_rails"]["vbn"], nominal["tracking_rails"]["vbp"]
            supply = nominal["bias"]["params"]["supply_units"] * nominal["bias"]["params"]["tracking"] * unit
        else:
            edge_run.result()
            reference = edge_table(workdir / "edge_transistors.txt", 1, vdd, fin)[0]
            scales, result = fit_edges(header, netlist, cells, unit, vdd, fin, workdir, reference)
            edges = {"transistors": [float(value) for value in reference], "model": [float(value) for value in result]}
            unit_n, unit_p, supply = tracking_run.result()
            tracking_n, tracking_p = unit_n / senses[0], unit_p / senses[1]  # both summed over SENSE_UNITS units
        for key in LIMITED:
            cells[key]["params"] = scaled(cells[key]["params"], scales["up"], scales["down"], scales["gm"])

    # Each rail's tracking is its unit current over that of the fit bench's rail, both sensed at vdd/2. The
    # bias model carries their geometric mean, and each side's ratio the rest, so both limits come out right.
    tracking = math.sqrt(tracking_n * tracking_p)
    for key in LIMITED:
        params = cells[key]["params"]
        params["ratio_dn"] *= tracking_n / tracking
        params["ratio_up"] *= tracking_p / tracking
    return {
        "generated_by": "python3 -m octave.fit",
        "corner": os.environ.get("SIGNOFF_CORNER", corner["corner"]),
        "vdd": vdd,
        "temp": corner["temp"],
        "fin": fin,
        "unit_current": unit,
        "bias": {"module": "octave_bias_model",
                 "params": {"alpha": ALPHA, "c_sc": passives["c_sc"], "fin": fin, "tracking": tracking,
                            "supply_units": supply / (tracking * unit)}},
        "tracking_rails": {"vbn": tracking_n, "vbp": tracking_p},
        "rails": rails,
        "rails_held": bool(nominal),
        "edge_scales": scales,
        "edges": edges,
        "cells": cells,
        "passives": passives["passives"],
    }


def compile_models(dest):
    """{module file stem: OSDI path} for every model/*.va, compiled with OpenVAF into dest."""
    dest = Path(dest)
    dest.mkdir(parents=True, exist_ok=True)
    sources = sorted(MODEL_SOURCES.glob("*.va"))
    if not sources:
        raise FitError(f"no Verilog-A source in {MODEL_SOURCES}")
    compiled = {}
    for source in sources:
        target = dest / f"{source.stem}.osdi"
        try:
            result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True,
                                    timeout=300)
        except FileNotFoundError:
            raise FitError("openvaf is not installed") from None
        if result.returncode != 0 or not target.is_file():
            raise FitError(f"openvaf failed on {source.name}: {(result.stdout + result.stderr).strip()}")
        compiled[source.stem] = str(target)
    return compiled


# MISMATCH SIGMA

def sigma_of(paths):
    """{"mean": {...}, "sigma": {...}} per cell and parameter, over the samples' params.json files."""
    samples = []
    for path in paths:
        try:
            samples.append(json.loads(Path(path).read_text()))
        except OSError as error:
            raise FitError(f"cannot read {path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise FitError(f"{path} is not JSON: {error}") from None
    if len(samples) < 2:
        raise FitError(f"{len(samples)} samples give no standard deviation")
    result = {"generated_by": "python3 -m octave.fit --sigma", "samples": len(samples), "cells": {},
              "bias": {}, "passives": {}}

    def spread(values, where):
        values = np.array(values, dtype=float)
        if len(values) != len(samples):
            raise FitError(f"{where} is missing from some samples")
        return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1))}

    held = [bool(sample.get("rails_held")) for sample in samples]
    if not all(held):
        raise FitError(f"{held.count(False)} of the samples were fitted on their own bias rails, not the nominal's")
    try:
        for key, cell in samples[0]["cells"].items():
            result["cells"][key] = {name: spread([s["cells"][key]["params"][name] for s in samples], f"{key} {name}")
                                    for name in cell["params"]}

            # A plain inverter's limit on the side that does not bend is a shape parameter, so both limits
            # take the relative spread of their rail current instead.
            if cell["module"] == "octave_inv":
                for name, side in (("iup", "up"), ("idn", "down")):
                    currents = spread([s["cells"][key]["rail_current"][side] for s in samples], f"{key} rail current")
                    entry = result["cells"][key][name]
                    entry["sigma"] = abs(entry["mean"]) * currents["sigma"] / currents["mean"]
        for name in samples[0]["bias"]["params"]:
            result["bias"][name] = spread([s["bias"]["params"][name] for s in samples], f"bias {name}")
        for name in samples[0]["passives"]:
            result["passives"][name] = spread([s["passives"][name] for s in samples], name)
    except (KeyError, TypeError) as error:
        raise FitError(f"a sample lacks {error}") from None
    return result


def sample_files(folders):
    files = []
    for folder in folders:
        folder = Path(folder)
        found = [folder] if folder.is_file() else sorted(folder.rglob("params.json"))
        if not found:
            raise FitError(f"{folder} holds no params.json")
        files += found
    return files


# COMMAND

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m octave.fit")
    parser.add_argument("--out", help="folder for params.json and the block decks (default $SIGNOFF_DIR)")
    parser.add_argument("--sigma", nargs="+", metavar="RUN", help="write params_sigma.json from sample runs")
    arguments = parser.parse_args(argv)
    try:
        if arguments.sigma:
            result = sigma_of(sample_files(arguments.sigma))
            out = Path(arguments.out or ".")
            out.mkdir(parents=True, exist_ok=True)
            (out / "params_sigma.json").write_text(json.dumps(result, indent=1) + "\n")
            for key, params in result["cells"].items():
                for name, value in params.items():
                    print(f"sigma_{key}_{name} = {value['sigma']:.6g}")
            return 0

        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd, fin = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_FIN"))
        out = Path(arguments.out or environment("SIGNOFF_DIR"))
        nominal = None
        if os.environ.get(NOMINAL):
            try:
                nominal = json.loads(Path(os.environ[NOMINAL]).read_text())
                nominal = {name: nominal[name] for name in ("rails", "edge_scales", "edges", "tracking_rails", "bias")}
            except OSError as error:
                raise FitError(f"cannot read {os.environ[NOMINAL]}: {error.strerror}") from None
            except (json.JSONDecodeError, KeyError, TypeError) as error:
                raise FitError(f"{os.environ[NOMINAL]} is not a nominal fit: {error}") from None
        params = fit_all(header, netlist, vdd, fin, out / "fit", nominal)
        if os.environ.get("SIGNOFF_SEED"):
            params["seed"] = os.environ["SIGNOFF_SEED"]
        (out / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    except FitError as error:
        print(f"octave.fit: {error}", file=sys.stderr)
        return 1

    for key, cell in params["cells"].items():
        for name, value in cell["params"].items():
            print(f"fit_{key}_{name} = {value:.6g}")
    for name, value in params["bias"]["params"].items():
        print(f"fit_bias_{name} = {value:.6g}")
    for name, value in params["passives"].items():
        print(f"fit_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
