"""Fingers of each extracted transistor merged into one multi-finger device, and the wiring put on the kit's
capacitance corner."""

import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s+(.*)$")
CAPACITOR = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")
# the kit's cparasitic scales wiring by the same parameter, so the extraction follows every cap corner
WIRING_CORNER = "scale={cap_cpara}"
SIZE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SIZE[match.group(2)]


def parameters(text):
    pairs = {}
    for item in text.split():
        name, _, number = item.partition("=")
        pairs[name.lower()] = value(number)
    return pairs


def joined(lines):
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] = result[-1].rstrip("\n") + " " + line[1:].strip()
        else:
            result.append(line.rstrip("\n"))
    return result


def cornered(line):
    """A plain capacitor line with the kit's wiring scale; a capacitor that carries more fails."""
    match = CAPACITOR.match(line.strip())
    if not match:
        raise ValueError(f"cannot read the capacitor line: {line.strip()}")
    value(match.group(4))
    return f"{line.strip()} {WIRING_CORNER}"


def merge(lines):
    groups = {}
    order = []
    kept = []
    shorted = 0
    for line in joined(lines):
        if line.strip()[:1] in ("C", "c"):
            kept.append(cornered(line))
            continue
        match = DEVICE.match(line.strip())
        if not match:
            if line.strip().startswith("X") and "sg13_" in line:
                raise ValueError(f"cannot read the device line: {line.strip()}")
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        size = parameters(rest)
        if "nf" in size or "m" in size or "ng" in size:
            raise ValueError(f"{name} already carries a multiplier: {line.strip()}")
        if drain == gate == source == bulk:
            shorted += 1
            continue
        others = tuple(sorted((k, v) for k, v in size.items() if k not in ("w", "l", "ad", "as", "pd", "ps")))
        # fingers of one schematic device share all of these; areas add on each side
        key = (model, round(size["l"] * 1e9), round(size["w"] * 1e9), gate, bulk, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "fingers": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        device = groups[key]
        device["fingers"] += 1
        same = drain == device["drain"]
        device["ad"] += size.get("ad" if same else "as", 0.0)
        device["as"] += size.get("as" if same else "ad", 0.0)
        device["pd"] += size.get("pd" if same else "ps", 0.0)
        device["ps"] += size.get("ps" if same else "pd", 0.0)

    merged = []
    for number, key in enumerate(order):
        model, length, width, gate, bulk, _, others = key
        device = groups[key]
        fingers = device["fingers"]
        merged.append(
            f"Xf{number} {device['drain']} {gate} {device['source']} {bulk} {model} "
            f"w={width * fingers / 1000:g}u l={length / 1000:g}u ng={fingers} "
            f"ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p "
            f"pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u"
            + "".join(f" {name}={amount:g}" for name, amount in others))

    ends = max(i for i, line in enumerate(kept) if line.strip().lower().startswith(".ends"))
    return kept[:ends] + merged + kept[ends:], sum(g["fingers"] for g in groups.values()), len(order), shorted


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    result, fingers, devices, shorted = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(result) + "\n")
    print(f"{fingers} fingers merged into {devices} devices, {shorted} shorted dummies dropped: {target}")


if __name__ == "__main__":
    main()
