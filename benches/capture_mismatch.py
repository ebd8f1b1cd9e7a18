import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier import ngspice
from agrvernier.measure import MeasurementError

CAPTURE = "edge_capture"
LOAD = "vernier_cell"
SEEDS = (11, 12)
PAIRS = 32
BREAKDOWN_SEED = 11
LINE_V = 0.5
RISE_PS = 100.0
SOURCE_OHMS = 50
WELL_V = 0.814                     # rail less the forward bias of code 7
START_NS = 1.0
END_NS = 1.8
MAX_STEP_PS = 1.0                  # against 0.5 ps, no pair difference moves by more than 0.01 ps at tt
PULSE_WIDTH_PS = 200.0
NARROW_WIDTH_PS = 60.0
RESET_NS = 3.0
RESET_END_NS = 8.0
RESET_LIMIT_NS = 4.0               # a fifth of the shortest clear pulse
FUNCTION = ["delay_ps", "out_rise_ps", "line_rise_ps", "held_v", "cleared_v", "set_v", "reset_ns", "narrow_v"]
ARRIVALS = [f"{side}{k}" for k in range(1, PAIRS + 1) for side in ("start", "stop")]
DEVICE = re.compile(r"^(X\S+)\s.*\bsg13_(lv|hv)_(nmos|pmos)\b", re.IGNORECASE)


def subcircuit(netlist, name):
    """Lines of one subcircuit, .subckt and .ends included."""
    lines = netlist.splitlines()
    for first, line in enumerate(lines):
        if line.split()[:2] == [".subckt", name]:
            break
    else:
        raise ngspice.SimulationError(f"no subcircuit {name} in the netlist")
    for last in range(first, len(lines)):
        if lines[last].strip().lower().startswith(".ends"):
            return lines[first:last + 1]
    raise ngspice.SimulationError(f"subcircuit {name} has no .ends")


def devices(lines):
    names = [match.group(1) for match in map(DEVICE.match, lines) if match]
    if not names:
        raise ngspice.SimulationError("no MOS device found")
    return names


def repeats(lines):
    """Devices grouped with the repeated instances that share their nodes and sizes."""
    groups = {}
    for line in lines:
        match = DEVICE.match(line)
        if match:
            groups.setdefault(tuple(line.split()[1:]), []).append(match.group(1))
    return list(groups.values())


def quiet_copy(lines, new_name, keep=()):
    """A copy of a subcircuit under a new name with mismatch off on every MOS device but those kept."""
    copy = []
    for line in lines:
        if line.split()[:2] == [".subckt", lines[0].split()[1]]:
            line = line.replace(lines[0].split()[1], new_name, 1)
        match = DEVICE.match(line)
        if match and match.group(1) not in keep:
            line += " mm_ok=0"
        copy.append(line)
    return "\n".join(copy)


def mismatch_header(header, seed):
    """The corner's header with the low-voltage MOS models drawing mismatch from a fixed seed."""
    lines = []
    found = False
    for line in header.splitlines():
        match = re.match(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)(_mismatch)?\s*$", line)
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            found = True
        if line.startswith(".option"):
            line = re.sub(r"\bseed=\d+", "", line).rstrip() + f" seed={seed}"
        lines.append(line)
    if not found:
        raise ngspice.SimulationError("the header has no cornerMOSlv.lib line")
    return "\n".join(lines)


def edge(name, node, vdd, times_ns, initial=0):
    """A PWL source through 50 ohm that toggles at each time, with 100 ps edges."""
    level = initial
    points = [f"0 {level * vdd:.4f}"]
    for time in times_ns:
        points.append(f"{time:.4f}n {level * vdd:.4f}")
        level = 1 - level
        points.append(f"{time + RISE_PS * 1e-3:.4f}n {level * vdd:.4f}")
    points.append(f"100n {level * vdd:.4f}")
    return f"v{name} {name}_drive 0 pwl({' '.join(points)})\nr{name} {name}_drive {node} {SOURCE_OHMS}\n"


def narrow_pulse(vdd):
    """A pulse 60 ps wide at half of vdd on 100 ps slopes, so it peaks short of vdd."""
    slope = vdd / (RISE_PS * 1e-3)
    half = START_NS + 0.5 * RISE_PS * 1e-3
    peak = half + 0.5 * NARROW_WIDTH_PS * 1e-3
    end = half + NARROW_WIDTH_PS * 1e-3 + 0.5 * RISE_PS * 1e-3
    return (f"vin_narrow in_narrow_drive 0 pwl(0 0 {START_NS}n 0 {peak:.4f}n {slope * (peak - START_NS):.4f} "
            f"{end:.4f}n 0 100n 0)\nrin_narrow in_narrow_drive in_narrow {SOURCE_OHMS}\n")


