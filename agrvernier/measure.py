import numpy as np

TARGET_STEP_PS = 8.0


class MeasurementError(ValueError):
    pass


def finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what}: missing or non-finite values")
    return array


def step_from_arrivals(slow_ps, fast_ps):
    """Least-squares slope of the slow-minus-fast arrival differences against the stage index."""
    slow = finite(slow_ps, "slow arrivals")
    fast = finite(fast_ps, "fast arrivals")
    if slow.shape != fast.shape or slow.size < 2:
        raise MeasurementError("arrival lists differ in length or are too short")
    stages = np.arange(1, slow.size + 1)
    slope, _ = np.polyfit(stages, slow - fast, 1)
    return float(slope)


def thermometer_code(levels, threshold):
    """Ones count of the thermometer word, and whether it has a bubble."""
    bits = finite(levels, "thermometer levels") > threshold
    ones = int(bits.sum())
    clean = bool(np.all(bits[:ones])) and not bool(np.any(bits[ones:]))
    return ones, not clean


def binary_code(levels, threshold):
    bits = finite(levels, "code levels") > threshold
    return int(sum(int(bit) << k for k, bit in enumerate(bits)))


def thresholds(thresholds_ps):
    """T1..T16 as an array, refused unless there are 16 rising from zero."""
    upper = finite(thresholds_ps, "thresholds")
    if upper.size != 16:
        raise MeasurementError(f"need 16 thresholds, got {upper.size}")
    if np.any(np.diff(upper) <= 0) or upper[0] <= 0:
        raise MeasurementError("thresholds are not rising from zero")
    return upper


def dnl(thresholds_ps):
    """DNL of the 16 codes from thresholds T1..T16, with T0 = 0 and LSB = T16/16."""
    upper = thresholds(thresholds_ps)
    edges = np.concatenate(([0.0], upper))
    lsb = upper[-1] / 16
    return np.diff(edges) / lsb - 1.0


def inl(thresholds_ps):
    """End-point INL at T1..T16 in LSB, with T0 = 0 and LSB = T16/16, so T16's own INL is zero."""
    upper = thresholds(thresholds_ps)
    lsb = upper[-1] / 16
    return upper / lsb - np.arange(1, 17)


def worst(values):
    """Largest magnitude, sign kept out."""
    return float(np.max(np.abs(finite(values, "values"))))


def code_centres(full_scale_ps):
    if not full_scale_ps > 0:
        raise MeasurementError("full scale must be positive")
    return [(k + 0.5) * full_scale_ps / 16 for k in range(16)]
