import math

from .measure import MeasurementError

LOW_LIMIT_V = 1.08
HIGH_LIMIT_V = 1.32
STEP_V = 0.1
PERIOD_NS = 20.0
EDGE_NS = 1.0


def number(value, what):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise MeasurementError(f"{what} is not finite: {value!r}")
    return result


def step_levels(vdd, step_v=STEP_V, low_limit_v=LOW_LIMIT_V, high_limit_v=HIGH_LIMIT_V):
    """Low and high supply of a step around the corner's supply, moved down as a whole where its top
    would pass the range."""
    vdd = number(vdd, "supply")
    step_v = number(step_v, "step")
    if not low_limit_v <= vdd <= high_limit_v:
        raise MeasurementError(f"supply {vdd} V lies outside {low_limit_v} to {high_limit_v} V")
    if not 0 < step_v <= high_limit_v - low_limit_v:
        raise MeasurementError(f"step {step_v} V does not fit the supply range")
    low = min(max(vdd - step_v / 2, low_limit_v), high_limit_v - step_v)
    return round(low, 6), round(low + step_v, 6)


def square_wave(low_v, high_v, end_ns, period_ns=PERIOD_NS, edge_ns=EDGE_NS, delay_ns=0.0,
                from_middle=False):
    """PWL text of a square wave that starts low, or midway with from_middle, rises at delay_ns and runs
    until past end_ns.

    Each half period holds one edge and a flat part, so the half-level crossings are half a period apart.
    """
    low_v, high_v = number(low_v, "low level"), number(high_v, "high level")
    end_ns, period_ns = number(end_ns, "end time"), number(period_ns, "period")
    edge_ns, delay_ns = number(edge_ns, "edge time"), number(delay_ns, "delay")
    if not low_v < high_v:
        raise MeasurementError(f"low level {low_v} V is not below high level {high_v} V")
    if not 0 < edge_ns < period_ns / 2:
        raise MeasurementError(f"edge of {edge_ns} ns does not fit a half period of {period_ns} ns")
    if delay_ns < 0 or end_ns <= 0:
        raise MeasurementError("delay must not be negative and the end must be positive")

    start_v = 0.5 * (low_v + high_v) if from_middle else low_v
    points = [(0.0, start_v)]
    cycle = 0
    while points[-1][0] < end_ns:
        rise = delay_ns + cycle * period_ns
        fall = rise + period_ns / 2
        points += [(rise, low_v if cycle else start_v), (rise + edge_ns, high_v), (fall, high_v),
                   (fall + edge_ns, low_v)]
        cycle += 1
    if points[1][0] == 0.0:
        points.pop(0)
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def phase_starts(phases, period_ns=PERIOD_NS, delay_ns=0.0, periods_before=1):
    """Start times that put one launch at each of `phases` equal steps of the wave's period, after
    `periods_before` whole periods from the first rising edge."""
    count = number(phases, "phases")
    if int(count) != count or count < 1:
        raise MeasurementError(f"need a whole number of phases, got {phases!r}")
    period_ns = number(period_ns, "period")
    if period_ns <= 0 or periods_before < 1:
        raise MeasurementError("period and periods before the launch must be positive")
    first = number(delay_ns, "delay") + periods_before * period_ns
    return [first + index * period_ns / count for index in range(int(count))]


def largest_shift(quiet_ps, stepped_ps, lsb_ps):
    """Largest shift of one arrival difference from its quiet value, in LSB, and the index of the run
    that gave it."""
    quiet = number(quiet_ps, "quiet difference")
    lsb = number(lsb_ps, "LSB")
    if lsb <= 0:
        raise MeasurementError(f"LSB must be positive, got {lsb}")
    shifts = [abs(number(value, "stepped difference") - quiet) for value in stepped_ps]
    if not shifts:
        raise MeasurementError("no stepped runs")
    worst = max(range(len(shifts)), key=shifts.__getitem__)
    return shifts[worst] / lsb, worst


def spread_mv(values_v):
    """Largest minus smallest of a set of voltages, in mV."""
    values = [number(value, "voltage") for value in values_v]
    if len(values) < 2:
        raise MeasurementError("need at least two voltages")
    return 1e3 * (max(values) - min(values))


def highest_code(code, bias_at, limit_v):
    """Highest bias code, from `code` down, whose forward body bias bias_at(code) stays within the limit.

    Returns the code and its bias.
    """
    for trial in range(int(code), -1, -1):
        bias = number(bias_at(trial), f"bias at code {trial}")
        if bias <= limit_v:
            return trial, bias
    raise MeasurementError(f"forward body bias stays above {limit_v} V down to code 0")
