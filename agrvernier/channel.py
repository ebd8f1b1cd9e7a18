import os
import re
import resource
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice
from .measure import MeasurementError
from .trim import search

ROOT = Path(__file__).resolve().parent.parent
CELLS = 16
RISE_PS = 100.0
SOURCE_OHMS = 50
TOP = "agrvernier"
DIRECT = "agrvernier_direct"
STRING = "xdut.xchan.xbias.xstring"
CORE = "xdut.xchan.xcore"

# Time step. Trapezoidal integration under truncation-error control with a loose ceiling, checked
# against a 0.5 ps maximum step on a launch at 128 ps at tt, slow and fast: every arrival difference
# within 0.1 ps, at about a quarter of that run's CPU (doc/design_notes.rst).
STEP_OPTIONS = ".option sparse method=trap trtol=0.1"
MAX_STEP_PS = 1000.0

# Conversion timing (ns)
CLEAR_FALL_NS = 0.5
START_NS = 1.0
READ_AFTER_STOP_NS = 5.0
LAUNCH_TAIL_NS = 3.0
CYCLE_NS = 200.0
FULL_SCALE_PS = 16 * 8.0
RETRY_AIDS = ({}, {"extra": ".option rshunt=1e12"}, {"whole": False})
CLEAR_WIDTH_NS = 20.0
CLEAR_TO_START_NS = 100.0


@dataclass
class Corner:
    vdd: float
    vref: float
    ibias: float
    header: str
    netlist: str
    name: str = "tt"
    seed: str = ""

    @classmethod
    def from_signoff(cls):
        header, netlist = ngspice.header_and_netlist()

        def number(key):
            raw = os.environ.get(key, "")
            try:
                return float(raw)
            except ValueError:
                raise ngspice.SimulationError(f"{key} is not a number: {raw!r}") from None
        return cls(number("SIGNOFF_VDD"), number("SIGNOFF_VREF"), number("SIGNOFF_IBIAS"), header, netlist,
                   os.environ.get("SIGNOFF_CORNER", "corner"), os.environ.get("SIGNOFF_SEED", ""))


@dataclass
class Timing:
    """Pin edges of one run, in ns: (time, level) steps of each input."""
    start_ns: float
    stop_ns: float
    end_ns: float
    clear_edges: list = field(default_factory=list)
    start_edges: list = field(default_factory=list)
    stop_edges: list = field(default_factory=list)

    @property
    def read_ns(self):
        return self.stop_ns + READ_AFTER_STOP_NS


@dataclass
class Launch:
    pin_ps: float
    difference_ps: np.ndarray     # stop tap minus start tap at cells 1..16: positive where start leads
    rail_v: float
    well_v: float
    lead_droop_v: float           # rail fall from the start pin to the start edge at cell 1's tap
    droop_v_per_ps: float         # rail fall from there to the stop edge at cell 16's tap


@dataclass
class Conversion:
    interval_ps: float
    pin_ps: float
    bits: list
    code: int
    valid: bool
    rail_start_v: float
    rail_low_v: float

    @property
    def droop_mv(self):
        return 1e3 * (self.rail_start_v - self.rail_low_v)

    @property
    def ones(self):
        return sum(self.bits)


def edge_points(edges, initial=0):
    """(time_ns, level) corners of the drive: each step ramps over the rise time from its own time.

    A step that comes before the previous ramp has ended (a pulse narrower than the rise) cuts that
    ramp where the two meet, so the half-level crossings stay as far apart as the steps.
    """
    rise = RISE_PS * 1e-3
    points = [(0.0, float(initial))]
    level, ramp_start, ramp_from = initial, None, initial
    for time_ns, new in edges:
        if points and time_ns < points[-1][0]:
            if ramp_start is None or time_ns < ramp_start:
                raise ValueError(f"edge at {time_ns} ns comes before the one it follows")
            meet = 0.5 * (ramp_start + time_ns + rise)
            points[-1] = (meet, ramp_from + (level - ramp_from) * (meet - ramp_start) / rise)
        else:
            points.append((time_ns, float(level)))
        points.append((time_ns + rise, float(new)))
        level, ramp_start, ramp_from = new, time_ns, level
    return points


