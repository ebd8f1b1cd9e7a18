import math
import re

from agrvernier.ngspice import SimulationError

MOS_SECTION = re.compile(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)(mos_[a-z]{2})(_mismatch)?\s*$",
                         re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"(?<=\s)seed\s*=\s*\d+", re.IGNORECASE)
MOS_INSTANCE = re.compile(r"^(X\S+)\s.*\bsg13_(?:lv|hv)_(?:n|p)mos\b", re.IGNORECASE)


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch twin of each MOS section and a fixed seed."""
    header, count = MOS_SECTION.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", header)
    if count == 0:
        raise SimulationError("no MOS corner section in the header")
    header, seeded = SEED.subn(f"seed={int(seed)}", header)
    if not seeded:
        header = f"{header.rstrip()}\n.option seed={int(seed)}"
    return header.rstrip() + "\n"


def nominal_header(header):
    """The corner's header with every MOS section back on its nominal model."""
    header, count = MOS_SECTION.subn(lambda match: f"{match.group(1)}{match.group(2)}", header)
    if count == 0:
        raise SimulationError("no MOS corner section in the header")
    return header


def subcircuit(netlist, cell):
    """Start and end line index of one subcircuit in a netlist."""
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"^\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise SimulationError(f"no subcircuit {cell}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"^\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise SimulationError(f"subcircuit {cell} has no .ends")
    return lines, start, end


def transistors(netlist, cell):
    """Names of the MOS instances of one subcircuit, in netlist order."""
    lines, start, end = subcircuit(netlist, cell)
    names = []
    for line in lines[start + 1:end]:
        match = MOS_INSTANCE.match(line)
        if match:
            names.append(match.group(1).upper())
    return names


def check_groups(names, groups):
    """Every transistor of the cell in exactly one group, and no group naming a missing one."""
    seen = {}
    for group, members in groups.items():
        for member in members:
            member = member.upper()
            if member in seen:
                raise SimulationError(f"{member} is in groups {seen[member]} and {group}")
            seen[member] = group
    unknown = sorted(set(seen) - set(names))
    if unknown:
        raise SimulationError(f"groups name transistors the cell lacks: {', '.join(unknown)}")
    left = [name for name in names if name not in seen]
    if left:
        raise SimulationError(f"transistors in no group: {', '.join(left)}")


def quiet(netlist, cell, keep):
    """The netlist with mismatch turned off (mm_ok=0) on every transistor of the cell not in keep."""
    keep = {name.upper() for name in keep}
    lines, start, end = subcircuit(netlist, cell)
    for i in range(start + 1, end):
        match = MOS_INSTANCE.match(lines[i])
        if match and match.group(1).upper() not in keep:
            lines[i] = f"{lines[i]} mm_ok=0"
    return "\n".join(lines) + "\n"


def _signature(line):
    """What an instance is: model, gate, the drain and source as a pair, bulk, width and length."""
    fields = line.split()
    if len(fields) < 6:
        raise SimulationError(f"a transistor line too short to read: {line}")
    drain, gate, source, bulk, model = fields[1:6]
    sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line, re.IGNORECASE))
    if set(sizes) != {"w", "l"}:
        raise SimulationError(f"no w and l on: {line}")
    return model.lower(), gate, frozenset((drain, source)), bulk, sizes["w"].lower(), sizes["l"].lower()


def schematic_names(netlist, schematic, cell):
    """The netlist with each transistor of the cell under the name of its schematic twin.

    An extracted cell numbers its devices in drawing order; the twin is the schematic device with the
    same model, gate, drain and source, bulk, width and length. Devices that agree in all of these are
    interchangeable and take the twins' names in order. A device with no twin, or a twin left over,
    is an error."""
    twins = {}
    lines, start, end = subcircuit(schematic, cell)
    for line in lines[start + 1:end]:
        match = MOS_INSTANCE.match(line)
        if match:
            twins.setdefault(_signature(line), []).append(match.group(1).upper())
    lines, start, end = subcircuit(netlist, cell)
    for i in range(start + 1, end):
        match = MOS_INSTANCE.match(lines[i])
        if not match:
            continue
        names = twins.get(_signature(lines[i]))
        if not names:
            raise SimulationError(f"{match.group(1)} has no twin in the schematic of {cell}")
        lines[i] = names.pop(0) + lines[i][len(match.group(1)):]
    left = sorted(name for names in twins.values() for name in names)
    if left:
        raise SimulationError(f"schematic transistors with no drawn twin: {', '.join(left)}")
    return "\n".join(lines) + "\n"


def renamed(netlist, cell, name):
    """One subcircuit alone, under another name."""
    lines, start, end = subcircuit(netlist, cell)
    block = lines[start:end + 1]
    block[0] = re.sub(rf"^(\.subckt\s+){cell}(\s)", rf"\g<1>{name}\g<2>", block[0], flags=re.IGNORECASE)
    return "\n".join(block) + "\n"


def stage_pairs(fast, slow):
    """Delay difference (slow minus fast) of each stage pair from the line arrivals, cell 0 first."""
    if len(fast) != len(slow) or len(fast) < 2:
        raise SimulationError("stage pairs need equal arrival lists of two or more cells")
    return [(slow[k] - slow[k - 1]) - (fast[k] - fast[k - 1]) for k in range(1, len(fast))]


def tap_paths(fast, slow, stop_tap, start_tap):
    """Tap path difference (start minus stop) of each cell, line node to arbiter input."""
    if not len(fast) == len(slow) == len(stop_tap) == len(start_tap) or not fast:
        raise SimulationError("tap paths need equal, non-empty arrival lists")
    return [(start_tap[k] - slow[k]) - (stop_tap[k] - fast[k]) for k in range(len(fast))]


def deviations(values, nominal):
    """Each sample's value less the nominal value of the same position."""
    if len(values) != len(nominal):
        raise SimulationError(f"{len(values)} values against {len(nominal)} nominal ones")
    return [value - reference for value, reference in zip(values, nominal)]


def sigma(values):
    """Sample standard deviation about the mean."""
    values = list(values)
    if len(values) < 2:
        raise SimulationError("a sigma needs two or more values")
    if any(not math.isfinite(value) for value in values):
        raise SimulationError("a value is not finite")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def shares(group_sigmas, total):
    """Each group's share of the total variance, in percent."""
    if total <= 0:
        raise SimulationError("the total sigma must be positive")
    return {group: 100.0 * (value / total) ** 2 for group, value in group_sigmas.items()}


def trimmed_code(steps, target):
    """The code whose step lies nearest the target; a tie goes to the lower code."""
    if not steps:
        raise SimulationError("no steps to trim from")
    return min(sorted(steps), key=lambda code: abs(steps[code] - target))


def interpolated_code(step_low, step_high, target, low=0, high=15):
    """The code where a straight line through the end steps meets the target, held in range."""
    if step_low == step_high:
        raise SimulationError("the end steps are equal, so the trim has no gain")
    code = low + (step_low - target) / (step_low - step_high) * (high - low)
    return min(high, max(low, round(code)))
