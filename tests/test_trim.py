import numpy as np
import pytest

from agrvernier.measure import MeasurementError
from agrvernier.trim import Thresholds, bracket, expected_error, search


def linear_step(at_zero, gain):
    calls = []

    def probe(code):
        calls.append(code)
        return at_zero - gain * code
    return probe, calls


@pytest.mark.parametrize("at_zero, expected", [(9.75, 7), (8.0, 0), (11.9, 15), (10.1, 8)])
def test_search_finds_the_code_nearest_eight_ps(at_zero, expected):
    probe, calls = linear_step(at_zero, 0.25)
    code, seen = search(probe)
    assert code == expected
    assert len(calls) <= 3
    assert len(set(calls)) == len(calls)


def test_search_stops_at_the_end_codes_when_out_of_reach():
    assert search(linear_step(20.0, 0.25)[0])[0] == 15
    assert search(linear_step(5.0, 0.25)[0])[0] == 0


def test_search_refuses_a_failed_probe():
    with pytest.raises(MeasurementError):
        search(lambda code: float("nan"))


def ideal_converter(thresholds):
    def convert(interval):
        return [interval > threshold for threshold in thresholds]
    return convert


def test_bracket_finds_thresholds_with_a_common_offset():
    true = [8.0 * k + 1.3 for k in range(1, 17)]
    guesses = {k: 8.0 * k for k in range(1, 17)}
    found = bracket(ideal_converter(true), range(1, 17), guesses, 0.4, 0.2, budget=120)
    for k in range(1, 17):
        assert found.value(k) == pytest.approx(true[k - 1], abs=0.2)
    assert found.conversions <= 40


def test_bracket_gives_up_within_its_budget():
    true = [8.0 * k for k in range(1, 17)]
    with pytest.raises(MeasurementError):
        bracket(ideal_converter(true), [16], {16: 128.0}, 0.001, 1.0, budget=4)


def test_thresholds_refuse_wrong_bit_counts_and_unbracketed_values():
    found = Thresholds()
    with pytest.raises(MeasurementError):
        found.record(10.0, [True] * 15)
    with pytest.raises(MeasurementError):
        found.value(3)


def recording_converter(thresholds):
    intervals = []

    def convert(interval):
        intervals.append(interval)
        return [interval > threshold for threshold in thresholds]
    return convert, intervals


@pytest.mark.parametrize("true, expected", [(8.1, [8.0, 8.4]), (7.9, [8.0, 7.6])])
def test_a_guess_within_a_step_is_confirmed_by_two_conversions(true, expected):
    convert, intervals = recording_converter([true] + [200.0] * 15)
    found = bracket(convert, [1], {1: 8.0}, 0.4, 0.4, budget=10)
    assert intervals == pytest.approx(expected)
    assert found.value(1) == pytest.approx(sum(expected) / 2)


@pytest.mark.parametrize("true, expected", [(9.3, [8.0, 8.4, 8.8, 9.6, 9.2]), (6.7, [8.0, 7.6, 7.2, 6.4, 6.8])])
def test_a_guess_outside_a_step_is_followed_by_doubling_steps_then_bisection(true, expected):
    convert, intervals = recording_converter([true] + [200.0] * 15)
    bracket(convert, [1], {1: 8.0}, 0.4, 0.4, budget=10)
    assert intervals == pytest.approx(expected)


def test_bracket_follows_an_error_that_drifts_along_the_line():
    true = [8.0 * k + 0.5 + 0.15 * k for k in range(1, 17)]
    guesses = {k: 8.0 * k for k in range(1, 17)}
    found = bracket(ideal_converter(true), range(1, 17), guesses, 0.4, 0.4, budget=120)
    for k in range(1, 17):
        assert found.value(k) == pytest.approx(true[k - 1], abs=0.2)
        assert found.width(k) <= 0.4 + 1e-9
    assert found.conversions <= 36


def test_a_far_bound_from_another_cell_is_not_bisected():
    convert, intervals = recording_converter([8.0 * k + 0.1 for k in range(1, 17)])
    found = Thresholds()
    found.record(1.0, convert(1.0))
    bracket(convert, [2], {2: 16.0}, 0.4, 0.4, budget=10, thresholds=found)
    assert intervals[1:] == pytest.approx([16.0, 16.4])


def test_expected_error_from_the_nearest_thresholds():
    assert expected_error({}, 5) == 0.0
    assert expected_error({1: 0.4, 2: 0.2}, 3) == pytest.approx(0.3)
    assert expected_error({1: 0.1, 2: 0.2, 3: 0.3, 4: 0.4}, 5) == pytest.approx(0.5)
    assert expected_error({12: -0.2, 11: -0.1, 10: 0.0, 9: 0.1, 1: 5.0}, 13) == pytest.approx(-0.3)


def test_bracket_refuses_bits_that_fall_as_the_interval_rises():
    found = Thresholds()
    found.record(7.0, [True] * 16)
    found.record(9.0, [False] * 16)
    with pytest.raises(MeasurementError):
        bracket(ideal_converter([8.0] * 16), [1], {1: 8.0}, 0.4, 0.4, budget=10, thresholds=found)


@pytest.mark.parametrize("guess, resolution", [(float("nan"), 0.4), (8.0, 0.0), (8.0, -0.4)])
def test_bracket_refuses_a_garbled_guess_or_resolution(guess, resolution):
    with pytest.raises(MeasurementError):
        bracket(ideal_converter([8.0] * 16), [1], {1: guess}, resolution, 0.4, budget=10)


def nearest_by_hand(steps, target=8.0):
    first = next((code for code, step in enumerate(steps) if step <= target), len(steps))
    candidates = [code for code in (first - 1, first) if 0 <= code < len(steps)]
    return min(candidates, key=lambda code: abs(steps[code] - target))


@pytest.mark.parametrize("floor", [5.0, 5.5, 6.0, 6.5, 7.0, 7.5])
@pytest.mark.parametrize("scale", [4.0, 6.0, 9.0, 14.0])
def test_search_agrees_with_every_code_tried_on_a_curved_step(floor, scale):
    """Steep at low codes and flat at high ones, as body bias gives."""
    steps = [floor + scale * np.exp(-code / 7.0) for code in range(16)]
    calls = []

    def probe(code):
        calls.append(code)
        return steps[code]
    code, seen = search(probe)
    assert code == nearest_by_hand(steps)
    assert len(calls) <= 5 and len(set(calls)) == len(calls)
    assert seen == {code: steps[code] for code in calls}


def test_search_takes_the_lower_code_on_a_tie():
    steps = [8.5 if code <= 7 else 7.5 for code in range(16)]
    assert search(lambda code: steps[code])[0] == 7


def test_search_refuses_a_garbled_probe():
    with pytest.raises(ValueError):
        search(lambda code: "eight")
