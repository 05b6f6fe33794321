"""Area of the undrawn blocks, counted from their capacitors and devices."""

import re
import sys
from pathlib import Path

# Device lines of the kit's subcircuits: x<name> <nodes> <model> <parameters>
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
CAPACITOR = "cap_cmim"
RESISTORS = ("rhigh", "rppd", "rsil")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class AreaError(Exception):
    pass


def length(text):
    """Return a length in um from a SPICE value such as 25.5u."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(u|n|m)?", text.strip().lower())
    if not match:
        raise AreaError(f"unreadable length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def read_subcircuits(text):
    """Return {name: [(model, {parameter: value}), ...]} and {name: [instance, ...]}."""
    devices, instances, current = {}, {}, None
    lines = []
    for raw in text.splitlines():
        line = "" if raw.lstrip().startswith("*") else raw.split(";", 1)[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            lines.append(line.strip())
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1]
            devices[current], instances[current] = [], []
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("x"):
            parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            names = [field for field in fields[1:] if "=" not in field]
            if not names:
                raise AreaError(f"no model on line: {line}")
            model = names[-1].lower()
            if MOS.match(model) or model == CAPACITOR or model in RESISTORS:
                devices[current].append((model, parameters))
            elif model != "cparasitic":
                instances[current].append(names[-1])
    return devices, instances


def device_area(model, parameters):
    """Gate, plate or body area of one device in um2."""
    try:
        width, size = length(parameters["w"]), length(parameters["l"])
    except KeyError as missing:
        raise AreaError(f"{model} has no {missing.args[0]}") from None
    return width * size


def block_area(name, devices, instances, seen=()):
    """Return (capacitor um2, device um2) of a subcircuit and the blocks it holds."""
    if name not in devices:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"{name} holds itself")
    capacitors = sum(device_area(m, p) for m, p in devices[name] if m == CAPACITOR)
    others = sum(device_area(m, p) for m, p in devices[name] if m != CAPACITOR)
    for instance in instances[name]:
        if instance in devices:
            inner = block_area(instance, devices, instances, seen + (name,))
            capacitors, others = capacitors + inner[0], others + inner[1]
    return capacitors, others


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m baftrack.area CIRCUIT.sp ... -- BLOCK ...", file=sys.stderr)
        return 2
    split = argv.index("--") if "--" in argv else len(argv)
    files, blocks = argv[:split], argv[split + 1:]
    try:
        devices, instances = {}, {}
        for path in files:
            found = read_subcircuits(Path(path).read_text())
            devices.update(found[0])
            instances.update(found[1])
        total = 0.0
        for block in blocks or sorted(devices):
            capacitors, others = block_area(block, devices, instances)
            total += capacitors + others
            print(f"{block:>16}: {capacitors:10.0f} um2 of capacitors, {others:8.0f} um2 of devices")
        print(f"{'total':>16}: {total:10.0f} um2")
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
