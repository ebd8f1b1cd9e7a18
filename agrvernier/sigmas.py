import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from agrvernier import ngspice
from agrvernier.mismatch import (mismatch_header, quiet, renamed, schematic_names, sigma, stage_pairs, tap_paths,
                                 transistors)
from agrvernier.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
ARRAY = ROOT / "spice" / "vernier_array.spice"
SCHEMATIC = ROOT / "build" / "xschem" / "vernier_cell.spice"
CELL = "vernier_cell"
CAPTURE = "edge_capture"
ARBITER = ["XM17", "XM18", "XM19", "XM20", "XM21", "XM22", "XM23", "XM24",
           "XM25", "XM26", "XM27", "XM28"]
LEAST_INSTANCES = 8

# LINE CHAINS
# Along one long chain the nominal tap path falls by about 2 ps while the start edge's lag grows, and
# the stage pairs shrink by 0.3 ps once the stop edge has left the chain, so the cells of one chain
# are not alike. Short chains side by side, each on its own rail, are alike position by position
# instead: the sigma is pooled about each position's mean, and no nominal run is needed.
POSITIONS = 8
CHAIN_STEP = "5p"                  # against 2 ps, pairs and taps move by 0.04 ps rms, the sigmas by 0.5%
CHAIN_END_NS = 0.3
CELL_NS = 0.13

# ARBITERS
# The balance delay is bisected in one session, so every halving sees the same mismatch draw. A
# nominal search on one quiet arbiter sets the centre of the others' narrow window. Within the last
# 1.5 ps interval the balance is interpolated, which leaves it within 0.01 ps of a bisection four
# times as fine, and a balance 4.5 ps or more from the centre is refused.
LAUNCH_PS = 100.0
EDGE_PS = 60.0
NOMINAL_WINDOW_PS = 80.0
NOMINAL_HALVINGS = 7
WINDOW_PS = 6.0
HALVINGS = 3
DECIDED_NS = 0.5
ARBITER_STEP = "5p"                # against 2 ps, every balance moves by 0.23 ps and the sigma by 1%

# INPUT PATHS
RISE_PS = 100.0
SOURCE_OHMS = 50
CLEAR_NS = 0.1
# The pin edge comes 0.4 ns after clear has fallen, as in the channel's conversions. At 0.2 ns the
# captures had not settled from reset at slow (ss, -40 C), which tripled the input offset's sigma.
PIN_NS = 0.6
OFFSET_END_NS = 1.1
OFFSET_STEP = "5p"                 # against 2 ps, the sigma moves by 1%


@dataclass(frozen=True)
class BlockSigmas:
    """One-sigma mismatch of each threshold term (ps) and the instances behind each."""
    pair_ps: float
    tap_ps: float
    arbiter_ps: float
    offset_ps: float
    pair_count: int
    tap_count: int
    arbiter_count: int
    offset_count: int


# SUPPLIES
def supply(suffix):
    """One rail resistor and one well filter per group of cells."""
    return [f"rrail{suffix} rail_source vddl{suffix} 1",
            f"rwell{suffix} well_source nwell{suffix} 1k",
            f"cwell{suffix} nwell{suffix} vddl{suffix} 10p"]


def sources(rail_v, well_v):
    return [f"vrail rail_source 0 {rail_v:.5f}", f"vwell well_source 0 {well_v:.5f}"]


def latch_nodesets(instances, rail_v):
    """Both latch nodes of each cell at the rail, as they sit with the lines low.

    Without them the operating point of a chain is not found; with more nodes the deck's operating
    point grows slow, because each nodeset's cost grows with the size of the deck."""
    guesses = [f"v({instance}.{node})={rail_v:.4f}" for instance in instances for node in ("na", "nb")]
    return [".nodeset " + " ".join(guesses[i:i + 8]) for i in range(0, len(guesses), 8)]


def pin_volts(header):
    """The pins' supply, from the corner header's vdd parameter."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{len(found)} vdd parameters in the header, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"vdd parameter {found[0]!r} is not a number") from None
    if not 0 < value < 2:
        raise SimulationError(f"vdd parameter {value} V is out of range")
    return value


def centring_load(array_text, node):
    """The array's T1 centring device on the stop line ahead of cell 1, moved onto another node."""
    found = [line for line in array_text.splitlines() if re.match(r"^xskew\s", line, re.IGNORECASE)]
    if len(found) != 1:
        raise SimulationError(f"{len(found)} centring devices in the array's netlist, one expected")
    fields = found[0].split()
    if fields[2] != "f0":
        raise SimulationError(f"the centring device's gate is on {fields[2]}, not f0")
    fields[2] = node
    return re.sub(r"\bvss\b", "0", " ".join(fields))


