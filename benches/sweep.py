import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agrvernier.channel import CELLS, FULL_SCALE_PS, Channel, Corner, thresholds_from_launches
from agrvernier.measure import dnl, inl, worst
from agrvernier.trim import ROUNDING, bracket

RESOLUTION_LSB = 0.05
BUDGET = 48

# The first brackets are made 5% finer than the launches' LSB asks, so that they still hold when the
# LSB from the conversions comes out a little smaller.
MARGIN = 0.95


def main():
    corner = Corner.from_signoff()
    channel = Channel(corner, os.environ["SIGNOFF_DIR"])
    nominal = not corner.seed
    cells = range(1, CELLS + 1)

    # TRIM
    code, _ = channel.trim()
    low = channel.launch(code, 0.0)
    high = channel.launch(code, FULL_SCALE_PS)
    predicted = thresholds_from_launches(low, high)
    guesses = {cell: predicted[cell - 1] for cell in cells}

    # THRESHOLDS FROM CONVERSIONS
    def convert(interval):
        result = channel.convert(code, interval, label="sweep")
        print(f"{interval:.3f} ps: {result.ones} ones", file=sys.stderr)
        return result.bits

    resolution = MARGIN * RESOLUTION_LSB * predicted[-1] / 16
    found = bracket(convert, cells, guesses, resolution, resolution, BUDGET)

    # Brackets still wider than 0.05 of the LSB from the conversions are halved until they are not
    lsb = found.value(CELLS) / 16
    while max(found.width(cell) for cell in cells) > RESOLUTION_LSB * lsb * (1 + ROUNDING):
        middles = {cell: found.value(cell) for cell in cells}
        bracket(convert, cells, middles, RESOLUTION_LSB * lsb, RESOLUTION_LSB * lsb, BUDGET, found)
        lsb = found.value(CELLS) / 16

    thresholds = np.array([found.value(cell) for cell in cells])
    errors = dnl(thresholds)
    print(f"trim_code = {code}")
    print(f"lsb_ps = {lsb:.4f}")
    print(f"dnl_lsb = {worst(errors):.4f}")
    print(f"dnl_code = {int(np.argmax(np.abs(errors)))}")
    bow = inl(thresholds)
    print(f"inl_lsb = {worst(bow):.4f}")
    print(f"inl_threshold = {int(np.argmax(np.abs(bow))) + 1}")
    for cell in cells:
        print(f"t{cell}_ps = {thresholds[cell - 1]:.3f}")
    print(f"width_lsb = {max(found.width(cell) for cell in cells) / lsb:.4f}")
    print(f"launch_error_ps = {worst(thresholds - predicted):.3f}")
    print(f"conversions = {found.conversions}")

    # SHORTEST TIMING
    if nominal:
        centre = 0.5 * (thresholds[-2] + thresholds[-1])
        result = channel.convert(code, centre, shortest_timing=True, label="shortest")
        print(f"shortest_code = {result.code}")

    print(f"runs = {channel.runs}")
    print(f"cpu_s = {channel.cpu:.1f}")


if __name__ == "__main__":
    main()
