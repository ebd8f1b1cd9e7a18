import argparse
import re
import sys
from collections import Counter, namedtuple
from pathlib import Path

LEAVES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh", "rsil", "cparasitic"}
WIRE_LOADS = {"cparasitic"}                 # estimated in the schematic, replaced by extraction
MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
PARASITICS = "crlk"                         # first letters of extracted R, C, L and K elements
TOLERANCE = 0.01
LISTED = 20

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?$")

Element = namedtuple("Element", "name nodes model params where")
Device = namedtuple("Device", "name model w l ng")


class DeviceError(ValueError):
    pass


def leaf(model):
    return model in LEAVES or model.startswith("sg13_hv_")


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise DeviceError(f"{where}: cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def size(text, where):
    """A width or length in metres."""
    metres = number(text, where)
    if metres <= 0:
        raise DeviceError(f"{where}: size {text!r} is not positive")
    # A bare size of a millimetre or more can only be in microns, as Magic writes it with scaling on.
    if NUMBER.match(text).group(2) is None and metres >= 1e-3:
        metres *= 1e-6
    return metres


def count(text, where):
    value = number(text, where)
    if value < 1 or value != int(value):
        raise DeviceError(f"{where}: {text!r} is not a whole count")
    return int(value)


# READING

def statements(text, source):
    """Line number and text of each statement, lower case, with comments dropped and continuations joined."""
    joined = []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)[$;].*$", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise DeviceError(f"{source}:{line_number}: continuation with nothing to continue")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([line_number, line])
    return [(line_number, re.sub(r"\s*=\s*", "=", line)) for line_number, line in joined]


def element(words, where):
    """An X or M line. The model is the last word ahead of the first parameter."""
    named = [i for i, word in enumerate(words) if "=" in word]
    first = named[0] if named else len(words)
    if any("=" not in word for word in words[first:]) or first < 3:
        raise DeviceError(f"{where}: cannot read device line {' '.join(words)!r}")
    params = dict(word.split("=", 1) for word in words[first:])
    if any(not key or not value for key, value in params.items()):
        raise DeviceError(f"{where}: empty parameter in {' '.join(words)!r}")
    return Element(words[0], words[1:first - 1], words[first - 1], params, where)


def parse(text, source):
    """Subcircuits by name, as ports and elements, and the elements outside every subcircuit."""
    subcircuits, top = {}, []
    current = None
    for line_number, line in statements(text, source):
        where = f"{source}:{line_number}"
        words = line.split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise DeviceError(f"{where}: nested or unnamed .subckt")
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = subcircuits[name] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise DeviceError(f"{where}: .ends without .subckt")
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            continue
        elif keyword[0] in "xm":
            (current[1] if current else top).append(element(words, where))
        elif keyword[0] not in PARASITICS:
            raise DeviceError(f"{where}: cannot read line {line!r}")
    if current is not None:
        raise DeviceError(f"{source}: .subckt {name} has no .ends")
    return subcircuits, top


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeviceError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, path)


# FLATTENING

def device(item, name):
    if MOS.match(item.model) and len(item.nodes) != 4:
        raise DeviceError(f"{item.where}: {item.model} {item.name} has {len(item.nodes)} nodes, not 4")
    if "w" not in item.params or "l" not in item.params:
        raise DeviceError(f"{item.where}: {item.model} {item.name} has no w or l")
    return Device(name, item.model, size(item.params["w"], item.where), size(item.params["l"], item.where),
                  count(item.params.get("ng", "1"), item.where))


def flatten(subcircuits, elements, prefix="", within=()):
    """Kit devices under a list of elements, with subcircuits expanded and m copies repeated."""
    devices = []
    for item in elements:
        name = prefix + item.name
        copies = count(item.params.get("m", "1"), item.where)
        if item.model in WIRE_LOADS:
            continue
        if leaf(item.model):
            devices += [device(item, name)] * copies
            continue
        if item.model not in subcircuits:
            raise DeviceError(f"{item.where}: subcircuit {item.model} of {name} is not defined")
        if item.model in within:
            raise DeviceError(f"{item.where}: subcircuit {item.model} instantiates itself")
        ports, body = subcircuits[item.model]
        if len(item.nodes) != len(ports):
            raise DeviceError(f"{item.where}: {name} has {len(item.nodes)} nodes, {item.model} has {len(ports)} ports")
        devices += flatten(subcircuits, body, name + ".", within + (item.model,)) * copies
    return devices


