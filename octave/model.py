"""The LO generator written with the behavioural inverter cells, and its agreement with the transistors."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from octave.measure import NODES, OUTPUTS, SUPPLY, MeasureError, measure, positive_number, read_columns

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "lo.sp"

RECEIVER_CELLS = ["rx_first", "rx_gain", "rx_split", "rx_comp", "rx_out", "rx_latch"]
SEED_CELLS = ["seed1", "seed2"]
STAGE_CELLS = ["invl", "invr", "invc"]
DRIVER_CELLS = ["drv1", "drv2", "drv3"]
CELLS = RECEIVER_CELLS + SEED_CELLS + STAGE_CELLS + DRIVER_CELLS
PASSIVES = ["rx_coupling_c", "rx_bottom_c", "rx_feedback_r", "rx_pass_r", "mixer_gate_c", "mixer_wire_c", "mixer_wire_r"]
BIAS_MODULE = "octave_bias_model"

STAGES = 7
PHASES = 8
RING = 3
COMPLEMENT = 4
TRUE_SEEDS = (7, 0, 1, 2)  # inputs 2 and 6 lie between the polarities, 2 takes the true one
RECEIVER_WIRE = "15f"
NODE_WIRE = "4f"

MEASURED = 4
CASCADE_PERIODS = 6
# The bias needs no settling. The receiver's coupling capacitor still drifts through its feedback resistor, which
# moves max |phi_k| by 0.02 degrees between 20 and 80 ns at tt and 860 MHz.
MODEL_SETTLE = 30e-9
STEPS_PER_PERIOD = 150
STAGE_NODES = [f"xdut.seed{node}" for node in range(PHASES)]
STAGE_NODES += [f"xdut.xcascade.s{stage}_{node}" for stage in range(1, STAGES) for node in range(PHASES) if stage != 4]
STAGE_NODES += [f"xdut.node{node}" for node in range(PHASES)]

KIT_OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
SPICE_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
MODEL_NODE = re.compile(r"^(in[0-7]|s[1-6]_[0-7]|out[0-7])$")


class ModelError(Exception):
    pass


# NODE NAMES

def stage_node(stage, node):
    """Name of stage s node i inside the cascade, as the extracted netlist spells it."""
    node %= PHASES
    if stage == 0:
        return f"in{node}"
    if stage == STAGES:
        return f"out{node}"
    return f"s{stage}_{node}"


# EXTRACTED CAPACITANCES

def logical_lines(text):
    """Lines of a SPICE text with continuations joined, as (first line number, text)."""
    joined = []
    for number, line in enumerate(text.split("\n"), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def subcircuit_lines(text, name):
    """Lines inside .subckt name ... .ends."""
    body, inside = [], False
    for number, line in logical_lines(text):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if inside or body:
                raise ModelError(f"subcircuit {name} is defined twice")
            inside = True
        elif inside and words[0] == ".ends":
            return body
        elif inside:
            body.append((number, line))
    raise ModelError(f"no complete subcircuit {name} in the netlist")


def cascade_capacitors(text, scale="{cap_cpara}"):
    """[(name, node, node, value)] of the extracted cascade's wiring, mapped onto the model's nodes.

    A capacitor to a device-internal node, a rail or a bias rail goes to ground, one between two such
    nodes has nothing left to load and is dropped.
    """
    capacitors = []
    for number, line in subcircuit_lines(text, "octave_cascade"):
        if line.startswith("*") or line[0] not in "cC":
            continue
        words = line.split()
        if len(words) not in (4, 5):
            raise ModelError(f"netlist line {number} is not a capacitor with two nodes and a value: {line}")
        name, first, second, value = words[:4]
        if not SPICE_NUMBER.match(value):
            raise ModelError(f"netlist line {number} has no capacitance value: {line}")
        if len(words) == 5 and words[4].replace(" ", "").lower() != f"scale={scale}".lower():
            raise ModelError(f"netlist line {number} has a scale other than {scale}: {line}")
        if len(words) == 4:
            raise ModelError(f"netlist line {number} does not follow the capacitance corner: {line}")
        first, second = (node if MODEL_NODE.match(node.lower()) else "0" for node in (first.lower(), second.lower()))
        if first == "0" and second == "0":
            continue
        capacitors.append((name, first, second, value))
    if not capacitors:
        raise ModelError("the extracted cascade holds no wiring capacitor on a corrector node")
    return capacitors


# MODEL IP NETLIST

def model_card(name, module, params):
    values = " ".join(f"{key}={value:.8g}" for key, value in params.items())
    return f".model {name} {module} {values}"


def model_netlist(params, capacitors, fin, draws=None):
    """The model IP as subcircuit octave_top_model (lo_in lo0..lo7 vdd vss), with its .model cards.

    draws maps an instance name to its own parameters (a mismatch sample); other instances share their cell's card.
    """
    draws = draws or {}
    missing = [cell for cell in CELLS if cell not in params["cells"]]
    missing += [name for name in PASSIVES if name not in params["passives"]]
    if missing:
        raise ModelError(f"the parameters hold no {', '.join(missing)}")
    cards = []
    for cell in CELLS:
        entry = params["cells"][cell]
        cards.append(model_card(f"m_{cell}", entry["module"], entry["params"]))
    bias = dict(params["bias"]["params"], fin=fin)
    cards.append(model_card("m_bias", params["bias"].get("module", BIAS_MODULE), bias))
    passive = params["passives"]
    used = set()

    def inverter(instance, cell, *nodes):
        used.add(instance)
        model = f"m_{cell}"
        if instance in draws:
            model = f"m_{instance}"
            cards.append(model_card(model, params["cells"][cell]["module"], draws[instance]))
        return f"{instance} {' '.join(nodes)} {model}"

    receiver = [
        ".subckt octave_rx_model in outp outn vdd vss",
        f"cbottom in vss {passive['rx_bottom_c']:.8g}",
        f"ccouple in gate {passive['rx_coupling_c']:.8g}",
        inverter("nrx_first", "rx_first", "gate", "fb", "vdd", "vss"),
        f"rfeedback fb gate {passive['rx_feedback_r']:.8g}",
        inverter("nrx_gain", "rx_gain", "fb", "mid", "vdd", "vss"),
        inverter("nrx_split", "rx_split", "mid", "split", "vdd", "vss"),
        f"rpass split truemid {passive['rx_pass_r']:.8g}",
        inverter("nrx_outp", "rx_out", "truemid", "outp", "vdd", "vss"),
        inverter("nrx_comp", "rx_comp", "split", "compmid", "vdd", "vss"),
        inverter("nrx_outn", "rx_out", "compmid", "outn", "vdd", "vss"),
        inverter("nrx_latch1", "rx_latch", "truemid", "compmid", "vdd", "vss"),
        inverter("nrx_latch2", "rx_latch", "compmid", "truemid", "vdd", "vss"),
        inverter("nrx_latch3", "rx_latch", "outp", "outn", "vdd", "vss"),
        inverter("nrx_latch4", "rx_latch", "outn", "outp", "vdd", "vss"),
        ".ends octave_rx_model",
    ]

    cascade = [f".subckt octave_cascade_model {' '.join(stage_node(0, i) for i in range(PHASES))} "
               f"{' '.join(stage_node(STAGES, i) for i in range(PHASES))} iunit vdd vss"]
    for stage in range(1, STAGES + 1):
        cascade.append(f"* stage {stage}")
        for i in range(PHASES):
            out = stage_node(stage, i)
            cascade.append(inverter(f"nl{stage}_{i}", "invl", stage_node(stage - 1, i), out, "iunit", "vdd", "vss"))
            cascade.append(inverter(f"nr{stage}_{i}", "invr", stage_node(stage, i + RING), out, "iunit", "vdd", "vss"))
            cascade.append(inverter(f"nc{stage}_{i}", "invc", stage_node(stage, i + COMPLEMENT), out, "iunit", "vdd", "vss"))
    cascade.append("* extracted wiring")
    cascade += [f"{name} {first} {second} {value} scale={{cap_cpara}}" for name, first, second, value in capacitors]
    cascade.append(".ends octave_cascade_model")

    top = [
        ".subckt octave_top_model lo_in " + " ".join(OUTPUTS) + " vdd vss",
        "xrx lo_in outp outn vdd vss octave_rx_model",
        f"xwire_outp outp vss cparasitic c={RECEIVER_WIRE}",
        f"xwire_outn outn vss cparasitic c={RECEIVER_WIRE}",
    ]
    for k in range(PHASES):
        source = "outp" if k in TRUE_SEEDS else "outn"
        top.append(inverter(f"nseed{k}_1", "seed1", source, f"seedmid{k}", "vdd", "vss"))
        top.append(inverter(f"nseed{k}_2", "seed2", f"seedmid{k}", f"seed{k}", "vdd", "vss"))
    top.append("nbias iunit vdd vss m_bias")
    top.append("xcascade " + " ".join(f"seed{k}" for k in range(PHASES)) + " "
               + " ".join(f"node{k}" for k in range(PHASES)) + " iunit vdd vss octave_cascade_model")
    for k in range(PHASES):
        top.append(f"xwire_node{k} node{k} vss cparasitic c={NODE_WIRE}")
        top.append(inverter(f"ndrv{k}_1", "drv1", f"node{k}", f"drive{k}_1", "vdd", "vss"))
        top.append(inverter(f"ndrv{k}_2", "drv2", f"drive{k}_1", f"drive{k}_2", "vdd", "vss"))
        top.append(inverter(f"ndrv{k}_3", "drv3", f"drive{k}_2", f"lo{k}", "vdd", "vss"))
        top.append(f"rmixer{k} lo{k} mixergate{k} {passive['mixer_wire_r']:.8g}")
        top.append(f"cmixerwire{k} mixergate{k} vss {passive['mixer_wire_c']:.8g}")
        top.append(f"cmixergate{k} mixergate{k} vss {passive['mixer_gate_c']:.8g}")
    top.append(".ends octave_top_model")

    unknown = set(draws) - used
    if unknown:
        raise ModelError(f"mismatch draws for instances the model does not hold: {', '.join(sorted(unknown))}")
    return "\n".join(cards + [""] + receiver + [""] + cascade + [""] + top) + "\n"


def instances(netlist):
    """{instance: (cell, nodes)} of the model cells in a model netlist, for checks."""
    found = {}
    for line in netlist.split("\n"):
        words = line.split()
        if words and words[0].startswith("n") and words[-1].startswith("m_") and words[-1] != "m_bias":
            found[words[0]] = (words[-1][2:], words[1:-1])
    return found


def instance_cells(netlist):
    """{instance: cell} of every model cell instance, from the shared cards."""
    return {name: cell for name, (cell, _) in instances(netlist).items()}


# DECKS

def header_lines(header, fin, vin):
    """The corner's header with its fin and vin set to this run's point."""
    lines = []
    for line in Path(header).read_text().split("\n"):
        if re.match(r"^\.param\s+(fin|vin)\s*=", line.strip(), re.IGNORECASE):
            continue
        lines.append(line)
    return lines + [f".param fin={fin:.10g}", f".param vin={vin:.10g}"]


def model_deck(header, netlist_text, fin, vin, settle=MODEL_SETTLE, saves=()):
    period = 1 / fin
    step = period / STEPS_PER_PERIOD
    stop = settle + (CASCADE_PERIODS + MEASURED) * period
    start = stop - (MEASURED + 0.5) * period
    vectors = [f"v({name})" for name in OUTPUTS] + [SUPPLY] + [f"v({name})" for name in NODES] + [f"v({name})" for name in saves]
    return "\n".join([
        "* octave_top_model from the behavioural cells",
        *header_lines(header, fin, vin),
        "",
        netlist_text,
        "* SUPPLY AND SOURCE",
        "vdd vdd 0 {vdd}",
        "vsource source 0 sin(0 {vin/2} {fin})",
        "rsource source lo_in 50",
        "xdut lo_in " + " ".join(OUTPUTS) + " vdd 0 octave_top_model",
        "",
        ".options reltol=1e-3",
        f".tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}",
        ".save " + " ".join(vectors),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "run",
        "wrdata lo.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])


def defined_subcircuits(text):
    return {words[1].lower() for _, line in logical_lines(text) if len(words := line.split()) > 1 and words[0].lower() == ".subckt"}


def expand(path, skip, seen):
    """A circuit file with its .include lines expanded, leaving out subcircuits that the netlist defines."""
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    lines, dropping = [], False
    for line in path.read_text().split("\n"):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            lines += expand(path.parent / words[1].strip("\"'"), skip, seen)
            continue
        if keyword == ".subckt" and words[1].lower() in skip:
            dropping = True
        if not dropping and words and not line.startswith("*"):
            lines.append(line)
        if keyword == ".ends" and dropping:
            dropping = False
    return lines


def transistor_deck(header, netlist, vdd, fin, vin, saves=()):
    """benches/lo.sp at this point, built as signoff builds it: header, netlist, subcircuits and the bench's body."""
    skip = defined_subcircuits(Path(netlist).read_text())
    seen = set()
    subcircuits, body = [], []
    bench = BENCH.read_text().split("\n")
    for line in bench[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            subcircuits += expand(BENCH.parent / words[1].strip("\"'"), skip, seen)
        elif words and words[0].lower() == ".end":
            continue
        else:
            body.append(line)
    if saves:
        extra = " ".join(f"v({name})" for name in saves)
        body = [f"{line} {extra}" if re.match(r"^\s*(\.save|wrdata)\s", line, re.IGNORECASE) else line for line in body]
    return "\n".join([
        bench[0],
        *Path(header).read_text().rstrip("\n").split("\n"),
        f".include {netlist}",
        *subcircuits,
        *body,
        f".param vdd={vdd:.10g}",
        f".param fin={fin:.10g}",
        f".param vin={vin:.10g}",
        ".end",
        "",
    ])


# RUNS

def kit_osdi(header):
    """The kit's compiled device models, found beside the model libraries that the header loads."""
    for line in Path(header).read_text().split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".lib":
            folder = Path(words[1]).parent.parent / "osdi"
            paths = [folder / name for name in KIT_OSDI]
            missing = [str(path) for path in paths if not path.is_file()]
            if missing:
                raise ModelError(f"the kit has no {', '.join(missing)}")
            return paths
    raise ModelError(f"{header} loads no model library")


def write_spiceinit(folder, osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


class Run:
    """One ngspice run of a deck in its own folder."""

    def __init__(self, folder, deck, osdi):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for old in ("lo.txt", "run.log"):
            Path(self.folder, old).unlink(missing_ok=True)
        Path(self.folder, "run.sp").write_text(deck)
        write_spiceinit(self.folder, osdi)
        self.log = open(self.folder / "run.log", "w")
        self.started = time.time()
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=self.log,
                                        stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))

    def wait(self, required):
        code = self.process.wait()
        self.log.close()
        self.seconds = time.time() - self.started
        text = Path(self.folder, "run.log").read_text(errors="replace")
        failures = [line for line in text.split("\n")
                    if re.search(r"\berror\b|timestep too small|aborted|no such", line, re.IGNORECASE)
                    and "error(s)" not in line.lower()]
        if code != 0 or failures:
            detail = failures[0].strip() if failures else f"exit status {code}"
            raise ModelError(f"ngspice failed in {self.folder}: {detail}")
        return read_columns(self.folder / "lo.txt", required)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_model(folder, header, params, capacitors, osdi, vdd, fin, vin, draws=None, settle=MODEL_SETTLE, saves=()):
    """Figures of the model IP at one point, and its columns."""
    netlist = model_netlist(params, capacitors, fin, draws)
    deck = model_deck(header, netlist, fin, vin, settle, saves)
    columns = Run(folder, deck, kit_osdi(header) + list(osdi)).wait((*OUTPUTS, SUPPLY, *saves))
    return measure(columns, fin, vdd), columns


