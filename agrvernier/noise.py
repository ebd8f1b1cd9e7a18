import math
import re
from dataclasses import dataclass
from pathlib import Path

from agrvernier import ngspice
from agrvernier.measure import MeasurementError

CELL = "vernier_cell"
PORTS = ["fin", "fout", "sin", "sout", "q", "qb", "vddl", "nwell", "vss"]
LINES = {"fast": ("f", "fm"), "slow": ("s", "sm")}   # chain node prefix, inner node of the cell
POSITIONS = ["lead1", "lead2", "stage", "load", "end"]
STAGE = POSITIONS.index("stage")
STAGES = 16

# NOISE BAND
# Flicker noise makes most of the integral and each decade of it adds about the same power, so the low end
# is a choice. Noise below 1 kHz changes over more than 5000 conversions at the 200 ns cycle and is left out.
LOW_HZ = 1e3
HIGH_HZ = 1e12
POINTS_PER_DECADE = 20
CONVERGED = 0.03   # relative change allowed when the band's top is doubled

# BIAS SEARCH
COARSE_STEP_V = 0.02
FINE_STEP_V = 1e-3
BIAS_TOLERANCE_V = 0.01

# TRANSIENT
MAX_STEP = "2p"
EDGE_START_PS = 100
EDGE_RISE_PS = 100
STOP_NS = 1.0


@dataclass(frozen=True)
class Inverter:
    noise_v: float          # integrated output noise at half-rail bias, V rms
    slew_v_per_ps: float    # output slew at the half-rail crossing, magnitude

    @property
    def jitter_ps(self):
        return jitter_ps(self.noise_v, self.slew_v_per_ps)


@dataclass(frozen=True)
class Line:
    first: Inverter         # input to inner node, falling
    second: Inverter        # inner node to output, rising

    @property
    def jitter_ps(self):
        return quadrature([self.first.jitter_ps, self.second.jitter_ps])


@dataclass(frozen=True)
class StageNoise:
    fast: Line
    slow: Line

    @property
    def fast_jitter_ps(self):
        return self.fast.jitter_ps

    @property
    def slow_jitter_ps(self):
        return self.slow.jitter_ps

    def line_total_ps(self, stages=STAGES):
        return line_total_ps(self.fast_jitter_ps, self.slow_jitter_ps, stages)


# FIGURES
def number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what}: not a number ({value!r})") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what}: {value} is not finite")
    return value


def positive(value, what):
    value = number(value, what)
    if value <= 0:
        raise MeasurementError(f"{what}: {value} is not positive")
    return value


def jitter_ps(noise_v, slew_v_per_ps):
    return positive(noise_v, "noise") / positive(slew_v_per_ps, "slew")


def quadrature(values_ps):
    values = [positive(value, "jitter") for value in values_ps]
    if not values:
        raise MeasurementError("no jitter to add")
    return math.sqrt(sum(value ** 2 for value in values))


def line_total_ps(fast_ps, slow_ps, stages=STAGES):
    """Jitter of both lines up to the cell that decides, each stage adding its own in quadrature."""
    if not isinstance(stages, int) or stages < 1:
        raise MeasurementError(f"stage count {stages} is not a positive whole number")
    return math.sqrt(stages) * quadrature([fast_ps, slow_ps])


def converged_noise(band_v, wider_v, tolerance=CONVERGED):
    """The noise over the doubled band, refused if doubling the band's top moved it by more than the tolerance."""
    band = positive(band_v, "noise over the band")
    wider = positive(wider_v, "noise over the doubled band")
    if wider < band or (wider - band) / band > tolerance:
        raise MeasurementError(f"noise integral has not converged: {band:.4g} V, then {wider:.4g} V with the "
                               f"top doubled")
    return wider