def edge_source(name, node, vdd, edges, initial=0):
    """PWL through a 50 ohm driver. edges: (time_ns, level 0/1) steps from the initial level."""
    points = " ".join(f"{time:.6f}n {level * vdd:.4f}" for time, level in edge_points(edges, initial))
    return (f"v{name} {name}_drive 0 pwl({points})\n"
            f"r{name} {name}_drive {node} {SOURCE_OHMS}\n")


def single(interval_ps, tail_ns, stop_width_ps=None, start_ns=START_NS):
    """One conversion from the operating point with clear high."""
    stop = start_ns + interval_ps * 1e-3
    stop_edges = [(stop, 1)]
    if stop_width_ps is not None:
        stop_edges.append((stop + stop_width_ps * 1e-3, 0))
    end = max(start_ns, stop) + tail_ns
    return Timing(start_ns, stop, end, [(CLEAR_FALL_NS, 0)], [(start_ns, 1)], stop_edges)


def shortest(interval_ps, tail_ns):
    """The same conversion at the shortest timing: a conversion at the same interval one cycle
    earlier, clear high for its minimum width, and start its minimum time after clear rose."""
    first = START_NS
    start = first + CYCLE_NS
    clear_rise = start - CLEAR_TO_START_NS
    stop = start + interval_ps * 1e-3
    clear = [(CLEAR_FALL_NS, 0), (clear_rise, 1), (clear_rise + CLEAR_WIDTH_NS, 0)]
    start_edges = [(first, 1), (clear_rise, 0), (start, 1)]
    stop_edges = [(first + interval_ps * 1e-3, 1), (clear_rise, 0), (stop, 1)]
    end = max(start, stop) + tail_ns
    return Timing(start, stop, end, clear, start_edges, stop_edges)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