def pair_deck(title, header, netlist, vdd, capture, load, pairs=PAIRS):
    """Pairs of captures fed from one edge, each pair on its own rail resistor and loading one
    line-start cell as the array does (start capture into the fast input, stop into the slow one)."""
    deck = [title, header, netlist, capture, load, "",
            "* SUPPLIES",
            "vrail rail_source 0 1.0",
            f"vwell well_source 0 {WELL_V}",
            "",
            "* PINS",
            edge("clear", "clear_pin", vdd, [0.2], initial=1),
            f"vin in_drive 0 pwl(0 0 {START_NS}n 0 {START_NS + RISE_PS * 1e-3:.4f}n {vdd})",
            "* PAIRS"]
    capture_name = capture.split()[1]
    load_name = load.split()[1]
    for k in range(1, pairs + 1):
        deck += [f"rrail{k} rail_source vddl{k} 1",
                 f"rwell{k} well_source nwell{k} 1k",
                 f"cwell{k} nwell{k} vddl{k} 10p",
                 f"rstart{k} in_drive start{k} {SOURCE_OHMS}",
                 f"rstop{k} in_drive stop{k} {SOURCE_OHMS}",
                 f"xstart{k} start{k} clear_pin sin{k} vddl{k} 0 {capture_name}",
                 f"xstop{k} stop{k} clear_pin fin{k} vddl{k} 0 {capture_name}",
                 f"xlead{k} sin{k} lead_fast{k} fin{k} lead_slow{k} q{k} qb{k} vddl{k} nwell{k} 0 {load_name}"]
    deck += ["", ".control",
             "save " + " ".join(f"sin{k} fin{k}" for k in range(1, pairs + 1)),
             f"tran 0.1p {END_NS}n 0 {MAX_STEP_PS}p"]
    for k in range(1, pairs + 1):
        deck += [f"meas tran start{k} when v(sin{k})={LINE_V} rise=1",
                 f"meas tran stop{k} when v(fin{k})={LINE_V} rise=1",
                 ngspice.report(f"start{k}", f"start{k}"), ngspice.report(f"stop{k}", f"stop{k}")]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def function_deck(header, netlist, vdd):
    """Nominal captures, each with two line-start cells behind it as in the array: a 200 ps pulse,
    an edge held off by clear, clear rising while in is high, and a 60 ps pulse."""
    start = START_NS
    fall = start + PULSE_WIDTH_PS * 1e-3
    cases = {"pulse": ([0.2], [start, fall]),
             "cleared": ([], [start]),
             "reset": ([0.2, RESET_NS], [start]),
             "narrow": ([0.2], None)}
    deck = ["Edge-capture function", header, netlist, "",
            "vrail rail_source 0 1.0",
            "rrail rail_source vddl 1",
            f"vwell well_source 0 {WELL_V}",
            "rwell well_source nwell 1k",
            "cwell nwell vddl 10p"]
    for case, (clear_times, in_times) in cases.items():
        source = edge(f"in_{case}", f"in_{case}", vdd, in_times) if in_times else narrow_pulse(vdd)
        deck += [edge(f"clear_{case}", f"clear_{case}", vdd, clear_times, initial=1),
                 source,
                 f"x{case} in_{case} clear_{case} out_{case} vddl 0 {CAPTURE}",
                 f"x{case}_lead1 out_{case} {case}_fast1 {case}_other {case}_slow1 {case}_q1 {case}_qb1 "
                 f"vddl nwell 0 {LOAD}",
                 f"x{case}_lead2 {case}_slow1 {case}_fast2 {case}_fast1 {case}_slow2 {case}_q2 {case}_qb2 "
                 f"vddl nwell 0 {LOAD}",
                 f"v{case}_other {case}_other 0 0"]
    deck += ["", ".control",
             "save in_pulse out_pulse pulse_fast1 out_cleared clear_reset out_reset out_narrow",
             f"tran 0.1p {RESET_END_NS}n 0 {MAX_STEP_PS}p",
             f"meas tran in_half when v(in_pulse)={vdd / 2} rise=1",
             f"meas tran out_half when v(out_pulse)={LINE_V} rise=1",
             "meas tran out_low when v(out_pulse)=0.2 rise=1",
             "meas tran out_high when v(out_pulse)=0.8 rise=1",
             "meas tran line_low when v(pulse_fast1)=0.2 rise=1",
             "meas tran line_high when v(pulse_fast1)=0.8 rise=1",
             "meas tran held_v find v(out_pulse) at=2.9n",
             "meas tran cleared_v max v(out_cleared) from=0.5n to=2.9n",
             "meas tran set_v find v(out_reset) at=2.9n",
             f"meas tran clear_rise when v(clear_reset)={vdd / 2} rise=1",
             "meas tran out_fall when v(out_reset)=0.1 fall=1",
             "let reset_ns = (out_fall - clear_rise)*1e9",
             "meas tran narrow_v find v(out_narrow) at=2.9n",
             "let delay_ps = (out_half - in_half)*1e12",
             "let out_rise_ps = (out_high - out_low)*1e12",
             "let line_rise_ps = (line_high - line_low)*1e12"]
    deck += [ngspice.report(name, name) for name in FUNCTION]
    deck += [".endc", ".end", ""]
    return "\n".join(deck)