# CHAIN DECK
def chain_deck(header, cells, rail_v, well_v, chains, positions=POSITIONS):
    """Chains side by side, each two line-start cells, the measured cells and an end cell on its own
    rail, with both lines of every chain launched by one edge."""
    lines = ["Vernier cell chains under mismatch", header.rstrip(), cells.rstrip(), "",
             "* SUPPLIES", *sources(rail_v, well_v), "",
             "* LAUNCH", f"vedge edge 0 pwl(0 0 100p 0 200p {rail_v:.4f})"]
    instances = []
    for c in range(1, chains + 1):
        lines += ["", f"* CHAIN {c}", *supply(c),
                  f"rfast{c} edge fast_in{c} {SOURCE_OHMS}", f"rslow{c} edge slow_in{c} {SOURCE_OHMS}",
                  f"xlead1_{c} fast_in{c} fast_lead{c} slow_in{c} slow_lead{c} qlead1_{c} qblead1_{c} "
                  f"vddl{c} nwell{c} 0 {CELL}",
                  f"xlead2_{c} fast_lead{c} f{c}_0 slow_lead{c} s{c}_0 qlead2_{c} qblead2_{c} "
                  f"vddl{c} nwell{c} 0 {CELL}"]
        for k in range(1, positions + 1):
            lines.append(f"xcell{c}_{k} f{c}_{k - 1} f{c}_{k} s{c}_{k - 1} s{c}_{k} q{c}_{k} qb{c}_{k} "
                         f"vddl{c} nwell{c} 0 {CELL}")
        lines.append(f"xend{c} f{c}_{positions} fend{c} s{c}_{positions} send{c} qend{c} qbend{c} "
                     f"vddl{c} nwell{c} 0 {CELL}")
        instances += [f"xlead1_{c}", f"xlead2_{c}", *(f"xcell{c}_{k}" for k in range(1, positions + 1)), f"xend{c}"]
    lines += ["", *latch_nodesets(instances, rail_v)]

    saved = []
    for c in range(1, chains + 1):
        saved += [f"f{c}_{k} s{c}_{k}" for k in range(positions + 1)]
        saved += [f"xcell{c}_{k}.stop_tap xcell{c}_{k}.start_tap" for k in range(1, positions + 1)]
    lines += ["", ".control", "save " + " ".join(saved),
              f"tran 1p {CHAIN_END_NS + CELL_NS * (positions + 3):.2f}n 0 {CHAIN_STEP}"]
    half = rail_v / 2
    for c in range(1, chains + 1):
        for k in range(positions + 1):
            lines += [f"meas tran fast{c}_{k} when v(f{c}_{k})={half:.4f} rise=1",
                      f"meas tran slow{c}_{k} when v(s{c}_{k})={half:.4f} rise=1",
                      ngspice.report(f"fast{c}_{k}", None), ngspice.report(f"slow{c}_{k}", None)]
            if k:
                lines += [f"meas tran stop{c}_{k} when v(xcell{c}_{k}.stop_tap)={half:.4f} rise=1",
                          f"meas tran start{c}_{k} when v(xcell{c}_{k}.start_tap)={half:.4f} rise=1",
                          ngspice.report(f"stop{c}_{k}", None), ngspice.report(f"start{c}_{k}", None)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_names(chains, positions=POSITIONS):
    names = []
    for c in range(1, chains + 1):
        names += [f"{line}{c}_{k}" for k in range(positions + 1) for line in ("fast", "slow")]
        names += [f"{edge}{c}_{k}" for k in range(1, positions + 1) for edge in ("stop", "start")]
    return names


# CHAIN FIGURES
def value(values, name):
    if name not in values:
        raise SimulationError(f"no value {name}")
    found = values[name]
    if not isinstance(found, (int, float)) or not math.isfinite(found):
        raise SimulationError(f"{name} is not a finite number: {found!r}")
    return float(found)


def chain_terms(values, chains, positions=POSITIONS):
    """Stage pairs and tap paths (ps) of every measured cell, one list per chain, cell 1 first."""
    pairs, taps = [], []
    for c in range(1, chains + 1):
        fast = [value(values, f"fast{c}_{k}") for k in range(positions + 1)]
        slow = [value(values, f"slow{c}_{k}") for k in range(positions + 1)]
        stop = [value(values, f"stop{c}_{k}") for k in range(1, positions + 1)]
        start = [value(values, f"start{c}_{k}") for k in range(1, positions + 1)]
        pairs.append([1e12 * term for term in stage_pairs(fast, slow)])
        taps.append([1e12 * term for term in tap_paths(fast[1:], slow[1:], stop, start)])
    return pairs, taps


def pooled_sigma(rows):
    """Sigma of the rows' values about each position's own mean across the rows.

    Each row is one chain; a position's nominal value is the same in every chain, so the position
    means take the nominal profile out and leave positions x (rows - 1) degrees of freedom."""
    rows = [list(row) for row in rows]
    if len(rows) < 2:
        raise SimulationError("a pooled sigma needs two or more chains")
    if len({len(row) for row in rows}) != 1 or not rows[0]:
        raise SimulationError("chains of unequal or no length")
    columns = list(zip(*rows))
    return math.sqrt(sum(sigma(column) ** 2 for column in columns) / len(columns))


def chain_count(instances, positions=POSITIONS):
    """Chains enough for the given degrees of freedom about the position means."""
    return -(-instances // positions) + 1


# ARBITER DECK
def arbiter_deck(header, cells, load, rail_v, well_v, centre_ps, window_ps, halvings, count):
    """Arbiters each driven by its own stop and start sources and loaded by a quiet cell; the start
    edge's delay is bisected over centre +- window, and the latch split at both ends of the last
    interval is reported."""
    lines = ["Vernier arbiters under mismatch", header.rstrip(), cells.rstrip(), load.rstrip(), "",
             "* SUPPLIES", *sources(rail_v, well_v)]
    pulse = f"{EDGE_PS:.0f}p {EDGE_PS:.0f}p 5n 10n"
    for k in range(1, count + 1):
        lines += ["", *supply(k),
                  f"vfast{k} fin{k} 0 pulse(0 {rail_v:.4f} {LAUNCH_PS:.0f}p {pulse})",
                  f"vslow{k} sin{k} 0 pulse(0 {rail_v:.4f} {LAUNCH_PS:.0f}p {pulse})",
                  f"xarbiter{k} fin{k} fout{k} sin{k} sout{k} q{k} qb{k} vddl{k} nwell{k} 0 {CELL}",
                  f"xload{k} fout{k} fend{k} sout{k} send{k} qload{k} qbload{k} vddl{k} nwell{k} 0 {CELL}_load"]
    lines += ["", *latch_nodesets([f"x{kind}{k}" for k in range(1, count + 1) for kind in ("arbiter", "load")], rail_v)]

    # The start source is altered in place: a reset would expand the deck again at every halving.
    # The latch split nb - na takes its sign within 0.1 ns of the taps and then only grows, so it is
    # read long before q settles; nb above na means start came first and the balance lies later.
    low = (centre_ps - window_ps) * 1e-12
    high = (centre_ps + window_ps) * 1e-12
    lines += ["", ".control", "save " + " ".join(f"xarbiter{k}.na xarbiter{k}.nb" for k in range(1, count + 1))]
    for k in range(1, count + 1):
        lines += [f"set low{k} = {low:.6e}", f"set high{k} = {high:.6e}", f"set low_split{k} = 0",
                  f"set high_split{k} = 0"]
    lines.append(f"repeat {halvings}")
    for k in range(1, count + 1):
        lines += [f"let middle = ($low{k} + $high{k})/2", f"set middle{k} = \"$&middle\"",
                  f"let launch = {LAUNCH_PS * 1e-12:.6e} + middle",
                  f"alter @vslow{k}[pulse] = [ 0 {rail_v:.4f} $&launch {pulse} ]"]
    lines.append(f"tran 1p {DECIDED_NS + 0.01:.2f}n 0 {ARBITER_STEP}")
    for k in range(1, count + 1):
        lines += [f"meas tran na{k} find v(xarbiter{k}.na) at={DECIDED_NS}n",
                  f"meas tran nb{k} find v(xarbiter{k}.nb) at={DECIDED_NS}n",
                  f"let split{k} = nb{k} - na{k}",
                  f"if split{k} > 0", f"set low{k} = \"$middle{k}\"", f"set low_split{k} = \"$&split{k}\"",
                  "else", f"set high{k} = \"$middle{k}\"", f"set high_split{k} = \"$&split{k}\"", "end"]
    lines.append("end")
    for k in range(1, count + 1):
        for side in ("low", "high"):
            lines += [f"let {side}er{k} = ${side}{k}", f"let {side}er_split{k} = ${side}_split{k}",
                      ngspice.report(f"{side}er{k}", None), ngspice.report(f"{side}er_split{k}", None)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def arbiter_names(count):
    return [f"{name}{k}" for k in range(1, count + 1) for name in ("lower", "lower_split", "higher", "higher_split")]


def resolution(window_ps, halvings):
    """Width of the last interval of the bisection."""
    return 2 * window_ps / 2 ** halvings


def balances(values, count, centre_ps, window_ps, halvings):
    """Balance delays (ps) interpolated in each arbiter's last interval, where the latch split is
    straight in the delay. An interval still bounded by an untried window edge is refused."""
    if count < 1:
        raise SimulationError("no arbiters")
    width = resolution(window_ps, halvings)
    found = []
    for k in range(1, count + 1):
        lower = 1e12 * value(values, f"lower{k}")
        higher = 1e12 * value(values, f"higher{k}")
        lower_split = value(values, f"lower_split{k}")
        higher_split = value(values, f"higher_split{k}")
        if abs(higher - lower - width) > 0.01 * width:
            raise SimulationError(f"arbiter {k}: last interval {lower:.3f} to {higher:.3f} ps is not {width} ps wide")
        if lower < centre_ps - window_ps + width / 2 or higher > centre_ps + window_ps - width / 2:
            raise SimulationError(f"arbiter {k}: balance at the edge of the window {centre_ps:.3f} +- {window_ps} ps")
        if not lower_split > 0 > higher_split:
            raise SimulationError(f"arbiter {k}: latch splits {lower_split:.4f} and {higher_split:.4f} V do not "
                                  "change sign across the last interval")
        found.append(lower + (higher - lower) * lower_split / (lower_split - higher_split))
    return found


# INPUT PATH DECK
def offset_deck(header, netlist, vdd, rail_v, well_v, count, skew, pin_ns=PIN_NS):
    """Pairs of the line's input path, each on its own rail: two captures fed from one pin edge, the
    first line-start cell taking the start capture on its fast input and the stop capture on its slow
    input, the second swapping them back, and one more cell as load. The pin edge starts at pin_ns."""
    rise = RISE_PS * 1e-3
    end_ns = pin_ns + OFFSET_END_NS - PIN_NS
    lines = ["Vernier input paths under mismatch", header.rstrip(), netlist.rstrip(), "",
             "* SUPPLIES", *sources(rail_v, well_v), "",
             "* PINS",
             f"vclear clear_drive 0 pwl(0 {vdd:.4f} {CLEAR_NS:.4f}n {vdd:.4f} {CLEAR_NS + rise:.4f}n 0)",
             f"rclear clear_drive clear {SOURCE_OHMS}",
             f"vpin pin 0 pwl(0 0 {pin_ns:.4f}n 0 {pin_ns + rise:.4f}n {vdd:.4f})"]
    for k in range(1, count + 1):
        lines += ["", *supply(k),
                  f"rstart{k} pin start{k} {SOURCE_OHMS}",
                  f"rstop{k} pin stop{k} {SOURCE_OHMS}",
                  f"xstart{k} start{k} clear sin{k} vddl{k} 0 {CAPTURE}",
                  f"xstop{k} stop{k} clear fin{k} vddl{k} 0 {CAPTURE}",
                  f"xlead1_{k} sin{k} start_lead{k} fin{k} stop_lead{k} qlead1_{k} qblead1_{k} vddl{k} nwell{k} 0 "
                  f"{CELL}",
                  f"xlead2_{k} stop_lead{k} f0_{k} start_lead{k} s0_{k} qlead2_{k} qblead2_{k} vddl{k} nwell{k} 0 "
                  f"{CELL}",
                  centring_load(skew, f"f0_{k}").replace("xskew", f"xskew{k}", 1),
                  f"xcell{k} f0_{k} f1_{k} s0_{k} s1_{k} q{k} qb{k} vddl{k} nwell{k} 0 {CELL}"]

    # Latch nodes only: with none the operating point of one sample of the 42-device cell failed at
    # ss/85 C, and with nodesets on every node it took 40 s longer.
    lines += ["", *latch_nodesets([f"{name}{k}" for k in range(1, count + 1)
                                   for name in ("xlead1_", "xlead2_", "xcell")], rail_v)]
    half = rail_v / 2
    lines += ["", ".control", "save " + " ".join(f"s0_{k} f0_{k}" for k in range(1, count + 1)),
              f"tran 1p {end_ns:.2f}n 0 {OFFSET_STEP}"]
    for k in range(1, count + 1):
        lines += [f"meas tran start_line{k} when v(s0_{k})={half:.4f} rise=1",
                  f"meas tran stop_line{k} when v(f0_{k})={half:.4f} rise=1",
                  ngspice.report(f"start_line{k}", None), ngspice.report(f"stop_line{k}", None)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_names(count):
    return [f"{line}_line{k}" for k in range(1, count + 1) for line in ("start", "stop")]


def offsets(values, count):
    """Start-line arrival at cell 1 less the stop-line arrival of every pair, in ps."""
    if count < 1:
        raise SimulationError("no input paths")
    return [1e12 * (value(values, f"start_line{k}") - value(values, f"stop_line{k}")) for k in range(1, count + 1)]


# ONE SAMPLE
def block_sigmas(header, netlist, rail_v, well_v, seed, workdir, instances=64, jobs=1, vdd=None,
                 schematic=None):
    """The four mismatch sigmas of one sample (fixed seed) from block runs on the given rail and
    well voltages, each from at least the given number of instances or degrees of freedom.

    The netlist holds vernier_cell and edge_capture. An extracted cell numbers its transistors in
    drawing order, so its arbiter devices are found through the cell's schematic netlist. The pins
    swing to the header's vdd unless vdd is given.
    """
    if instances < LEAST_INSTANCES:
        raise SimulationError(f"{instances} instances, at least {LEAST_INSTANCES} needed")
    workdir = Path(workdir)
    vdd = pin_volts(header) if vdd is None else vdd
    drawing = mismatch_header(header, seed)
    if "extracted by Magic" in netlist:
        netlist = schematic_names(netlist, schematic or SCHEMATIC.read_text(), CELL)
    missing = sorted(set(ARBITER) - set(transistors(netlist, CELL)))
    if missing:
        raise SimulationError(f"arbiter transistors missing from {CELL}: {', '.join(missing)}")
    # Every device draws in the chains and the input paths, only the arbiters' own in the arbiter run
    everything = netlist
    quiet_cell = quiet(netlist, CELL, [])
    load = renamed(quiet_cell, CELL, f"{CELL}_load")
    arbiters = quiet(netlist, CELL, ARBITER)
    chains = chain_count(instances)

    def run(deck, name, expected):
        return ngspice.run(deck, workdir / name, name, expected)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        nominal = pool.submit(run, arbiter_deck(drawing, quiet_cell, load, rail_v, well_v, 0.0, NOMINAL_WINDOW_PS,
                                                NOMINAL_HALVINGS, 1), "arbiter_nominal", arbiter_names(1))
        chain = pool.submit(run, chain_deck(drawing, everything, rail_v, well_v, chains), "chains",
                            chain_names(chains))
        centre = balances(nominal.result(), 1, 0.0, NOMINAL_WINDOW_PS, NOMINAL_HALVINGS)[0]
        arbiter = pool.submit(run, arbiter_deck(drawing, arbiters, load, rail_v, well_v, centre, WINDOW_PS,
                                                HALVINGS, instances), "arbiters",
                              arbiter_names(instances))
        paths = pool.submit(run, offset_deck(drawing, everything, vdd, rail_v, well_v, instances, ARRAY.read_text()),
                            "offsets", offset_names(instances))
        pairs, taps = chain_terms(chain.result(), chains)
        found = balances(arbiter.result(), instances, centre, WINDOW_PS, HALVINGS)
        shifts = offsets(paths.result(), instances)

    measured = chains * POSITIONS
    return BlockSigmas(pooled_sigma(pairs), pooled_sigma(taps), sigma(found), sigma(shifts),
                       measured, measured, len(found), len(shifts))