class Channel:
    """Whole-channel runs of one corner and mismatch sample, each deck in its own folder.

    Every deck puts the channel instance first, so that every run of one seed draws the same
    mismatch for the channel's devices.
    """

    def __init__(self, corner, workdir, top=TOP):
        self.corner = corner
        self.workdir = Path(workdir)
        self.top = top
        self.runs = 0
        self.cpu = 0.0
        self.launches = {}
        self.nodes = {}
        self.lock = threading.Lock()

    def folder(self, label):
        """A numbered run folder of its own, also when conversions run side by side."""
        with self.lock:
            self.runs += 1
            return self.workdir / f"{self.runs:03d}_{label}"

    @property
    def rail(self):
        return "vdd_pin" if self.top == DIRECT else "xdut.rail"

    def defined(self, subcircuit):
        return re.search(rf"^\.subckt\s+{subcircuit}\b", self.corner.netlist, re.I | re.M) is not None

    def core_node(self, *path):
        return core_node(self.corner.netlist, CORE, *path)

    def nodesets(self, code, therm_high=False, whole=True):
        """Nodesets for the operating point, which otherwise can fall back to a transient one (up to
        about 190 s of CPU) or fail under mismatch.

        With clear high both arbiter outputs are low, so each level shifter's cross-coupled pair only
        holds its state and the operating point has no unique answer. The channel settles once at each
        bias code from the reset state that the circuit is known to sit in, with a chosen therm state;
        every later run at that code starts from the whole of that answer. An answer of another code
        holds the trim inverters, the multiplexer and the well buffer in that code's state, and made
        the next code's operating point fail its homotopies.
        """
        known = self.nodes.get(code) if whole else None
        guesses = dict(known) if known else self.reset_state(code, therm_high)
        vdd = self.corner.vdd
        well = 1.0 - 0.065 - 0.01733 * code
        if self.top != DIRECT:
            guesses["xdut.xchan.nwell"] = well
        else:
            # the well bias of the direct copy is ratiometric to vdd
            guesses["xdut.xchan.nwell"] = vdd * well
        names = sorted(guesses)
        return [".nodeset " + " ".join(f"v({name})={guesses[name]:.6g}" for name in names[start:start + 8])
                for start in range(0, len(names), 8)]

    def reset_state(self, code, therm_high=False):
        """Node voltages of the channel held in reset with clear high, from the circuit.

        Both lines sit low, so every stage's inner nodes and buffers sit at the rail and every tap
        low; each edge capture holds its latch at the rail. The string taps divide the rail, and the
        multiplexer tree passes the tap that the trim code picks. Bias and loop nodes start near
        their values at tt (rail 1.0 V, nbias about 0.28 V). The pass device's gate sits 0.38 V below
        vdd at tt, 0.51 V at slow and 0.25 V at fast; a guess of 0.45 V below vdd converges directly at
        all three, where 0.4 V did not at slow. Nodes left out start from 0 V, where the reset state
        has them.
        """
        vdd = self.corner.vdd
        rail = vdd if self.top == DIRECT else 1.0
        guesses = {"xdut.nbias": 0.28, "ibias": 0.28}
        if self.top != DIRECT:
            guesses.update({"xdut.rail": rail, "xdut.fb": self.corner.vref, "xdut.xldo.gate": vdd - 0.45,
                            "xdut.xldo.mirror": vdd - 0.45, "xdut.xldo.tail": 0.17})
        cells = ["xlead1", "xlead2", "xend"] + [f"xcell{k}" for k in range(1, CELLS + 1)]
        for cell in cells:
            for node in ("fm", "na", "nb", "sm", "start_buffer", "stop_buffer"):
                guesses[self.core_node("xarray", cell, node)] = rail
        for capture in ("xstart", "xstop"):
            for node in ("setb", "pull"):
                guesses[self.core_node(capture, node)] = rail
        taps = [rail * (0.935 - 0.01733 * k) for k in range(CELLS)]
        guesses.update(string_nodes(code, taps, vdd))
        guesses["xdut.xchan.xbias.xbuffer.tail"] = 0.37
        for k in range(1, CELLS + 1):
            guesses[self.core_node(f"xshift{k}", "node_a")] = 0.0 if therm_high else vdd
            guesses[self.core_node(f"xshift{k}", "node_ab")] = vdd if therm_high else 0.0
        return guesses

    def operating_point(self, code, supply=None):
        """Settle the channel once at a bias code and keep every node voltage as the guess for later
        runs at that code.

        Fallbacks are tried in a fixed order: therm low, a 1 Tohm shunt on every node, therm high.
        """
        if code in self.nodes:
            return self.nodes[code]
        attempts = [("", False), (".option rshunt=1e12", False), ("", True)]
        failures = []
        for extra, therm_high in attempts:
            run = single(0.0, LAUNCH_TAIL_NS)
            deck = self.deck(code, run, ["print all"], supply, therm_high=therm_high, extra=extra,
                             analysis="op", title="operating point")
            folder = self.folder("operating_point")
            before = cpu_seconds()
            try:
                log = ngspice.run_log(deck, folder, "operating_point")
            except ngspice.SimulationError as error:
                failures.append(str(error))
                continue
            finally:
                self.cpu += cpu_seconds() - before
            nodes = ngspice.node_voltages(log)
            if nodes:
                # ngspice drops a nodeset on a node that is not there without a word
                unknown = sorted(set(self.reset_state(code, therm_high)) - set(nodes))
                if unknown:
                    raise ngspice.SimulationError("nodesets on no node of the channel: " + ", ".join(unknown[:4]))
                self.nodes[code] = nodes
                return nodes
            failures.append("no node voltages")
        raise ngspice.SimulationError("operating point failed: " + "; ".join(failures))

    def deck(self, code, run, control, supply=None, encoder=False, title="whole channel",
             therm_high=False, extra="", analysis="tran", whole=True):
        if analysis == "tran" and code not in self.nodes:
            self.operating_point(code, supply)
        vdd = self.corner.vdd
        therm = " ".join(f"therm{k}" for k in range(CELLS))
        lines = [f"* {title}", self.corner.header.rstrip(), STEP_OPTIONS, extra, self.corner.netlist.rstrip()]
        # A drawn level comes with the netlist, extracted.
        for level in ("vernier_array", "vernier_core", "bias_dac", "agrvernier"):
            if not self.defined(level):
                lines.append(f".include {ROOT / 'spice' / (level + '.spice')}")
        lines.append(f"xdut vdd_pin 0 vref_pin ibias en clear start stop trim0 trim1 trim2 trim3 {therm} {self.top}")

        # SUPPLY AND BIAS
        lines.append(f"vsupply vdd_source 0 {supply or vdd}")
        lines.append("rsupply vdd_source vdd_pin 0.5")
        lines.append(f"vref vref_source 0 {self.corner.vref}")
        lines.append("rref vref_source vref_pin 10k")
        lines.append(f"iibias 0 ibias {self.corner.ibias}")
        lines.append(f"ven en_source 0 {vdd}")
        lines.append("ren en_source en 1k")

        # TRIM PINS
        for bit in range(4):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"vtrim{bit} trim{bit}_source 0 {level}")
            lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")

        # EDGES
        lines.append(edge_source("clear", "clear", vdd, run.clear_edges, initial=1).rstrip())
        lines.append(edge_source("start", "start", vdd, run.start_edges).rstrip())
        lines.append(edge_source("stop", "stop", vdd, run.stop_edges).rstrip())

        # OPERATING POINT
        lines.extend(self.nodesets(code, therm_high, whole))

        # THERM LOADS
        lines.append(f".include {ROOT / 'benches' / 'include' / 'therm_loads.spice'}")
        if encoder:
            lines.extend(encoder_lines(vdd, run))
        lines.append(".control")
        if analysis == "op":
            lines.append("op")
        else:
            lines.append(f"tran 1p {run.end_ns:.4f}n 0 {MAX_STEP_PS}p")
        lines.extend(control)
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, build, expected, label):
        """Run a deck, and again with the next convergence aid if the run fails.

        Under mismatch an operating point that starts from the settled answer of the deck's code can
        still run into NaN, so the aids are tried in a fixed order: that answer's nodesets, the same
        with a 1 Tohm shunt on every node, and the reset state alone.
        """
        failures = []
        for aid in RETRY_AIDS:
            deck = build(**aid)   # settles the channel first where its code is new
            folder = self.folder(label)
            before = cpu_seconds()
            try:
                return ngspice.run(deck, folder, label, expected)
            except ngspice.SimulationError as error:
                failures.append(str(error))
            finally:
                self.cpu += cpu_seconds() - before
        raise ngspice.SimulationError(f"{label} failed with every convergence aid: " + "; ".join(failures))

    # LAUNCH
    def launch(self, code, interval_ps=0.0, supply=None, start_ns=START_NS):
        """Both edges launched once; the stop-minus-start arrival difference at every arbiter."""
        key = (code, round(interval_ps, 6), supply, start_ns)
        if key not in self.launches:
            self.launches[key] = self._launch(code, interval_ps, supply, start_ns)
        return self.launches[key]

    def _launch(self, code, interval_ps, supply, start_ns):
        run = single(interval_ps, LAUNCH_TAIL_NS, start_ns=start_ns)
        control, names = pin_measures(run, self.corner.vdd)
        after = min(run.start_ns, run.stop_ns) - 0.05
        for k in range(1, CELLS + 1):
            for line in ("start", "stop"):
                tap = self.core_node("xarray", f"xcell{k}", f"{line}_tap")
                control.append(f"meas tran {line}{k} when v({tap})=0.5 rise=1 from={after}n")
            control.append(f"let d{k} = (stop{k} - start{k})*1e12")
            control.append(ngspice.report(f"d{k}", None))
            names.append(f"d{k}")
        control.append(f"meas tran rail find v({self.rail}) at={run.start_ns}n")
        control.append(f"meas tran nwell find v(xdut.xchan.nwell) at={run.start_ns}n")
        control.append("let well = rail - nwell")
        first = self.core_node("xarray", "xcell1", "start_tap")
        last = self.core_node("xarray", f"xcell{CELLS}", "stop_tap")
        control.append(f"meas tran rail_first find v({self.rail}) when v({first})=0.5 rise=1 from={after}n")
        control.append(f"meas tran rail_last find v({self.rail}) when v({last})=0.5 rise=1 from={after}n")
        control.append("let lead_droop = rail - rail_first")
        control.append(f"let droop = (rail_first - rail_last)/((stop{CELLS} - start1)*1e12)")
        control += [ngspice.report(name, None) for name in ("rail", "well", "lead_droop", "droop")]
        names += ["rail", "well", "lead_droop", "droop"]
        values = self.simulate(lambda **aid: self.deck(code, run, control, supply, **aid), names,
                               f"launch_code{code}")
        return Launch(values["pin"], np.array([values[f"d{k}"] for k in range(1, CELLS + 1)]),
                      values["rail"], values["well"], values["lead_droop"], values["droop"])

    def step(self, code):
        """Mean step T16/16 at a bias code, from one launch at the nominal full scale.

        Cell 16's arbiter sees the pin interval less its threshold, so near full scale T16 is the pin
        interval less its arrival difference. A launch with both edges together gives a larger slope
        than T16/16, because there the stop line does not run on a rail that the start line has
        already drawn down.
        """
        launch = self.launch(code, FULL_SCALE_PS)
        return (launch.pin_ps - launch.difference_ps[-1]) / CELLS

    def trim(self):
        """Bias code nearest the target step, and the steps probed on the way."""
        return search(self.step)

    # CONVERSION
    def convert(self, code, interval_ps, encoder=False, shortest_timing=False, stop_width_ps=None,
                supply=None, label="convert"):
        tail = READ_AFTER_STOP_NS + (1.75 if encoder else 0.25)
        if shortest_timing:
            run = shortest(interval_ps, tail)
        else:
            run = single(interval_ps, tail, stop_width_ps)
        control, names = pin_measures(run, self.corner.vdd)
        vdd = self.corner.vdd
        for k in range(CELLS):
            control.append(f"meas tran bit{k} find v(therm{k}) at={run.read_ns}n")
            control.append(ngspice.report(f"bit{k}", None))
            names.append(f"bit{k}")
        control.append(f"meas tran rail_start find v({self.rail}) at={run.start_ns}n")
        control.append(f"meas tran rail_low min v({self.rail}) from={run.start_ns}n to={run.read_ns}n")
        control += [ngspice.report("rail_start", None), ngspice.report("rail_low", None)]
        names += ["rail_start", "rail_low"]
        if encoder:
            code_ns = run.read_ns + 1.25
            # A measure named after its node would replace that node's vector in ngspice, so the
            # encoder's outputs are read under names of their own.
            for k in range(5):
                control.append(f"meas tran read_code{k} find v(code{k}) at={code_ns}n")
                control.append(ngspice.report(f"read_code{k}", None))
                names.append(f"read_code{k}")
            control.append(f"meas tran read_valid find v(valid) at={code_ns}n")
            control.append(ngspice.report("read_valid", None))
            names.append("read_valid")
        values = self.simulate(lambda **aid: self.deck(code, run, control, supply, encoder, **aid), names, label)
        bits = [int(values[f"bit{k}"] > vdd / 2) for k in range(CELLS)]
        if encoder:
            # the encoder's outputs come back through bridges that swing 0 to 1 V
            number = sum(int(values[f"read_code{k}"] > 0.5) << k for k in range(5))
            valid = values["read_valid"] > 0.5
        else:
            number, valid = sum(bits), True
        return Conversion(interval_ps, values["pin"], bits, number, valid,
                          values["rail_start"], values["rail_low"])


