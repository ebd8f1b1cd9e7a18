import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier import blocks, ngspice, sigmas
from agrvernier.channel import Corner
from agrvernier.mismatch import mismatch_header, nominal_header, quiet, sigma
from agrvernier.ngspice import SimulationError

SEED = 1
PAIRS = 64
CLEAR_TO_PIN_NS = (0.2, 0.4, 0.7, 1.0, 2.0)
TOLERANCE = 0.05


def pin_time(clear_to_pin_ns):
    """Start of the pin edge for a given time from the end of clear's fall."""
    return sigmas.CLEAR_NS + sigmas.RISE_PS * 1e-3 + clear_to_pin_ns


def label(clear_to_pin_ns):
    return f"{round(clear_to_pin_ns * 1000)}ps"


def recovered(points, tolerance=TOLERANCE):
    """The settled sigma, taken at the longest time, and the shortest time from which every point's
    sigma lies within the tolerance of it.

    points: (time_ns, sigma_ps) pairs in any order."""
    points = list(points)
    if len(points) < 2:
        raise SimulationError("a recovery needs two or more points")
    for time, spread in points:
        if not (isinstance(time, (int, float)) and isinstance(spread, (int, float))):
            raise SimulationError(f"point ({time!r}, {spread!r}) is not a pair of numbers")
        if not (math.isfinite(time) and math.isfinite(spread)) or time <= 0 or spread <= 0:
            raise SimulationError(f"point ({time}, {spread}) is not a positive finite pair")
    times = [time for time, _ in points]
    if len(set(times)) != len(times):
        raise SimulationError("a time is given twice")
    points.sort()
    settled = points[-1][1]
    shortest = points[-1][0]
    for time, spread in reversed(points):
        if abs(spread - settled) > tolerance * settled:
            break
        shortest = time
    return settled, shortest


def quiet_skew(array_text):
    """The array's netlist with mismatch off on its centring device."""
    text, count = re.subn(r"^(xskew\s.*\S)\s*$", r"\1 mm_ok=0", array_text, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise SimulationError(f"{count} centring devices in the array's netlist, one expected")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--shares", type=float, metavar="NS",
                        help="also split the sigma at this clear-to-pin time into captures and line cells")
    args = parser.parse_args()
    if args.shares is not None and args.shares not in CLEAR_TO_PIN_NS:
        parser.error(f"--shares takes one of the sweep's times: {', '.join(map(str, CLEAR_TO_PIN_NS))}")

    corner = Corner.from_signoff()
    if corner.seed:
        raise SimulationError("this bench draws its own seed; run it with --samples 0")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    nominal = replace(corner, header=nominal_header(corner.header))

    # TRIM
    code, launch = blocks.trimmed_launch(nominal, workdir)
    rail_v, well_v = launch.rail_v, launch.rail_v - launch.well_v
    print(f"trim_code = {code}")
    print(f"rail_v = {rail_v:.4f}")
    print(f"bias_v = {launch.well_v:.4f}")
    print(f"seed = {SEED}")
    print(f"pairs = {PAIRS}")

    drawing = mismatch_header(corner.header, SEED)
    skew = sigmas.ARRAY.read_text()

    def run(clear_to_pin_ns, name, netlist=corner.netlist, array_text=skew):
        deck = sigmas.offset_deck(drawing, netlist, corner.vdd, rail_v, well_v, PAIRS, array_text,
                                  pin_ns=pin_time(clear_to_pin_ns))
        values = ngspice.run(deck, workdir / name, name, sigmas.offset_names(PAIRS))
        return sigmas.offsets(values, PAIRS)

    # SWEEP
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {time: pool.submit(run, time, f"offsets_{label(time)}") for time in CLEAR_TO_PIN_NS}
        if args.shares is not None:
            captures_only = quiet(corner.netlist, sigmas.CELL, [])
            cells_only = quiet(corner.netlist, sigmas.CAPTURE, [])
            quiet_array = quiet_skew(skew)
            parts = {"captures": pool.submit(run, args.shares, "shares_captures", captures_only, quiet_array),
                     "cells": pool.submit(run, args.shares, "shares_cells", cells_only, quiet_array)}
        shifts = {time: future.result() for time, future in futures.items()}
        if args.shares is not None:
            parts = {name: future.result() for name, future in parts.items()}

    points = []
    for time in CLEAR_TO_PIN_NS:
        spread = sigma(shifts[time])
        points.append((time, spread))
        print(f"offset_sigma_ps_{label(time)} = {spread:.3f}")
        print(f"offset_mean_ps_{label(time)} = {sum(shifts[time]) / PAIRS:.3f}")
    settled, shortest = recovered(points)
    print(f"settled_sigma_ps = {settled:.3f}")
    print(f"recovered_ns = {shortest:.1f}")

    # SHARES
    # The captures alone, then the line-start cells and cell 1 alone; the centring device draws in neither.
    if args.shares is not None:
        print(f"shares_at_ns = {args.shares}")
        print(f"shares_total_ps = {sigma(shifts[args.shares]):.3f}")
        for name, values in parts.items():
            print(f"share_{name}_ps = {sigma(values):.3f}")


if __name__ == "__main__":
    main()
