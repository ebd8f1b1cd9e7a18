import fcntl
import hashlib
import os
import re
import subprocess
from pathlib import Path

MARK = "@@"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
VALUE_LINE = re.compile(r"^@@\s+(\S+)\s+(\S+)\s*$")

# Finished runs, by the deck's text and the content of every file it names. ngspice on one thread gives
# the same log for the same deck, so a deck that another bench or sample has already run (the trim
# chains, the launches and the nominal parameters of each corner) is read back, not run again.
CACHE = Path(__file__).resolve().parent.parent / "build" / "ngspice_cache"
PATH_TOKEN = re.compile(r"[^\s'\"=]*/[^\s'\"=]+")


class SimulationError(RuntimeError):
    pass


def header_and_netlist():
    """The corner's model header and the leaf netlists that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text()


def report(name, value):
    """Emit one value from a .control block; the deck line is parsed back by read_values."""
    return f'echo "{MARK} {name} $&{name}"'


def read_values(text, expected):
    """Values that a deck echoed with report(), checked against the names it must have given."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line.strip())
        if not match:
            continue
        name, raw = match.groups()
        try:
            values[name] = float(raw)
        except ValueError:
            raise SimulationError(f"unparsed value for {name}: {raw!r}") from None
    absent = [name for name in expected if name not in values]
    if absent:
        raise SimulationError(f"missing values: {', '.join(absent[:8])}")
    return values


FATAL = re.compile(r"(error|failed|singular matrix|timestep too small|aborted)", re.IGNORECASE)


# A failed homotopy step is followed by the next one, and at last by a transient operating point.
HOMOTOPY = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)


def check_log(text):
    for line in text.splitlines():
        if HOMOTOPY.search(line):
            continue
        if FATAL.search(line) and "no error" not in line.lower():
            raise SimulationError(f"ngspice: {line.strip()}")


def spiceinit():
    """One thread, and the kit's compiled device models, which ngspice does not load by itself."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is unset")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for model in OSDI_MODELS:
        path = folder / model
        if not path.exists():
            raise SimulationError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


NODE_LINE = re.compile(r"^([A-Za-z_][^\s#=]*)\s+=\s+(\S+)\s*$")


def node_voltages(text):
    """Node voltages from the lines of 'print all' after an operating point; device-internal nodes
    and branch currents (names with #) are left out."""
    nodes = {}
    for line in text.splitlines():
        match = NODE_LINE.match(line.strip())
        if not match or match.group(1).startswith("n."):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"unparsed node voltage: {line.strip()!r}") from None
        if value != value:
            raise SimulationError(f"node {match.group(1)} is not a number")
        nodes[match.group(1)] = value
    return nodes


def run(deck, workdir, name, expected, minutes=30, cache=None):
    """Run one deck in batch mode in its own folder and return the reported values."""
    return read_values(run_log(deck, workdir, name, minutes, cache), expected)


def circuit_text(deck):
    """The deck without its title line and comment lines, which ngspice does not read. signoff names
    the bench in a comment of the netlist it hands over, so that the same circuit run by two benches
    differs only there."""
    return "\n".join(line for line in deck.splitlines()[1:] if not line.lstrip().startswith("*"))


def deck_key(deck, init, workdir):
    """Hash of the deck, its .spiceinit and the content of every file that either names (models,
    included netlists, the encoder's compiled file), so that a changed file is a new deck."""
    digest = hashlib.sha256()
    for text in (init, circuit_text(deck)):
        digest.update(text.encode())
        for token in sorted(set(PATH_TOKEN.findall(text))):
            path = Path(workdir) / token
            if path.is_file():
                digest.update(token.encode())
                digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def run_log(deck, workdir, name, minutes=30, cache=None):
    """Run one deck in batch mode in its own folder and return its checked log.

    A deck that has already run cleanly, here or in another bench, gives that run's log. The first
    caller of a deck holds its lock while it runs, so a second caller waits rather than running it
    again; a failed run is not kept, and the next caller runs the deck itself.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = spiceinit()
    (workdir / ".spiceinit").write_text(init)
    path = workdir / f"{name}.cir"
    path.write_text(deck)
    cache = Path(cache or CACHE)
    cache.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck, init, workdir)
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = cache / f"{key}.log"
        if kept.is_file():
            log = kept.read_text()
            (workdir / f"{name}.log").write_text(log)
            (workdir / "cached").write_text(f"log read from {kept}, run first in "
                                            f"{(cache / f'{key}.from').read_text()}\n")
            check_log(log)
            return log
        log = _run(workdir, path, name, minutes)
        (cache / f"{key}.from").write_text(str(workdir))
        partial = cache / f"{key}.part"
        partial.write_text(log)
        partial.replace(kept)
        return log


def _run(workdir, path, name, minutes):
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}")
    check_log(log)
    return log
