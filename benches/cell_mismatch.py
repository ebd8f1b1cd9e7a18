import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier import ngspice
from agrvernier.mismatch import (check_groups, deviations, interpolated_code, mismatch_header, quiet, renamed,
                                 schematic_names, shares, sigma, stage_pairs, tap_paths, transistors, trimmed_code)

CELL = "vernier_cell"
SCHEMATIC = Path(__file__).resolve().parent.parent / "build" / "xschem" / f"{CELL}.spice"
SEEDS = range(1, 17)
TARGET_STEP_PS = 8.0
CHAIN_CELLS = 12
ARBITERS = 16

# DEVICE GROUPS
GROUPS = {
    "first": ["XM2", "XM41", "XM10", "XM42"],
    "pullup": ["XM3", "XM29", "XM31", "XM11", "XM30", "XM32"],
    "reset": ["XM1", "XM4", "XM9", "XM12"],
    "tap_first": ["XM5", "XM6", "XM33", "XM34", "XM13", "XM14", "XM37", "XM38"],
    "tap_second": ["XM7", "XM35", "XM36", "XM8", "XM15", "XM39", "XM40", "XM16"],
    "arbiter": ["XM17", "XM18", "XM19", "XM20", "XM21", "XM22", "XM23", "XM24",
                "XM25", "XM26", "XM27", "XM28"],
}
LINE_GROUPS = ["first", "pullup", "reset", "tap_first", "tap_second", "arbiter"]

# TIME STEP
# Against 1 ps, a 2 ps maximum step moves a stage pair by at most 0.013 ps and a tap path by 0.03 ps.
MAX_STEP = "2p"

# ARBITER SEARCH
# The balance interval is bisected in one session, which keeps its mismatch draw across alterparam
# and reset. The nominal search starts wide, each mismatch search within 20 ps of the nominal balance.
NOMINAL_WINDOW_PS = 80.0
NOMINAL_HALVINGS = 12
WINDOW_PS = 20.0
HALVINGS = 9
DECIDED_NS = 1.4


def echo(name):
    return f'echo "{ngspice.MARK} {name} $&{name}"'


def well_volts(code):
    return 1.0 - (0.065 + 0.01733 * code)


def reset_nodesets(instances):
    """Reset state of each cell: lines and taps low, inner nodes, buffers and latch nodes at the rail."""
    guesses = []
    for instance in instances:
        guesses += [f"v({instance}.{node})=1.0" for node in ("fm", "sm", "start_buffer", "stop_buffer", "na", "nb")]
        guesses += [f"v({instance}.{node})=0" for node in ("start_tap", "stop_tap")]
    return [".nodeset " + " ".join(guesses[i:i + 8]) for i in range(0, len(guesses), 8)]


def supplies(code):
    return f"""
vrail rail_source 0 1.0
rrail rail_source vddl 1
vwell well_source 0 {well_volts(code):.5f}
rwell well_source nwell 1k
cwell nwell vddl 10p
"""


