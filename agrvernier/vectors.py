from dataclasses import dataclass

import numpy as np

from .model import CELLS, Parameters, codes, thresholds

NOMINAL = Parameters(fast_stage_ps=80.0, slow_stage_ps=88.0, offset_ps=0.0, tap_ps=0.0, arbiter_ps=0.0,
                     fast_slope_ps_per_v=0.0, slow_slope_ps_per_v=0.0, lead_droop_v=0.0, droop_v_per_ps=0.0)
OVER_RANGE = (1 << CELLS) - 1


class VectorError(ValueError):
    pass


@dataclass(frozen=True)
class Vector:
    sample: int
    therm: int
    code: int
    valid: int
    kind: str

    def line(self):
        return f"{self.sample:x} {self.therm:04x} {self.code:02x} {self.valid:x}"


def ones(word):
    return bin(word).count("1")


# MODEL WORDS
def code_centres(upper):
    """Interval at the middle of each code 0..16, with T0 = 0 and code 16 half a step above T16."""
    lower = np.concatenate(([0.0], upper))
    top = upper[-1] + (upper[-1] - upper[-2]) / 2
    return np.concatenate(((lower[:-1] + upper) / 2, [top]))


def model_words(parameters=NOMINAL):
    """(therm, code) at each code centre: bit k-1 is high where the interval passes T_k."""
    upper = thresholds(parameters)[0]
    centres = code_centres(upper)
    expected = codes(upper, centres)[0]
    words = []
    for interval, code in zip(centres, expected):
        word = sum(1 << k for k in range(CELLS) if upper[k] < interval)
        if ones(word) != code:
            raise VectorError(f"word {word:04x} at {interval:.3f} ps does not give the model's code {code}")
        words.append((word, int(code)))
    if [code for _, code in words] != list(range(CELLS + 1)):
        raise VectorError(f"the code centres give codes {[code for _, code in words]}, not 0 to {CELLS}")
    return words


# SINGLE BUBBLES
def bubble_words(code):
    """Words one bit off a clean code, just past the transition: a 0 below its top 1, or a 1 above its first 0."""
    clean = (1 << code) - 1
    words = []
    if code >= 2:
        words.append(clean & ~(1 << (code - 2)))
    if code <= CELLS - 2:
        words.append(clean | (1 << (code + 1)))
    return words


# STREAM
def stream(parameters=NOMINAL):
    """Every word sampled back to back, then each again after an idle cycle, where code holds and valid falls."""
    sampled = []
    for word, code in model_words(parameters):
        sampled.append(Vector(1, word, code, 1, "over range" if code == CELLS else f"code {code}"))
        sampled.extend(Vector(1, bubble, ones(bubble), 1, f"bubble at code {code}") for bubble in bubble_words(code))

    # An idle cycle shows a word whose ones count is far from the held code, so that a capture
    # without sample moves the code.
    spaced = []
    held = sampled[-1].code
    for vector in sampled + [None]:
        idle = 0 if held >= CELLS // 2 else OVER_RANGE
        spaced.append(Vector(0, idle, held, 0, "idle"))
        if vector is not None:
            spaced.append(vector)
            held = vector.code
    return sampled + spaced


def write(path, vectors):
    if not vectors:
        raise VectorError("no vectors to write")
    path.write_text("".join(vector.line() + "\n" for vector in vectors))
    return len(vectors)
