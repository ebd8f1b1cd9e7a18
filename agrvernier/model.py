import math
from dataclasses import asdict, dataclass, field

import numpy as np

CELLS = 16
LINE_START_CELLS = 2
MODEL_SEED = 2024
ARRAYS = 2000


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Sigmas:
    """One-sigma mismatch of each threshold term, in ps."""
    pair_ps: float = 0.0
    tap_ps: float = 0.0
    arbiter_ps: float = 0.0
    offset_ps: float = 0.0

    def __post_init__(self):
        for name, value in asdict(self).items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ModelError(f"sigma {name} must be a finite number of at least zero, not {value!r}")

    def scaled(self, factor):
        return Sigmas(*(factor * value for value in asdict(self).values()))


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner and trim code; times in ps, the rail in V."""
    fast_stage_ps: float           # stop line, at the rail a conversion starts from
    slow_stage_ps: float           # start line
    offset_ps: float               # start less stop arrival at cell 1's inputs, both pins together
    tap_ps: float                  # start tap path less stop tap path
    arbiter_ps: float              # stop tap's lag behind the start tap where the arbiter balances
    fast_slope_ps_per_v: float     # stage delay against the rail
    slow_slope_ps_per_v: float
    lead_droop_v: float            # rail fall before the start edge reaches cell 1
    droop_v_per_ps: float          # rail fall from then on, while the edges run
    sigmas: Sigmas = field(default_factory=Sigmas)
    fast_jitter_ps: float = 0.0    # rms of one stage, an estimate from .noise
    slow_jitter_ps: float = 0.0

    def __post_init__(self):
        for name, value in asdict(self).items():
            if name == "sigmas":
                continue
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"parameter {name} must be a finite number, not {value!r}")
        if not isinstance(self.sigmas, Sigmas):
            raise ModelError("sigmas must be a Sigmas")
        if self.fast_stage_ps <= 0 or self.slow_stage_ps <= 0:
            raise ModelError("stage delays must be positive")
        if self.slow_stage_ps <= self.fast_stage_ps:
            raise ModelError("the slow stage must be longer than the fast one")
        if min(self.lead_droop_v, self.droop_v_per_ps, self.fast_jitter_ps, self.slow_jitter_ps) < 0:
            raise ModelError("droop and jitter cannot be negative")

    @property
    def step_ps(self):
        return self.slow_stage_ps - self.fast_stage_ps


# MISMATCH DRAWS
def draws(sigmas, arrays=ARRAYS, seed=MODEL_SEED):
    """Each term of every threshold drawn from its own sigma: one row per modelled array."""
    if arrays < 2:
        raise ModelError("a mismatch set needs two or more arrays")
    generator = np.random.default_rng(seed)
    return {
        "pair": generator.normal(0.0, sigmas.pair_ps, (arrays, CELLS)),
        "tap": generator.normal(0.0, sigmas.tap_ps, (arrays, CELLS)),
        "arbiter": generator.normal(0.0, sigmas.arbiter_ps, (arrays, CELLS)),
        "offset": generator.normal(0.0, sigmas.offset_ps, (arrays, 1)),
    }


# THRESHOLDS
def thresholds(parameters, terms=None, rail_move_v=0.0):
    """T1..T16 in ps, one row per array.

    T(k) = offset + sum of the first k stage pairs + tap(k) + arbiter(k). Each stage runs on the
    rail of its own moment: the rail has moved by rail_move_v before the conversion, is lead_droop_v
    lower when the start edge enters cell 1 and falls at droop_v_per_ps from then on. The stop edge
    enters cell 1 about k steps later at threshold k, so the fast stages run on a lower rail than
    the slow ones beside them.
    """
    p = parameters
    k = np.arange(1, CELLS + 1)[:, None]          # deciding cell, one row each
    i = np.arange(1, CELLS + 1)[None, :]          # stage along the lines
    slow_time = (i - 0.5) * p.slow_stage_ps
    fast_time = k * p.step_ps + (i - 0.5) * p.fast_stage_ps
    rail = rail_move_v - p.lead_droop_v
    slow = p.slow_stage_ps + p.slow_slope_ps_per_v * (rail - p.droop_v_per_ps * slow_time)
    fast = p.fast_stage_ps + p.fast_slope_ps_per_v * (rail - p.droop_v_per_ps * fast_time)
    pairs = np.where(i <= k, slow - fast, 0.0).sum(axis=1)
    nominal = p.offset_ps + pairs + p.tap_ps + p.arbiter_ps

    if terms is None:
        return nominal[None, :]
    random = (terms["offset"] + np.cumsum(terms["pair"], axis=1) + terms["tap"] + terms["arbiter"])
    return nominal[None, :] + random


def codes(threshold_rows, intervals_ps):
    """Code of each interval: the number of thresholds it passes."""
    rows = np.atleast_2d(np.asarray(threshold_rows, dtype=float))
    intervals = np.asarray(intervals_ps, dtype=float)
    if rows.shape[-1] != CELLS or not np.all(np.isfinite(rows)) or not np.all(np.isfinite(intervals)):
        raise ModelError("codes need 16 finite thresholds and finite intervals")
    return (rows[:, None, :] < intervals[None, :, None]).sum(axis=2)


# INL
def endpoint_inl(threshold_rows):
    """End-point INL at T1..T16 in LSB for each array, with T0 = 0 and LSB = T16/16."""
    rows = np.atleast_2d(np.asarray(threshold_rows, dtype=float))
    if rows.shape[-1] != CELLS or not np.all(np.isfinite(rows)):
        raise ModelError("INL needs 16 finite thresholds")
    lsb = rows[:, -1:] / CELLS
    if np.any(lsb <= 0):
        raise ModelError("full scale must be positive")
    return rows / lsb - np.arange(1, CELLS + 1)


def inl_3sigma(threshold_rows):
    """Largest |mean| + 3 sigma of any code's end-point INL over the set, and that code's cell."""
    inl = endpoint_inl(threshold_rows)
    if inl.shape[0] < 2:
        raise ModelError("a 3-sigma figure needs two or more arrays")
    figure = np.abs(inl.mean(axis=0)) + 3 * inl.std(axis=0, ddof=1)
    cell = int(np.argmax(figure))
    return float(figure[cell]), cell + 1


# NOISE
def jitter_ps(parameters, cell=CELLS):
    """Single-shot rms time error at a deciding cell: every stage of both lines, the line-start cells' too."""
    p = parameters
    stages = cell + LINE_START_CELLS
    return math.sqrt(stages * (p.fast_jitter_ps ** 2 + p.slow_jitter_ps ** 2))
