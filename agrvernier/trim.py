import numpy as np

from .measure import MeasurementError, TARGET_STEP_PS

CODES = 16

# Fall of the step for one code of forward body bias: about 0.65 ps at tt on the extracted array
# (array bench: 13.5, 8.8 and 3.4 ps at codes 0, 7 and 15). Only the first move uses it.
SLOPE_PS = 0.65

# A bracket of exactly the resolution can come out wider by a rounding error.
ROUNDING = 1e-9


def search(probe, target_ps=TARGET_STEP_PS, first=8, slope_ps=SLOPE_PS):
    """Bias code whose step lies nearest the target.

    probe(code) returns the step in ps, which falls as the code (the forward body bias) rises. The
    search looks for the first code whose step is at or below the target, with below the largest
    probed code above the target and above the smallest probed code at or below it. Each probe goes
    to the code where a straight line meets the target: through the two probes that bracket it once
    there are two, else from the nearest probe with the expected slope (or the slope of the last two
    probes). The nearer of the first code at or below the target and the code below it is kept, a tie
    going to the lower code. A code beyond both ends stops the search at that end.
    """
    seen = {}

    def measured(code):
        if code not in seen:
            value = float(probe(code))
            if not np.isfinite(value):
                raise MeasurementError(f"probe at code {code} gave {value}")
            seen[code] = value
        return seen[code]

    below, above = -1, CODES          # codes known above the target, and at or below it
    code = first
    while above - below > 1:
        step = measured(code)
        if step > target_ps:
            below = max(below, code)
        else:
            above = min(above, code)
        if above - below <= 1:
            break
        if below >= 0 and above < CODES:
            slope = (seen[below] - seen[above]) / (above - below)
            base = below
        else:
            base = below if below >= 0 else above
            probed = sorted(seen)
            slope = slope_ps
            if len(probed) >= 2:
                last, before = code, max(probed, key=lambda other: (other != code, -abs(other - code)))
                rise = (seen[before] - seen[last]) / (last - before) if last != before else 0.0
                slope = rise if rise > 0 else slope_ps
        crossing = base + (seen[base] - target_ps) / max(slope, 1e-3)
        code = min(above - 1, max(below + 1, int(np.ceil(crossing - 1e-9))))
    candidates = [code for code in (above - 1, above) if 0 <= code < CODES]
    best = min(candidates, key=lambda code: abs(measured(code) - target_ps))
    return best, dict(sorted(seen.items()))


class Thresholds:
    """Brackets of each cell's threshold, tightened by every conversion seen.

    Cell k (1..16) reports start first once the input interval exceeds its threshold T(k).
    """

    def __init__(self, cells=CODES):
        self.cells = cells
        self.below = [None] * cells   # largest interval that gave a low bit
        self.above = [None] * cells   # smallest interval that gave a high bit
        self.conversions = 0

    def record(self, interval_ps, bits):
        if len(bits) != self.cells:
            raise MeasurementError(f"need {self.cells} bits, got {len(bits)}")
        self.conversions += 1
        for index, bit in enumerate(bits):
            if bit:
                if self.above[index] is None or interval_ps < self.above[index]:
                    self.above[index] = interval_ps
            elif self.below[index] is None or interval_ps > self.below[index]:
                self.below[index] = interval_ps

    def width(self, cell):
        low, high = self.below[cell - 1], self.above[cell - 1]
        if low is None or high is None:
            return float("inf")
        return high - low

    def value(self, cell):
        low, high = self.below[cell - 1], self.above[cell - 1]
        if low is None or high is None:
            raise MeasurementError(f"threshold {cell} is not bracketed")
        if high < low:
            raise MeasurementError(f"threshold {cell} is not monotonic: low bit at {low}, high at {high}")
        return 0.5 * (low + high)

    def next_interval(self, cell, guess_ps, step_ps):
        """Next interval to try for one cell: the guess, then one step to the side its bit points to,
        then steps that double until the threshold is bracketed, then bisection."""
        low, high = self.below[cell - 1], self.above[cell - 1]
        if low is not None and low >= guess_ps:
            outward = guess_ps + max(step_ps, 2 * (low - guess_ps))
            return outward if high is None else min(outward, 0.5 * (low + high))
        if high is not None and high <= guess_ps:
            outward = guess_ps - max(step_ps, 2 * (guess_ps - high))
            return outward if low is None else max(outward, 0.5 * (low + high))
        return guess_ps


def expected_error(errors, cell, nearest=4):
    """Error of a cell's guess, from the errors {cell: found - guess} of the thresholds found.

    The error is mostly common to every cell and changes slowly along the line, so a line is drawn
    through the errors of the nearest cells found. With fewer than three of them, their mean is taken,
    since a line through two brackets half a resolution wide each would swing too far.
    """
    near = sorted(errors, key=lambda other: abs(other - cell))[:nearest]
    if not near:
        return 0.0
    values = [errors[other] for other in near]
    if len(near) < 3:
        return float(np.mean(values))
    slope, offset = np.polyfit(near, values, 1)
    return float(slope * cell + offset)


def bracket(convert, cells, guesses_ps, resolution_ps, reach_ps, budget, thresholds=None):
    """Bracket the listed cells' thresholds to the resolution, within a conversion budget.

    convert(interval_ps) returns the 16 bits of one conversion. reach_ps is the step from the guess
    to a cell's second conversion, so a reach equal to the resolution brackets a guess that is right
    to within the resolution with two conversions. The guess of a cell is moved by the error that
    the thresholds already found predict for it (expected_error).
    """
    if not (resolution_ps > 0 and reach_ps > 0):
        raise MeasurementError(f"resolution {resolution_ps} and reach {reach_ps} must be positive")
    found = thresholds or Thresholds()
    errors = {}
    for cell in cells:
        guess = guesses_ps[cell] + expected_error(errors, cell)
        if not np.isfinite(guess):
            raise MeasurementError(f"guess for threshold {cell} is {guess}")
        while found.width(cell) > resolution_ps * (1 + ROUNDING):
            if found.conversions >= budget:
                raise MeasurementError(f"threshold {cell} still {found.width(cell):.3g} ps wide "
                                       f"after {budget} conversions")
            interval = found.next_interval(cell, guess, reach_ps)
            found.record(interval, convert(interval))
        errors[cell] = found.value(cell) - guesses_ps[cell]
    return found