def chain_deck(header, cells, code):
    lines = ["Vernier cell chain under mismatch", header, cells, supplies(code),
             "vedge edge 0 pwl(0 0 100p 0 200p 1.0)", "rfast edge fast_in 50", "rslow edge slow_in 50",
             f"xlead1 fast_in fast_lead slow_in slow_lead qlead1 qblead1 vddl nwell 0 {CELL}",
             f"xlead2 fast_lead f0 slow_lead s0 qlead2 qblead2 vddl nwell 0 {CELL}"]
    for k in range(1, CHAIN_CELLS + 1):
        lines.append(f"xcell{k} f{k - 1} f{k} s{k - 1} s{k} q{k} qb{k} vddl nwell 0 {CELL}")
    lines.append(f"xend f{CHAIN_CELLS} f_end s{CHAIN_CELLS} s_end q_end qb_end vddl nwell 0 {CELL}")
    lines += reset_nodesets(["xlead1", "xlead2", "xend"] + [f"xcell{k}" for k in range(1, CHAIN_CELLS + 1)])

    taps = " ".join(f"xcell{k}.start_tap xcell{k}.stop_tap" for k in range(1, CHAIN_CELLS + 1))
    lines += [".control", f"save {' '.join(f'f{k} s{k}' for k in range(CHAIN_CELLS + 1))} {taps}",
              f"tran 1p {0.4 + 0.16 * (CHAIN_CELLS + 3):.2f}n 0 {MAX_STEP}"]
    for k in range(CHAIN_CELLS + 1):
        lines += [f"meas tran fast_line{k} when v(f{k})=0.5 rise=1", f"meas tran slow_line{k} when v(s{k})=0.5 rise=1",
                  echo(f"fast_line{k}"), echo(f"slow_line{k}")]
        if k:
            lines += [f"meas tran stop_arrival{k} when v(xcell{k}.stop_tap)=0.5 rise=1",
                      f"meas tran start_arrival{k} when v(xcell{k}.start_tap)=0.5 rise=1",
                      echo(f"stop_arrival{k}"), echo(f"start_arrival{k}")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_names():
    names = [f"{line}_line{k}" for k in range(CHAIN_CELLS + 1) for line in ("fast", "slow")]
    names += [f"{edge}_arrival{k}" for k in range(1, CHAIN_CELLS + 1) for edge in ("stop", "start")]
    return names


def chain_figures(values):
    """Stage pairs and tap paths (ps) of the measured cells, and the nominal stage and tap delays."""
    fast = [values[f"fast_line{k}"] for k in range(CHAIN_CELLS + 1)]
    slow = [values[f"slow_line{k}"] for k in range(CHAIN_CELLS + 1)]
    stop = [values[f"stop_arrival{k}"] for k in range(1, CHAIN_CELLS + 1)]
    start = [values[f"start_arrival{k}"] for k in range(1, CHAIN_CELLS + 1)]
    pairs = [1e12 * value for value in stage_pairs(fast, slow)]
    taps = [1e12 * value for value in tap_paths(fast[1:], slow[1:], stop, start)]
    return {
        "pairs": pairs,
        "taps": taps,
        "step": sum(pairs) / len(pairs),
        "fast_stage": 1e12 * (fast[-1] - fast[0]) / CHAIN_CELLS,
        "slow_stage": 1e12 * (slow[-1] - slow[0]) / CHAIN_CELLS,
        "tap_delay": 1e12 * sum(b - a for a, b in zip(fast[1:], stop)) / len(stop),
    }


def arbiter_deck(header, cells, load, code, centres_ps, window_ps, halvings):
    lines = ["Vernier arbiters under mismatch", header, cells, load, supplies(code)]
    for k in range(1, ARBITERS + 1):
        lines += [f".param delay{k}=0",
                  f"vfast{k} fin{k} 0 pulse(0 1 200p 60p 60p 5n 10n)",
                  f"vslow{k} sin{k} 0 pulse(0 1 {{200p + delay{k}}} 60p 60p 5n 10n)",
                  f"xarbiter{k} fin{k} fout{k} sin{k} sout{k} q{k} qb{k} vddl nwell 0 {CELL}",
                  f"xload{k} fout{k} fend{k} sout{k} send{k} qload{k} qbload{k} vddl nwell 0 {CELL}_load"]

    lines += reset_nodesets([f"x{kind}{k}" for kind in ("arbiter", "load") for k in range(1, ARBITERS + 1)])

    # The start edge's delay against the stop edge is bisected: q high means start came first,
    # so the balance lies at a later start.
    lines += [".control", f"save {' '.join(f'q{k}' for k in range(1, ARBITERS + 1))}"]
    for k, centre in enumerate(centres_ps, start=1):
        lines += [f"set low{k} = {(centre - window_ps) * 1e-12:.6e}", f"set high{k} = {(centre + window_ps) * 1e-12:.6e}"]
    lines.append(f"repeat {halvings}")
    for k in range(1, ARBITERS + 1):
        lines += [f"let middle = ($low{k} + $high{k})/2", f"set middle{k} = \"$&middle\"",
                  f"alterparam delay{k} = $&middle"]
    lines += ["reset", f"tran 1p {DECIDED_NS + 0.05:.2f}n 0 {MAX_STEP}"]
    for k in range(1, ARBITERS + 1):
        lines += [f"meas tran decision{k} find v(q{k}) at={DECIDED_NS}n",
                  f"if decision{k} > 0.5", f"set low{k} = \"$middle{k}\"", "else", f"set high{k} = \"$middle{k}\"",
                  "end"]
    lines.append("end")
    for k in range(1, ARBITERS + 1):
        lines += [f"let balance{k} = ($low{k} + $high{k})/2", echo(f"balance{k}")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def arbiter_balances(values, centres_ps, window_ps, halvings):
    """Balance intervals (ps), each checked to lie inside its search window."""
    resolution = 2 * window_ps / 2 ** halvings
    balances = []
    for k, centre in enumerate(centres_ps, start=1):
        balance = 1e12 * values[f"balance{k}"]
        if abs(balance - centre) > window_ps - resolution:
            raise ngspice.SimulationError(f"arbiter {k}: balance {balance:.2f} ps at the edge of its window")
        balances.append(balance)
    return balances


class Runs:
    def __init__(self, workdir, header, netlist, jobs):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.pool = ThreadPoolExecutor(max_workers=jobs)
        self.count = 0

    def cells(self, keep):
        return quiet(self.netlist, CELL, keep)

    def submit(self, name, deck, expected):
        self.count += 1
        return self.pool.submit(ngspice.run, deck, self.workdir / name, name, expected)

    def chain(self, name, code, keep, seed):
        deck = chain_deck(mismatch_header(self.header, seed), self.cells(keep), code)
        return self.submit(name, deck, chain_names())

    def arbiters(self, name, code, keep, seed, centres, window, halvings):
        load = renamed(quiet(self.netlist, CELL, []), CELL, f"{CELL}_load")
        deck = arbiter_deck(mismatch_header(self.header, seed), self.cells(keep), load, code, centres, window,
                            halvings)
        return self.submit(name, deck, [f"balance{k}" for k in range(1, ARBITERS + 1)])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--totals", action="store_true", help="skip the runs by device group")
    parser.add_argument("--code", type=int, help="bias code in place of the trimmed one")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="fewer seeds for a quick look")
    parser.add_argument("--skip", choices=["lines", "arbiter"], help="leave one part out while designing")
    args = parser.parse_args()

    seeds = SEEDS[:args.seeds]
    header, netlist = ngspice.header_and_netlist()
    if os.environ.get("SIGNOFF_SEED"):
        raise ngspice.SimulationError("this bench draws its own seeds; run it with --samples 0")
    # A drawn cell numbers its devices in drawing order; the groups name the schematic's devices.
    drawn = "extracted by Magic" in netlist
    if drawn:
        netlist = schematic_names(netlist, SCHEMATIC.read_text(), CELL)
    names = transistors(netlist, CELL)
    check_groups(names, GROUPS)
    print(f"cell = {'extracted' if drawn else 'schematic'}")
    runs = Runs(os.environ["SIGNOFF_DIR"], header, netlist, args.jobs)
    print(f"transistors = {len(names)}")

    # TRIM
    nominal = {}
    for code in (0, 15):
        nominal[code] = runs.chain(f"nominal_code{code}", code, [], 1)
    nominal = {code: chain_figures(future.result()) for code, future in nominal.items()}
    guess = interpolated_code(nominal[0]["step"], nominal[15]["step"], TARGET_STEP_PS)
    extra = {code: runs.chain(f"nominal_code{code}", code, [], 1)
             for code in (guess - 1, guess, guess + 1) if 0 < code < 15}
    nominal.update({code: chain_figures(future.result()) for code, future in extra.items()})
    code = trimmed_code({code: figures["step"] for code, figures in nominal.items()}, TARGET_STEP_PS)
    if args.code is not None:
        code = args.code
        if code not in nominal:
            nominal[code] = chain_figures(runs.chain(f"nominal_code{code}", code, [], 1).result())
    reference = nominal[code]
    print(f"code = {code}")
    print(f"step_ps = {reference['step']:.3f}")
    print(f"fast_stage_ps = {reference['fast_stage']:.2f}")
    print(f"slow_stage_ps = {reference['slow_stage']:.2f}")
    print(f"tap_delay_ps = {reference['tap_delay']:.2f}")

    # The nominal arbiter search is the longest single run, so it starts first.
    if args.skip != "arbiter":
        search = runs.arbiters("arbiter_nominal", code, [], 1, [0.0] * ARBITERS, NOMINAL_WINDOW_PS,
                               NOMINAL_HALVINGS)

    # LINE CELLS
    groups = {"all": names} if args.totals else {"all": names, **{group: GROUPS[group] for group in LINE_GROUPS}}
    if args.skip == "lines":
        groups = {}
    pending = {(group, seed): runs.chain(f"chain_{group}_seed{seed}", code, keep, seed)
               for group, keep in groups.items() for seed in seeds}

    # ARBITERS
    if args.skip != "arbiter":
        balances = arbiter_balances(search.result(), [0.0] * ARBITERS, NOMINAL_WINDOW_PS, NOMINAL_HALVINGS)
        centre = sum(balances) / len(balances)
        arbiters = [runs.arbiters(f"arbiter_seed{seed}", code, GROUPS["arbiter"], seed, [centre] * ARBITERS,
                                  WINDOW_PS, HALVINGS) for seed in seeds]

    pairs = {group: [] for group in groups}
    taps = {group: [] for group in groups}
    for (group, seed), future in pending.items():
        figures = chain_figures(future.result())
        pairs[group] += deviations(figures["pairs"], reference["pairs"])
        taps[group] += deviations(figures["taps"], reference["taps"])

    for label, samples in (("pair", pairs), ("tap", taps)):
        if not groups:
            break
        total = sigma(samples["all"])
        print(f"{label}_sigma_ps = {total:.3f}")
        parts = {group: sigma(values) for group, values in samples.items() if group != "all"}
        for group, share in shares(parts, total).items():
            print(f"{label}_{group}_sigma_ps = {parts[group]:.3f}")
            print(f"{label}_{group}_share_pct = {share:.1f}")

    if args.skip != "arbiter":
        offsets = []
        for future in arbiters:
            balances = arbiter_balances(future.result(), [centre] * ARBITERS, WINDOW_PS, HALVINGS)
            offsets += [balance - centre for balance in balances]
        print(f"arbiter_balance_ps = {centre:.2f}")
        print(f"arbiter_sigma_ps = {sigma(offsets):.3f}")
        print(f"arbiter_mean_ps = {sum(offsets) / len(offsets):.3f}")
        print(f"arbiters = {len(offsets)}")
    print(f"runs = {runs.count}")
    runs.pool.shutdown()


if __name__ == "__main__":
    main()