def devices(path, includes=(), cell=None, exact=True):
    """Kit devices of the cell, or, when the netlist lacks it and exact is off, of its top level or its one root."""
    subcircuits, top = read(path)
    own = list(subcircuits)
    for include in includes:
        subcircuits = {**read(include)[0], **subcircuits}
    used = {item.model for ports, body in subcircuits.values() for item in body}
    roots = [name for name in own if name not in used]

    if cell in subcircuits:
        elements = subcircuits[cell][1]
    elif cell and exact:
        raise DeviceError(f"{path}: no subcircuit {cell}")
    elif top:
        elements = top
    elif len(roots) == 1:
        elements = subcircuits[roots[0]][1]
    else:
        raise DeviceError(f"{path}: no devices outside a subcircuit, and no single top subcircuit")
    return flatten(subcircuits, elements)


# COMPARISON
# LVS merges parallel devices before it compares, so it cannot see whether each schematic instance was
# drawn as a device of its own. Every extracted device draws its own mismatch in simulation, so counts
# and sizes are compared here without merging.

def same(one, other, tolerance):
    return (one.model == other.model and one.ng == other.ng
            and abs(one.w - other.w) <= tolerance * one.w and abs(one.l - other.l) <= tolerance * one.l)


def unmatched(schematic, extracted, tolerance=TOLERANCE):
    """Devices of either side that find no partner of the same model, finger count and size on the other."""
    left = sorted(extracted, key=lambda item: (item.w, item.l))
    missing = []
    for item in sorted(schematic, key=lambda item: (item.w, item.l)):
        partner = next((i for i, other in enumerate(left) if same(item, other, tolerance)), None)
        if partner is None:
            missing.append(item)
        else:
            del left[partner]
    return missing, left


def sizes(devices):
    """Counts of each w/l in microns, with fingers where there are several."""
    counts = Counter(f"{item.w * 1e6:.4g}/{item.l * 1e6:.4g}" + (f" ng={item.ng}" if item.ng > 1 else "")
                     for item in sorted(devices, key=lambda item: (item.w, item.l, item.ng)))
    return ", ".join(f"{total}x {key}" for key, total in counts.items())


def describe(item):
    return f"{item.name} {item.model} w={item.w * 1e6:.4g}u l={item.l * 1e6:.4g}u ng={item.ng}"


def report(schematic, extracted, tolerance=TOLERANCE):
    """One line for each model, then the devices that differ, and whether the two sides agree."""
    missing, extra = unmatched(schematic, extracted, tolerance)
    differing = {item.model for item in missing + extra}
    lines = []
    for model in sorted({item.model for item in schematic + extracted}):
        ours = [item for item in schematic if item.model == model]
        theirs = [item for item in extracted if item.model == model]
        verdict = "FAIL" if model in differing else "ok"
        lines.append(f"{verdict:4} {model}: schematic {len(ours)} ({sizes(ours)}), "
                     f"extracted {len(theirs)} ({sizes(theirs)})")
    for side, items in (("schematic", missing), ("extracted", extra)):
        lines += [f"     only in {side}: {describe(item)}" for item in items[:LISTED]]
        if len(items) > LISTED:
            lines.append(f"     only in {side}: {len(items) - LISTED} more")
    if not schematic:
        lines.append("FAIL no kit devices in the schematic")
    return lines, bool(schematic) and not differing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agrvernier.devices",
                                     description="Compare the kit devices of a schematic and of its extracted "
                                                 "netlist, model by model, in count, width, length and fingers.")
    parser.add_argument("schematic", help="SPICE netlist holding the top cell")
    parser.add_argument("extracted", help="flat extracted netlist")
    parser.add_argument("--include", action="append", default=[], help="netlist with subcircuits the schematic uses")
    parser.add_argument("--cell", help="top subcircuit (default: the schematic's one uninstantiated subcircuit)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="relative size tolerance")
    args = parser.parse_args(argv)

    try:
        schematic = devices(args.schematic, args.include, args.cell)
        extracted = devices(args.extracted, cell=args.cell, exact=False)
    except DeviceError as error:
        print(f"FAIL {error}")
        return 1
    lines, agree = report(schematic, extracted, args.tolerance)
    print("\n".join(lines))
    print("PASS" if agree else "FAIL")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