# STAGE PHASES

def stage_phases(columns, fin, vdd, stage):
    """Mean rising-edge phase of each node of a stage against node 0, in degrees, over the last periods."""
    from octave.measure import crossings, mean_phase
    time_axis = columns["time"]
    start = time_axis[-1] - MEASURED / fin
    phases = []
    for node in range(PHASES):
        if stage == 0:
            name = f"xdut.seed{node}"
        elif stage == STAGES:
            name = f"xdut.node{node}"
        else:
            name = f"xdut.xcascade.{stage_node(stage, node)}"
        rises = [t for t in crossings(time_axis, columns[name], vdd / 2, True) if t >= start]
        if not rises:
            raise ModelError(f"{name} has no rising edge in the last {MEASURED} periods")
        phases.append(mean_phase(rises, fin, 0) * 360)
    return [((value - phases[0] + 180) % 360) - 180 for value in phases]


# COMMAND

def load_fit():
    try:
        from octave import fit
    except ImportError as error:
        raise ModelError(f"octave.fit cannot be loaded: {error}") from None
    return fit


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set, run the command as a signoff bench")
    return value


def bench_default(name):
    """A parameter's value on the lo bench's own .param line, for a row that sets no point."""
    for line in BENCH.read_text().split("\n"):
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                key, _, value = word.partition("=")
                if key.lower() == name:
                    return value
    raise ModelError(f"{BENCH.name} sets no {name}")


