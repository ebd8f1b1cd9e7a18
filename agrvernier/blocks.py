from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agrvernier import ngspice
from agrvernier.channel import FULL_SCALE_PS, Channel, core_node, edge_source
from agrvernier.measure import TARGET_STEP_PS, MeasurementError, finite
from agrvernier.model import Parameters
from agrvernier.sigmas import centring_load
from agrvernier.trim import search

ROOT = Path(__file__).resolve().parent.parent
ARRAY = ROOT / "spice" / "vernier_array.spice"
THERM_LOADS = ROOT / "benches" / "include" / "therm_loads.spice"
CELL = "vernier_cell"
CORE = "vernier_core"
CAPTURE = "edge_capture"
CHAIN_CELLS = 8
ARRAY_CELLS = 16
CLEAR_NS = 0.2
START_NS = 1.0
MAX_STEP = "2p"                    # the cell chain's own setting: within 0.03 ps of 1 ps on the step
LINE_V = 0.5

RAIL_STEP_V = 0.02
CODE_BIAS_V = 0.01733              # forward bias of one trim code
IDEAL_RAIL_V = 1.0

# ARBITER SEARCH
ARBITER_WINDOW_PS = 60.0
ARBITER_HALVINGS = 12
DECIDED_NS = 1.4


@dataclass(frozen=True)
class Chain:
    """Line figures of one nominal chain, in ps."""
    fast_stage_ps: float
    slow_stage_ps: float
    offset_ps: float               # start less stop arrival at cell 1's inputs, from the straight-line fit
    tap_ps: float                  # start tap path less stop tap path, mean over the cells
    slew_fast_v_per_ps: float
    slew_slow_v_per_ps: float

    @property
    def step_ps(self):
        return self.slow_stage_ps - self.fast_stage_ps


# CHAIN FROM THE PINS
def pins(vdd, rail_v, well_v):
    """Rail, well and both pins edging together."""
    return ["* SUPPLIES",
            f"vrail vddl 0 {rail_v:.5f}",
            f"vwell nwell 0 {well_v:.5f}",
            "",
            "* PINS",
            edge_source("clear", "clear", vdd, [(CLEAR_NS, 0)], initial=1).rstrip(),
            edge_source("start", "start", vdd, [(START_NS, 1)]).rstrip(),
            edge_source("stop", "stop", vdd, [(START_NS, 1)]).rstrip()]


def captures():
    return ["* CAPTURES",
            f"xstart start clear start_line vddl 0 {CAPTURE}",
            f"xstop stop clear stop_line vddl 0 {CAPTURE}"]


def arrival_lines(cells, line_node, tap_node, end_ns):
    """Transient and the half-rail arrivals of both lines and both taps of every cell, with the
    slews of the middle cell's line nodes."""
    taps = " ".join(f"{tap_node(k, 'start_tap')} {tap_node(k, 'stop_tap')}" for k in range(1, cells + 1))
    nodes = " ".join(f"{line_node('f', k)} {line_node('s', k)}" for k in range(cells + 1))
    lines = [".control", f"save {nodes} {taps}", f"tran 1p {end_ns:.2f}n 0 {MAX_STEP}"]
    for k in range(cells + 1):
        lines += [f"meas tran fast{k} when v({line_node('f', k)})={LINE_V} rise=1",
                  f"meas tran slow{k} when v({line_node('s', k)})={LINE_V} rise=1",
                  ngspice.report(f"fast{k}", None), ngspice.report(f"slow{k}", None)]
        if k:
            lines += [f"meas tran stop_tap{k} when v({tap_node(k, 'stop_tap')})={LINE_V} rise=1",
                      f"meas tran start_tap{k} when v({tap_node(k, 'start_tap')})={LINE_V} rise=1",
                      ngspice.report(f"stop_tap{k}", None), ngspice.report(f"start_tap{k}", None)]
    middle = cells // 2
    for line, node in (("fast", line_node("f", middle)), ("slow", line_node("s", middle))):
        lines += [f"let slope_{line} = deriv(v({node}))",
                  f"meas tran slew_{line} find slope_{line} when v({node})={LINE_V} rise=1",
                  ngspice.report(f"slew_{line}", None)]
    return lines + [".endc", ".end"]


