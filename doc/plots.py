"""Draws the datasheet's curves from the logs of sign-off and design runs.

Each PNG in doc/ that this script writes says so in its footnote, with the run it was drawn from:

    python3 doc/plots.py transfer [build/signoff/agrvernier]   doc/transfer_dnl.png, sweep bench
    python3 doc/plots.py step [build/cell_chain]               doc/cell_chain_step.png, make cell-chain
    python3 doc/plots.py loop-gain [build/ldo_loop]            doc/ldo_loop_gain.png, make ldo-loop
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agrvernier.measure import MeasurementError, dnl, thresholds, worst

SWEEP_CORNERS = ("tt", "slow", "fast")
CHAIN_POINTS = {"tt": "tt, 27 C", "slow": "slow, -40 C", "slow_temp85": "slow, 85 C", "fast_temp-40": "fast, -40 C",
                "fast": "fast, 85 C"}
CHAIN_CODES = (0, 7, 15)
STEP_LIMITS_PS = (6.5, 9.5)
TARGET_STEP_PS = 8.0
LOOP_COLUMNS = ["frequency", "loop_db", "loop_phase"]

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100  # 800 x 500 px

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotInputError(ValueError):
    pass


# READING

def read_figures(log, names):
    """Values printed as "name = number" in a log, one for each name."""
    log = Path(log)
    if not log.is_file():
        raise PlotInputError(f"no log at {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            raise PlotInputError(f"{log}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise PlotInputError(f"{log}: {name} is {text}")
        if name in found and found[name] != value:
            raise PlotInputError(f"{log}: {name} printed twice, as {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotInputError(f"{log}: no {', '.join(missing)}")
    return found


def read_sweep(log):
    """Thresholds T1..T16 and the LSB in ps from the sweep bench's log."""
    names = [f"t{cell}_ps" for cell in range(1, 17)] + ["lsb_ps", "dnl_lsb"]
    figures = read_figures(log, names)
    try:
        upper = thresholds([figures[f"t{cell}_ps"] for cell in range(1, 17)])
    except MeasurementError as error:
        raise PlotInputError(f"{log}: {error}") from None

    # The printed LSB and worst DNL are checked against the thresholds, to catch a log from another run
    # or one cut short.
    lsb = figures["lsb_ps"]
    if abs(lsb - upper[-1] / 16) > 1e-3:
        raise PlotInputError(f"{log}: lsb_ps = {lsb} is not T16/16 = {upper[-1] / 16:.4f}")
    if abs(worst(dnl(upper)) - figures["dnl_lsb"]) > 2e-3:
        raise PlotInputError(f"{log}: dnl_lsb = {figures['dnl_lsb']} does not follow from the thresholds")
    return upper, lsb


def only_folder(folder):
    runs = sorted(path for path in Path(folder).glob("*") if path.is_dir())
    if len(runs) != 1:
        raise PlotInputError(f"expected one run folder in {folder}, found {len(runs)}")
    return runs[0]


def read_chain(log):
    """Step in ps at each bias code of the cell chain's log."""
    names = [f"step_c{code}_ps" for code in CHAIN_CODES] + ["gain_ps_per_code"]
    figures = read_figures(log, names)
    steps = {code: figures[f"step_c{code}_ps"] for code in CHAIN_CODES}
    gain = (steps[CHAIN_CODES[0]] - steps[CHAIN_CODES[-1]]) / (CHAIN_CODES[-1] - CHAIN_CODES[0])
    if abs(gain - figures["gain_ps_per_code"]) > 1e-3 * max(1.0, abs(gain)):
        raise PlotInputError(f"{log}: gain_ps_per_code = {figures['gain_ps_per_code']} does not follow "
                             "from the steps")
    return steps