def summary(prefix, figures):
    duty = figures["duty_pct"]
    lines = [f"{prefix}_phi{k}_deg = {value:.4f}" for k, value in enumerate(figures["phi_deg"])]
    lines += [
        f"{prefix}_phase_error_deg = {figures['phase_error_deg']:.4f}",
        f"{prefix}_hr3_db = {figures['hr3_db']:.4f}",
        f"{prefix}_hr5_db = {figures['hr5_db']:.4f}",
        f"{prefix}_duty_min_pct = {min(duty):.4f}",
        f"{prefix}_duty_max_pct = {max(duty):.4f}",
        f"{prefix}_power_mw = {figures['power_mw']:.5f}",
        f"{prefix}_outputs_ok = {figures['outputs_ok']}",
    ]
    if "node_swing_pct" in figures:
        lines.append(f"{prefix}_node_swing_pct = {figures['node_swing_pct']:.4f}")
    return lines


def fitted_lines(params):
    lines = [f"fit_bias_{name} = {value:.6g}" for name, value in params["bias"]["params"].items() if name != "fin"]
    for cell in CELLS:
        lines += [f"fit_{cell}_{name} = {value:.6g}" for name, value in params["cells"][cell]["params"].items()]
    lines += [f"fit_{name} = {params['passives'][name]:.6g}" for name in PASSIVES]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m octave.model", description=__doc__)
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--params", help="fitted parameters to use in place of a fit (params.json)")
    parser.add_argument("--settle", type=float, default=MODEL_SETTLE, help="settling time of the model run in s")
    parser.add_argument("--stages", action="store_true", help="save every stage node of both runs and print their phases")
    parser.add_argument("--no-transistors", action="store_true", help="run the model alone")
    args = parser.parse_args(argv)
    transistors = None
    try:
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        vdd = positive_number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        fin = positive_number(os.environ.get("SIGNOFF_FIN") or bench_default("fin"), "fin")
        vin = positive_number(os.environ.get("SIGNOFF_VIN") or bench_default("vin"), "vin")
        folder = Path(args.out or environment("SIGNOFF_DIR")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        capacitors = cascade_capacitors(netlist.read_text())
        saves = STAGE_NODES if args.stages else ()

        # The transistor run takes longest and needs no fit, so it is started first and runs alongside the fit.
        if not args.no_transistors:
            deck = transistor_deck(header, netlist, vdd, fin, vin, saves)
            transistors = Run(folder / "transistors", deck, kit_osdi(header))

        # cells and their fit
        fit = load_fit()
        osdi = fit.compile_models(folder / "osdi")
        if args.params:
            params = json.loads(Path(args.params).read_text())
        else:
            params = fit.fit_all(str(header), str(netlist), vdd, fin, str(folder / "fit"))
        Path(folder, "params.json").write_text(json.dumps(params, indent=1) + "\n")
        print("\n".join(fitted_lines(params)), flush=True)

        # model
        before = child_cpu_seconds()
        model, model_columns = run_model(folder / "model", header, params, capacitors, osdi.values(), vdd, fin, vin,
                                         settle=args.settle, saves=saves)
        model_cpu = child_cpu_seconds() - before
        print("\n".join(summary("model", model)), flush=True)
        print(f"model run: {model_cpu:.1f} s of CPU", file=sys.stderr)

        if transistors is not None:
            before = child_cpu_seconds()
            transistor_columns = transistors.wait((*OUTPUTS, SUPPLY, *saves))
            reference = measure(transistor_columns, fin, vdd)
            print("\n".join(summary("transistor", reference)))
            print(f"agreement_deg = {abs(model['phase_error_deg'] - reference['phase_error_deg']):.4f}")
            print(f"transistor run: {child_cpu_seconds() - before:.1f} s of CPU", file=sys.stderr)
            if args.stages:
                for stage in range(STAGES + 1):
                    ours = stage_phases(model_columns, fin, vdd, stage)
                    theirs = stage_phases(transistor_columns, fin, vdd, stage)
                    difference = [(a - b + 180) % 360 - 180 for a, b in zip(ours, theirs)]
                    print(f"stage {stage} model - transistors: " + " ".join(f"{value:+.2f}" for value in difference),
                          file=sys.stderr)
        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"whole command: {child_cpu_seconds() + own.ru_utime + own.ru_stime:.1f} s of CPU", file=sys.stderr)
    except (ModelError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"Error: octave.model: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        if type(error).__module__.startswith("octave"):
            print(f"Error: octave.model: {error}", file=sys.stderr)
            return 1
        raise
    finally:
        if transistors is not None and transistors.process.poll() is None:
            transistors.process.kill()
            transistors.process.wait()
    return 0


if __name__ == "__main__":
    sys.exit(main())