def core_deck(header, netlist, vdd, rail_v, well_v):
    """The core from the pins as in the channel, its level shifters on vdd into the therm loads.

    With clear high each shifter's cross-coupled pair only holds its state, so the pairs are set with
    therm low for the operating point."""
    outputs = " ".join(f"q{k}" for k in range(1, ARRAY_CELLS + 1))
    therm = " ".join(f"therm{k}" for k in range(ARRAY_CELLS))
    lines = ["Vernier core from the pins", header.rstrip(), netlist.rstrip(), ""]
    lines += pins(vdd, rail_v, well_v)
    lines += ["", "* CORE",
              f"vvdd vdd 0 {vdd:.4f}",
              f"xcore start stop clear {outputs} {therm} vddl nwell vdd 0 {CORE}",
              f".include {THERM_LOADS}"]
    guesses = []
    for k in range(1, ARRAY_CELLS + 1):
        guesses += [f"v({core_node(netlist, 'xcore', f'xshift{k}', 'node_a')})={vdd:.4f}",
                    f"v({core_node(netlist, 'xcore', f'xshift{k}', 'node_ab')})=0"]
    lines += [".nodeset " + " ".join(guesses[i:i + 8]) for i in range(0, len(guesses), 8)] + [""]
    end_ns = START_NS + 0.3 + 0.13 * (ARRAY_CELLS + 3)
    lines += arrival_lines(ARRAY_CELLS, lambda line, k: core_node(netlist, "xcore", "xarray", f"{line}{k}"),
                           lambda k, tap: core_node(netlist, "xcore", "xarray", f"xcell{k}", tap), end_ns)
    return "\n".join(lines) + "\n"


def chain_deck(header, netlist, vdd, rail_v, well_v):
    """A short chain of the drawn cell behind the two edge captures, wired at its start as the array is.

    The start capture feeds the first dummy's fast input and the stop capture its slow input, the
    second dummy swaps them back, so start runs on the slow line from cell 1 on.
    """
    lines = ["Vernier line chain from the pins", header.rstrip(), netlist.rstrip(), ""]
    lines += pins(vdd, rail_v, well_v)
    lines += ["", *captures()]
    lines += [f"xlead1 start_line start_lead stop_line stop_lead qlead1 qblead1 vddl nwell 0 {CELL}",
              f"xlead2 stop_lead f0 start_lead s0 qlead2 qblead2 vddl nwell 0 {CELL}",
              centring_load(ARRAY.read_text(), "f0"),
              "",
              "* CHAIN"]
    for k in range(1, CHAIN_CELLS + 1):
        lines.append(f"xcell{k} f{k - 1} f{k} s{k - 1} s{k} q{k} qb{k} vddl nwell 0 {CELL}")
    lines += [f"xend f{CHAIN_CELLS} f_end s{CHAIN_CELLS} s_end q_end qb_end vddl nwell 0 {CELL}", ""]
    end_ns = START_NS + 0.3 + 0.13 * (CHAIN_CELLS + 3)
    lines += arrival_lines(CHAIN_CELLS, lambda line, k: f"{line}{k}", lambda k, tap: f"xcell{k}.{tap}", end_ns)
    return "\n".join(lines) + "\n"


def arrival_names(cells):
    names = [f"{line}{k}" for k in range(cells + 1) for line in ("fast", "slow")]
    names += [f"{edge}_tap{k}" for k in range(1, cells + 1) for edge in ("stop", "start")]
    return names + ["slew_fast", "slew_slow"]