def read_loop_gain(table):
    """Frequency in Hz, loop gain in dB and phase in degrees from the ldo_ac bench's wrdata table."""
    table = Path(table)
    if not table.is_file():
        raise PlotInputError(f"no loop-gain table at {table}")
    lines = table.read_text(errors="replace").split("\n")
    if lines[0].split() != LOOP_COLUMNS:
        raise PlotInputError(f"{table}: header is not {' '.join(LOOP_COLUMNS)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise PlotInputError(f"{table}: a row is not three numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10:
        raise PlotInputError(f"{table}: expected rows of three numbers, at least 10")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise PlotInputError(f"{table}: frequencies are not positive and rising, or a value is not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def crossover(frequency, gain_db, phase_deg):
    """First fall of the loop gain through 0 dB, and the phase margin there."""
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falls.size == 0:
        raise PlotInputError("the loop gain does not fall through 0 dB")
    k = falls[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_f = np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return 10 ** log_f, 180.0 + phase


def read_ldo_run(folder):
    """Curve and printed crossover and margin of one ldo_ac run, checked against each other."""
    frequency, gain_db, phase_deg = read_loop_gain(Path(folder) / "loop_gain.txt")
    figures = read_figures(Path(folder) / "run.log", ["ugf_mhz", "pm_deg"])
    ugf, margin = crossover(frequency, gain_db, phase_deg)
    if abs(ugf / 1e6 - figures["ugf_mhz"]) > 0.02 * figures["ugf_mhz"] or abs(margin - figures["pm_deg"]) > 1.0:
        raise PlotInputError(f"{folder}: the curve crosses at {ugf / 1e6:.3f} MHz with {margin:.1f} deg, "
                             f"the log says {figures['ugf_mhz']} MHz and {figures['pm_deg']} deg")
    return frequency, gain_db, phase_deg, figures["ugf_mhz"], figures["pm_deg"]


def tt_load(folder_name):
    """Load current in A of a tt run of the ldo_ac bench, from its folder's name."""
    match = re.fullmatch(r"tt(?:_iload_(\S+))?", folder_name)
    if not match:
        raise PlotInputError(f"run folder {folder_name} is not a tt run")
    try:
        return float(match[1] or 0.0)
    except ValueError:
        raise PlotInputError(f"run folder {folder_name}: load {match[1]} is not a number") from None


# DRAWING

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotInputError("matplotlib is missing; install it in the venv (build/venv/bin/pip install "
                             "matplotlib) and run with build/venv/bin on PATH") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, out, source):
    figure.text(0.01, 0.01, f"Generated by doc/plots.py from {source}", fontsize=7, color="0.4")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{out}: {out.stat().st_size / 1024:.0f} kB, generated by doc/plots.py from {source}")


def plot_transfer(run, out):
    sweeps = {corner: read_sweep(Path(run) / "spec/sweep" / corner / "command.log") for corner in SWEEP_CORNERS}
    plt = pyplot()
    figure, (transfer, errors) = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN))

    # TRANSFER
    for corner, (upper, lsb) in sweeps.items():
        edges = np.concatenate(([0.0], upper))
        codes = np.concatenate((np.arange(17), [16]))
        transfer.step(np.concatenate((edges, [upper[-1] + lsb])), codes, where="post",
                      label=f"{corner}, LSB {lsb:.2f} ps")
    transfer.set_xlabel("input interval (ps)")
    transfer.set_ylabel("code (16 is over range)")
    transfer.set_yticks(range(0, 17, 2))
    transfer.legend(loc="upper left")
    transfer.set_title("Transfer curve after trim")

    # DNL
    width = 0.8 / len(sweeps)
    for index, (corner, (upper, _)) in enumerate(sweeps.items()):
        errors.bar(np.arange(16) + (index - 1) * width, dnl(upper), width, label=corner)
    errors.axhline(0.6, color="0.3", linestyle="--", linewidth=0.8)
    errors.axhline(-0.6, color="0.3", linestyle="--", linewidth=0.8, label="limit")
    errors.set_xlabel("code")
    errors.set_ylabel("DNL (LSB)")
    errors.set_xticks(range(0, 16, 3))
    errors.legend(loc="lower right")
    errors.set_title("DNL per code, LSB = T16/16")

    figure.suptitle("Conversion sweep on the extracted core")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, out, f"the sweep bench in {shown(run)}")


def plot_step(run, out):
    points = {}
    for folder, label in CHAIN_POINTS.items():
        points[label] = read_chain(only_folder(Path(run) / folder / "spec/cell_chain") / "run.log")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))

    axes.axhspan(*STEP_LIMITS_PS, color="tab:green", alpha=0.08, label="step row, 6.5 to 9.5 ps")
    axes.axhline(TARGET_STEP_PS, color="0.3", linestyle="--", linewidth=0.8, label="8 ps")
    for label, steps in points.items():
        axes.plot(list(steps), list(steps.values()), marker="o", label=label)
    axes.set_xlabel("bias code")
    axes.set_ylabel("step (ps)")
    axes.set_xticks(range(16))
    axes.legend(loc="upper right")
    axes.set_title("Step against bias code, chain of extracted cells, at tt and the trim crossings")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, out, f"{shown(run)} (make cell-chain)")


def plot_loop_gain(run, out):
    bench = "ldo_ac"
    if not (Path(run) / "spec" / bench).is_dir():
        raise PlotInputError(f"no run of {bench} in {Path(run) / 'spec'}")
    folders = sorted((path for path in (Path(run) / "spec" / bench).glob("tt*") if path.is_dir()),
                     key=lambda path: tt_load(path.name))
    if not folders:
        raise PlotInputError(f"no tt run of the {bench} bench in {Path(run) / 'spec' / bench}")
    curves = {f"{tt_load(folder.name) * 1e6:g} uA": read_ldo_run(folder) for folder in folders}
    plt = pyplot()
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))

    for label, (frequency, gain_db, phase_deg, ugf_mhz, margin) in curves.items():
        line, = magnitude.semilogx(frequency, gain_db, label=f"{label}: {ugf_mhz:.2f} MHz, {margin:.1f} deg")
        phase.semilogx(frequency, phase_deg, color=line.get_color())
        magnitude.plot(ugf_mhz * 1e6, 0.0, "o", color=line.get_color())
        phase.plot(ugf_mhz * 1e6, margin - 180.0, "o", color=line.get_color())
    magnitude.axhline(0.0, color="0.3", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(loc="lower left", title="crossover, phase margin")
    phase.axhline(-180.0, color="0.3", linewidth=0.8)
    phase.axhline(-135.0, color="0.3", linestyle="--", linewidth=0.8, label="45 deg margin")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.legend(loc="lower left")
    magnitude.set_title("LDO loop gain at tt, voltage and current injection at the feedback tap (schematic)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, out, f"{shown(run)} (make ldo-loop)")


# COMMAND

PLOTS = {
    "transfer": (plot_transfer, "build/signoff/agrvernier", "doc/transfer_dnl.png"),
    "step": (plot_step, "build/cell_chain", "doc/cell_chain_step.png"),
    "loop-gain": (plot_loop_gain, "build/ldo_loop", "doc/ldo_loop_gain.png"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a datasheet curve from a run folder.")
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("run", nargs="?", help="run folder (default: the plot's own)")
    parser.add_argument("--out", help="PNG to write (default: the plot's own in doc/)")
    args = parser.parse_args(argv)

    draw, run, out = PLOTS[args.plot]
    run = Path(args.run) if args.run else ROOT / run
    out = Path(args.out) if args.out else ROOT / out
    if not run.is_dir():
        print(f"plots: no run folder at {run}", file=sys.stderr)
        return 1
    try:
        draw(run, out)
    except PlotInputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