def instantiates(netlist, parent, child):
    """Whether the netlist's first definition of parent, the one that ngspice keeps, holds an instance
    of child. A level that the netlist does not define is the schematic that a deck includes, which does."""
    body = re.search(rf"^\.subckt\s+{parent}\b(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not body:
        if re.search(rf"^\.subckt\s+{parent}\b", netlist, re.I | re.M):
            raise ngspice.SimulationError(f"{parent} has no .ends")
        return True
    for line in re.sub(r"\n\s*\+", " ", body.group(1)).lower().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and child.lower() in fields[1:]:
            return True
    return False


def core_node(netlist, instance, *path):
    """An inner node of vernier_core, given as its schematic's hierarchy below the instance:
    ("xarray", "xcell3", "fm"), ("xarray", "f3") or ("xstart", "setb").

    An extracted level is flat and joins the hierarchy below it with underscores. The drawn core names
    these xarray_xcell3_fm, xarray_f3 and xstart_setb, and a drawn array under the schematic core names
    the first xarray.xcell3_fm."""
    if not instantiates(netlist, "vernier_core", "vernier_array"):
        return f"{instance}.{'_'.join(path)}"
    if path[0] == "xarray" and not instantiates(netlist, "vernier_array", "vernier_cell"):
        return f"{instance}.xarray.{'_'.join(path[1:])}"
    return ".".join((instance, *path))


def string_nodes(code, taps, vdd):
    """The string's taps, the multiplexer nodes that pass the tap the code picks (one bit a level,
    trim0 first), and the trim inverters' outputs."""
    nodes = {f"{STRING}.t{k}": value for k, value in enumerate(taps)}
    for level, name in enumerate(("a", "b", "c")):
        taps = [taps[2 * j + ((code >> level) & 1)] for j in range(len(taps) // 2)]
        nodes.update({f"{STRING}.{name}{j}": value for j, value in enumerate(taps)})
    for bit in range(4):
        nodes[f"{STRING}.trim{bit}b"] = 0.0 if (code >> bit) & 1 else vdd
    nodes["xdut.xchan.xbias.tap"] = taps[(code >> 3) & 1]
    return nodes


def pin_measures(run, vdd):
    """Interval at the pins, from the half-supply crossings of the measured edges."""
    after = min(run.start_ns, run.stop_ns) - 0.05
    control = [f"meas tran start_pin when v(start)={vdd / 2} rise=1 from={after}n",
               f"meas tran stop_pin when v(stop)={vdd / 2} rise=1 from={after}n",
               "let pin = (stop_pin - start_pin)*1e12",
               ngspice.report("pin", None)]
    return control, ["pin"]


def encoder_lines(vdd, run):
    """vernier_encoder from the RTL through d_cosim, sampling therm 5 ns after stop."""
    vvp = ROOT / "build" / "rtl" / "vernier_encoder.vvp"
    if not vvp.exists():
        raise ngspice.SimulationError(f"encoder not built: {vvp}")
    therm = " ".join(f"therm{k}" for k in reversed(range(CELLS)))
    digital = " ".join(f"d_therm{k}" for k in reversed(range(CELLS)))
    code_bits = " ".join(f"d_code{k}" for k in reversed(range(5)))
    code_out = " ".join(f"code{k}" for k in reversed(range(5)))
    return [
        f"vclk clk 0 pulse(0 {vdd} {run.read_ns}n 50p 50p 0.45n 1n)",
        f"vrst rst_n 0 pwl(0 0 0.2n 0 0.3n {vdd})",
        f"vsample sample 0 {vdd}",
        f"abridge_in [clk rst_n sample {therm}] [d_clk d_rst_n d_sample {digital}] to_digital",
        f".model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f"aencoder [d_clk d_rst_n d_sample {digital}] [{code_bits} d_valid] encoder",
        f'.model encoder d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        f"abridge_out [{code_bits} d_valid] [{code_out} valid] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p",
    ]


def thresholds_from_launches(low, high):
    """T(k) where each arbiter's arrival difference crosses zero, interpolated between two launches."""
    slope = (high.difference_ps - low.difference_ps) / (high.pin_ps - low.pin_ps)
    if not np.all(np.isfinite(slope)) or np.any(slope <= 0):
        raise MeasurementError("arrival differences do not rise with the interval")
    return low.pin_ps - low.difference_ps / slope