def slew_v_per_ps(derivative_v_per_s, edge):
    """Magnitude of dV/dt, refused unless its sign fits the edge."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    value = number(derivative_v_per_s, f"{edge} slew")
    if edge == "fall":
        value = -value
    return positive(value, f"{edge} slew") * 1e-12


def check_bias(out_v, rail_v, tolerance=BIAS_TOLERANCE_V):
    out = number(out_v, "biased output")
    if abs(out - rail_v / 2) > tolerance:
        raise MeasurementError(f"output biased at {out} V, not at half of the {rail_v} V rail")
    return out


def check_cell(netlist):
    match = re.search(rf"^\.subckt\s+{CELL}\s+([^\n]*)$", netlist, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ngspice.SimulationError(f"no subcircuit {CELL} in the netlist")
    ports = match.group(1).lower().split()
    if ports != PORTS:
        raise ngspice.SimulationError(f"{CELL} ports are {' '.join(ports)}, not {' '.join(PORTS)}")


# ECHOED VALUES
INVERTERS = {"first": "fall", "second": "rise"}


def value_names():
    names = []
    for line in LINES:
        for inverter in INVERTERS:
            stem = f"{line}_{inverter}"
            names += [f"{stem}_bias", f"{stem}_out", f"{stem}_noise", f"{stem}_wide", f"{stem}_slew"]
    return names


def stage_noise(values, rail_v):
    """StageNoise from the echoed values of the noise and slew decks."""
    missing = [name for name in value_names() if name not in values]
    if missing:
        raise MeasurementError(f"missing values: {', '.join(missing)}")
    lines = {}
    for line in LINES:
        inverters = {}
        for inverter, edge in INVERTERS.items():
            stem = f"{line}_{inverter}"
            check_bias(values[f"{stem}_out"], rail_v)
            noise = converged_noise(values[f"{stem}_noise"], values[f"{stem}_wide"])
            inverters[inverter] = Inverter(noise, slew_v_per_ps(values[f"{stem}_slew"], edge))
        lines[line] = Line(**inverters)
    return StageNoise(**lines)


# DECKS
def echo(name):
    return ngspice.report(name, name)


def chain(prefix):
    """Two line-start cells, the stage, then the next cell and a line end as its load."""
    fast, slow = f"{prefix}f", f"{prefix}s"
    return [f"x{prefix}{position} {fast}{k} {fast}{k + 1} {slow}{k} {slow}{k + 1} {prefix}q{k} {prefix}qb{k} "
            f"vddl nwell 0 {CELL}" for k, position in enumerate(POSITIONS)]


def stage_input(prefix, line):
    return f"{prefix}{LINES[line][0]}{STAGE}"


def stage_inner(prefix, line):
    return f"x{prefix}stage.{LINES[line][1]}"


def stage_output(prefix, line):
    return f"{prefix}{LINES[line][0]}{STAGE + 1}"


def supplies(rail_v, well_v):
    return [f"vrail vddl 0 {rail_v:.5f}", f"vwell nwell 0 {well_v:.5f}"]


def noise_deck(header, netlist, rail_v, well_v):
    # Each inverter is biased on its own, the first held at the stage input and the second at the cell's inner
    # node, so only its own devices make noise at its output. Biasing both from the stage input multiplies the
    # first inverter's noise by the second's full DC gain, which an edge that passes in tens of picoseconds
    # never sees (at tt that gave 4.8 ps a fast stage in place of 0.2 ps).
    held = {}
    for line in LINES:
        held[(line, "first")] = (stage_input("hold_", line), stage_inner("hold_", line))
        held[(line, "second")] = (stage_inner("inner_", line), stage_output("inner_", line))

    # The sparse solver is set because KLU breaks .noise. At slow the sweep of the fast stage's second
    # inverter stopped where the arbiter behind it flips (timestep too small); a 1 Tohm shunt on every
    # node carries it through and adds no noise that counts.
    lines = ["Line stage output noise at half-rail bias", header, netlist,
             ".option sparse rshunt=1e12", *supplies(rail_v, well_v), *chain("hold_"), *chain("inner_")]
    for (line, inverter), (node, _) in held.items():
        lines.append(f"v{line}_{inverter} {node} 0 dc 0 ac 1")

    # BIAS, THEN NOISE
    half = rail_v / 2
    lines += [".control"]
    for (line, inverter), (_, out) in held.items():
        stem = f"{line}_{inverter}"
        lines += [f"dc v{stem} 0 {rail_v:.5f} {COARSE_STEP_V}",
                  f"meas dc {stem}_coarse when v({out})={half:.5f} fall=1",
                  f"let {stem}_from = {stem}_coarse - {COARSE_STEP_V}",
                  f"let {stem}_to = {stem}_coarse + {COARSE_STEP_V}",
                  f"dc v{stem} $&{stem}_from $&{stem}_to {FINE_STEP_V}",
                  f"meas dc {stem}_bias when v({out})={half:.5f} fall=1",
                  echo(f"{stem}_bias"),
                  f"alter v{stem} dc = $&{stem}_bias"]
    lines.append("op")
    for (line, inverter), (_, out) in held.items():
        stem = f"{line}_{inverter}"
        lines += [f"let {stem}_out = v({out})", echo(f"{stem}_out")]
    for (line, inverter), (_, out) in held.items():
        stem = f"{line}_{inverter}"
        for name, top in ((f"{stem}_noise", HIGH_HZ), (f"{stem}_wide", 2 * HIGH_HZ)):
            lines += [f"noise v({out}) v{stem} dec {POINTS_PER_DECADE} {LOW_HZ:g} {top:g}",
                      f"let {name} = onoise_total", echo(name)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def reset_nodesets(prefix, rail_v):
    """Lines and taps low, inner nodes, buffers and latch nodes at the rail, as after reset."""
    guesses = []
    for position in POSITIONS:
        instance = f"x{prefix}{position}"
        guesses += [f"v({instance}.{node})={rail_v:.5f}" for node in ("fm", "sm", "start_buffer", "stop_buffer",
                                                                    "na", "nb")]
        guesses += [f"v({instance}.{node})=0" for node in ("start_tap", "stop_tap")]
    return [".nodeset " + " ".join(guesses[i:i + 6]) for i in range(0, len(guesses), 6)]


def slew_deck(header, netlist, rail_v, well_v):
    half = rail_v / 2
    watched = {}
    for line in LINES:
        watched[(line, "first")] = stage_inner("slew_", line)
        watched[(line, "second")] = stage_output("slew_", line)

    lines = ["Line stage slew", header, netlist, *supplies(rail_v, well_v),
             f"vedge edge 0 pwl(0 0 {EDGE_START_PS}p 0 {EDGE_START_PS + EDGE_RISE_PS}p {rail_v:.5f})",
             "rfast edge slew_f0 50", "rslow edge slew_s0 50", *chain("slew_"), *reset_nodesets("slew_", rail_v)]
    # The meas command of a control block has no deriv, so the slope is a vector of its own.
    lines += [".control", f"save {' '.join(watched.values())}", f"tran 1p {STOP_NS}n 0 {MAX_STEP}"]
    for (line, inverter), node in watched.items():
        stem = f"{line}_{inverter}"
        lines += [f"let {stem}_rate = deriv(v({node}))",
                  f"meas tran {stem}_slew find {stem}_rate when v({node})={half:.5f} {INVERTERS[inverter]}=1",
                  echo(f"{stem}_slew")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_jitter(header, netlist, rail_v, well_v, workdir):
    """Time jitter of one fast-line and one slow-line stage from .noise at half-rail bias over the slew of a
    launched edge, an estimate because ngspice's devices are silent in a transient."""
    rail_v = positive(rail_v, "rail")
    well_v = number(well_v, "well")
    if not 0 < well_v <= rail_v:
        raise MeasurementError(f"well at {well_v} V is outside 0 to the {rail_v} V rail")
    check_cell(netlist)
    workdir = Path(workdir)

    values = {}
    noise_names = [name for name in value_names() if not name.endswith("_slew")]
    values.update(ngspice.run(noise_deck(header, netlist, rail_v, well_v), workdir / "noise", "noise", noise_names))
    slew_names = [name for name in value_names() if name.endswith("_slew")]
    values.update(ngspice.run(slew_deck(header, netlist, rail_v, well_v), workdir / "slew", "slew", slew_names))
    return stage_noise(values, rail_v)