def line_figures(values, cells):
    """Stage delays and offset from straight lines through the arrivals of cells 1..N, so the shaped
    edges of the first cells weigh no more than the others."""
    index = np.arange(1, cells + 1)
    try:
        fast = finite([values[f"fast{k}"] for k in index], "fast arrivals") * 1e12
        slow = finite([values[f"slow{k}"] for k in index], "slow arrivals") * 1e12
        stop = finite([values[f"stop_tap{k}"] for k in index], "stop taps") * 1e12
        start = finite([values[f"start_tap{k}"] for k in index], "start taps") * 1e12
        slews = finite([values["slew_fast"], values["slew_slow"]], "slews") * 1e-12
    except KeyError as missing:
        raise MeasurementError(f"no value {missing}") from None
    fast_stage, fast_zero = np.polyfit(index, fast, 1)
    slow_stage, slow_zero = np.polyfit(index, slow, 1)
    if not 0 < fast_stage < slow_stage:
        raise MeasurementError(f"stages of {fast_stage:.2f} and {slow_stage:.2f} ps are not a Vernier pair")
    if np.any(slews <= 0):
        raise MeasurementError("a line edge does not rise")
    taps = (start - slow) - (stop - fast)
    return Chain(float(fast_stage), float(slow_stage), float(slow_zero - fast_zero), float(taps.mean()),
                 float(slews[0]), float(slews[1]))


def chain(header, netlist, vdd, rail_v, well_v, workdir, name):
    deck = chain_deck(header, netlist, vdd, rail_v, well_v)
    return line_figures(ngspice.run(deck, workdir / name, name, arrival_names(CHAIN_CELLS)), CHAIN_CELLS)


def core(header, netlist, vdd, rail_v, well_v, workdir, name="core"):
    deck = core_deck(header, netlist, vdd, rail_v, well_v)
    return line_figures(ngspice.run(deck, workdir / name, name, arrival_names(ARRAY_CELLS)), ARRAY_CELLS)