def differences(values, pairs=PAIRS):
    """Stop-capture arrival less start-capture arrival of every pair, in ps."""
    try:
        return np.array([(values[f"stop{k}"] - values[f"start{k}"]) * 1e12 for k in range(1, pairs + 1)])
    except KeyError as missing:
        raise MeasurementError(f"no arrival {missing}") from None


def spread(samples):
    """Mean and sample sigma of a set of pair differences (ps)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8:
        raise MeasurementError(f"{samples.size} pair differences, at least 8 needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a pair difference is not a number")
    return float(samples.mean()), float(samples.std(ddof=1))


def unexplained(total, shares):
    """Part of a sigma that the shares, added in quadrature, leave out (negative when they overshoot)."""
    rest = total ** 2 - sum(share ** 2 for share in shares)
    return float(np.sign(rest) * np.sqrt(abs(rest)))


def main():
    header, netlist = ngspice.header_and_netlist()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    capture = subcircuit(netlist, CAPTURE)
    load = subcircuit(netlist, LOAD)

    # FUNCTION
    values = ngspice.run(function_deck(header, netlist, vdd), folder / "function", "function", FUNCTION)
    print(f"delay_ps = {values['delay_ps']:.2f}")
    print(f"out_rise_ps = {values['out_rise_ps']:.2f}")
    print(f"line_rise_ps = {values['line_rise_ps']:.2f}")
    print(f"narrow_held = {int(values['narrow_v'] > 0.9)}")
    print(f"reset_ns = {values['reset_ns']:.3f}")
    checks = {"pulse_held": values["held_v"] > 0.9,
              "clear_dominant": values["cleared_v"] < 0.1,
              "set_in_high": values["set_v"] > 0.9,
              "reset_in_high": values["reset_ns"] < RESET_LIMIT_NS}
    for name, passed in checks.items():
        print(f"{name} = {int(passed)}")

    # PAIRS, EVERY DEVICE DRAWING
    everything = quiet_copy(capture, "capture_all", devices(capture))
    loaded = quiet_copy(load, "load_all", devices(load))
    quiet_capture = quiet_copy(capture, "capture_quiet")
    quiet_load = quiet_copy(load, "load_quiet")
    total = []
    for seed in SEEDS:
        deck = pair_deck(f"Edge-capture pairs, seed {seed}", mismatch_header(header, seed), netlist, vdd,
                         everything, loaded)
        values = ngspice.run(deck, folder / f"seed{seed}", "pairs", ARRIVALS)
        total.extend(differences(values))
    mean, sigma = spread(total)
    print(f"pairs = {len(total)}")
    print(f"mean_ps = {mean:.3f}")
    print(f"sigma_ps = {sigma:.3f}")

    # SHARES
    # One device of the capture, with its repeated instances, draws at a time in both captures of
    # every pair; then the load cell alone.
    header_breakdown = mismatch_header(header, BREAKDOWN_SEED)
    shares = []
    groups = [(group[0], quiet_copy(capture, "capture_one", group), quiet_load) for group in repeats(capture)]
    groups.append(("load", quiet_capture, loaded))
    for name, capture_copy, load_copy in groups:
        deck = pair_deck(f"Edge-capture pairs, {name} alone", header_breakdown, netlist, vdd,
                         capture_copy, load_copy)
        values = ngspice.run(deck, folder / f"share_{name}", "pairs", ARRIVALS)
        share = spread(differences(values))[1]
        shares.append(share)
        print(f"share_{name.lower()}_ps = {share:.3f}")
    print(f"unexplained_ps = {unexplained(sigma, shares):.3f}")

    if not all(checks.values()):
        sys.exit("edge capture failed a function check")


if __name__ == "__main__":
    main()