# ARBITER
def arbiter_deck(header, netlist, rail_v, well_v):
    """One cell whose lines are driven apart by a searched delay, loaded by the next cell.

    The delay is bisected in one session; at the balance both tap arrivals are measured, so the
    arbiter's own offset is the stop tap's lag behind the start tap where it balances.
    """
    low = -ARBITER_WINDOW_PS * 1e-12
    high = ARBITER_WINDOW_PS * 1e-12
    lines = ["Vernier arbiter balance", header.rstrip(), netlist.rstrip(), "",
             f"vrail vddl 0 {rail_v:.5f}",
             f"vwell nwell 0 {well_v:.5f}",
             ".param delay=0",
             "vfast fin 0 pulse(0 1 200p 60p 60p 5n 10n)",
             "vslow sin 0 pulse(0 1 {200p + delay} 60p 60p 5n 10n)",
             f"xarbiter fin fout sin sout q qb vddl nwell 0 {CELL}",
             f"xload fout fend sout send qload qbload vddl nwell 0 {CELL}",
             ".nodeset v(xarbiter.na)=1.0 v(xarbiter.nb)=1.0 v(xarbiter.start_tap)=0 v(xarbiter.stop_tap)=0",
             "", ".control", "save q xarbiter.start_tap xarbiter.stop_tap",
             f"set low = {low:.6e}", f"set high = {high:.6e}",
             f"repeat {ARBITER_HALVINGS}",
             "let middle = ($low + $high)/2", "set middle = \"$&middle\"", "alterparam delay = $&middle",
             "reset", f"tran 1p {DECIDED_NS + 0.05:.2f}n 0 {MAX_STEP}",
             f"meas tran decision find v(q) at={DECIDED_NS}n",
             # q high: start came first, so the balance lies at a later start
             "if decision > 0.5", "set low = \"$middle\"", "else", "set high = \"$middle\"", "end",
             "end",
             "let balance = ($low + $high)/2", ngspice.report("balance", None),
             "alterparam delay = $&balance", "reset", f"tran 1p {DECIDED_NS + 0.05:.2f}n 0 {MAX_STEP}",
             f"meas tran start_tap when v(xarbiter.start_tap)={LINE_V} rise=1",
             f"meas tran stop_tap when v(xarbiter.stop_tap)={LINE_V} rise=1",
             "let lag = stop_tap - start_tap", ngspice.report("lag", None),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def arbiter_offset(values):
    """Stop tap's lag behind the start tap at the balance, in ps, refused at the window's edge."""
    try:
        balance = 1e12 * values["balance"]
        lag = 1e12 * values["lag"]
    except KeyError as missing:
        raise MeasurementError(f"no value {missing}") from None
    finite([balance, lag], "arbiter balance")
    resolution = 2 * ARBITER_WINDOW_PS / 2 ** ARBITER_HALVINGS
    if abs(balance) > ARBITER_WINDOW_PS - 2 * resolution:
        raise MeasurementError(f"arbiter balance {balance:.2f} ps at the edge of its window")
    return float(lag)


def arbiter(header, netlist, rail_v, well_v, workdir, name="arbiter"):
    values = ngspice.run(arbiter_deck(header, netlist, rail_v, well_v), workdir / name, name, ["balance", "lag"])
    return arbiter_offset(values)


# MODEL PARAMETERS
def parameters(header, netlist, vdd, rail_v, bias_v, lead_droop_v, droop_v_per_ps, workdir, neighbours=False):
    """The model's parameters from the blocks alone, on the rail and well bias a conversion starts from,
    and the step one code either side when asked.

    The stage delays, offset and tap paths come from the core, whose edge captures and line-start
    wiring drive and load the lines as no chain of cells does. The rail's slope and the step's change
    for one code come from a short chain of the drawn cell, as differences.

    Within a conversion the n-well moves with the rail, so the rail's slope is taken with the forward
    bias held.
    """
    well_v = rail_v - bias_v
    main = core(header, netlist, vdd, rail_v, well_v, workdir)
    short = chain(header, netlist, vdd, rail_v, well_v, workdir, "chain")
    low_rail = chain(header, netlist, vdd, rail_v - RAIL_STEP_V, well_v - RAIL_STEP_V, workdir, "chain_low_rail")
    steps = {0: main.step_ps}
    if neighbours:
        for side in (-1, 1):
            moved = chain(header, netlist, vdd, rail_v, well_v - side * CODE_BIAS_V, workdir, f"chain_code{side:+d}")
            steps[side] = main.step_ps + moved.step_ps - short.step_ps
    model = Parameters(
        fast_stage_ps=main.fast_stage_ps,
        slow_stage_ps=main.slow_stage_ps,
        offset_ps=main.offset_ps,
        tap_ps=main.tap_ps,
        arbiter_ps=arbiter(header, netlist, rail_v, well_v, workdir),
        fast_slope_ps_per_v=(short.fast_stage_ps - low_rail.fast_stage_ps) / RAIL_STEP_V,
        slow_slope_ps_per_v=(short.slow_stage_ps - low_rail.slow_stage_ps) / RAIL_STEP_V,
        lead_droop_v=lead_droop_v,
        droop_v_per_ps=droop_v_per_ps)
    return model, steps


# TRIM ON THE BLOCKS
def trimmed_launch(nominal, workdir):
    """The bias code from chains on an ideal rail, and one full-scale launch of the nominal channel at
    that code, which gives the rail, well bias and droop."""
    workdir = Path(workdir)

    def chain_step(code):
        bias = 0.065 + CODE_BIAS_V * code
        return chain(nominal.header, nominal.netlist, nominal.vdd, IDEAL_RAIL_V, IDEAL_RAIL_V - bias,
                     workdir / "trim", f"chain_code{code}").step_ps

    code, _ = search(chain_step, TARGET_STEP_PS)
    return code, Channel(nominal, workdir / "channel").launch(code, FULL_SCALE_PS)
