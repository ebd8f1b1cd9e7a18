import re

import pytest

from agrvernier.measure import MeasurementError
from agrvernier.supply import (highest_code, largest_shift, phase_starts, spread_mv, square_wave,
                               step_levels)


def points(text):
    match = re.fullmatch(r"pwl\((.*)\)", text)
    assert match, text
    values = match.group(1).split()
    times = [float(value.rstrip("n")) for value in values[0::2]]
    levels = [float(value) for value in values[1::2]]
    return times, levels


@pytest.mark.parametrize("vdd, low, high", [(1.2, 1.15, 1.25), (1.08, 1.08, 1.18), (1.32, 1.22, 1.32),
                                            (1.1, 1.08, 1.18), (1.3, 1.22, 1.32)])
def test_levels_sit_around_the_supply_and_inside_the_range(vdd, low, high):
    assert step_levels(vdd) == pytest.approx((low, high), abs=1e-9)


@pytest.mark.parametrize("vdd", [1.0, 1.4, float("nan"), "", None])
def test_levels_refuse_a_supply_outside_the_range(vdd):
    with pytest.raises(MeasurementError):
        step_levels(vdd)


@pytest.mark.parametrize("step", [0.0, -0.1, 0.3])
def test_levels_refuse_a_step_that_does_not_fit(step):
    with pytest.raises(MeasurementError):
        step_levels(1.2, step_v=step)


def test_wave_edges_levels_and_period():
    times, levels = points(square_wave(1.15, 1.25, 45.0, period_ns=20.0, edge_ns=1.0, delay_ns=2.0))
    assert times[:9] == pytest.approx([0, 2, 3, 12, 13, 22, 23, 32, 33])
    assert levels[:9] == pytest.approx([1.15, 1.15, 1.25, 1.25, 1.15, 1.15, 1.25, 1.25, 1.15])
    assert set(levels) == {1.15, 1.25}
    assert times[-1] >= 45.0
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


def test_wave_rises_first_and_starts_at_its_low_level():
    times, levels = points(square_wave(1.08, 1.18, 20.0))
    assert times[:3] == pytest.approx([0, 1, 10])
    assert levels[:3] == pytest.approx([1.08, 1.18, 1.18])
    assert len(times) == len(set(times))


@pytest.mark.parametrize("arguments", [dict(low_v=1.25, high_v=1.15), dict(edge_ns=10.0), dict(edge_ns=0.0),
                                       dict(period_ns=-20.0), dict(end_ns=0.0), dict(delay_ns=-1.0),
                                       dict(low_v=float("nan")), dict(high_v="high")])
def test_wave_refuses_bad_input(arguments):
    values = dict(low_v=1.15, high_v=1.25, end_ns=40.0, period_ns=20.0, edge_ns=1.0, delay_ns=0.0)
    values.update(arguments)
    with pytest.raises(MeasurementError):
        square_wave(**values)


def test_phases_cover_one_period_after_a_whole_one():
    starts = phase_starts(16, period_ns=20.0, delay_ns=2.0)
    assert len(starts) == 16
    assert starts[0] == pytest.approx(22.0)
    assert starts[1] - starts[0] == pytest.approx(1.25)
    assert starts[-1] == pytest.approx(40.75)


@pytest.mark.parametrize("phases, periods", [(0, 1), (2.5, 1), (16, 0), (None, 1), ("x", 1)])
def test_phases_refuse_bad_counts(phases, periods):
    with pytest.raises(MeasurementError):
        phase_starts(phases, periods_before=periods)


def test_largest_shift_in_lsb_in_either_order():
    assert largest_shift(-4.0, [-3.0, -8.0, -2.0], 8.0) == pytest.approx((0.5, 1))
    assert largest_shift(-4.0, [-8.0, -3.0], 8.0) == pytest.approx((0.5, 0))
    assert largest_shift(-4.0, [-2.0, -5.0], 8.0) == pytest.approx((0.25, 0))
    assert largest_shift(-4.0, [-5.0, -2.0], 8.0) == pytest.approx((0.25, 1))


@pytest.mark.parametrize("quiet, stepped, lsb", [(0.0, [], 8.0), (0.0, [1.0, float("nan")], 8.0),
                                                 (None, [1.0], 8.0), (0.0, [1.0], 0.0), (0.0, [1.0], -8.0)])
def test_largest_shift_refuses_bad_input(quiet, stepped, lsb):
    with pytest.raises(MeasurementError):
        largest_shift(quiet, stepped, lsb)


def test_spread_in_mv():
    assert spread_mv([1.004, 1.0015, 1.0052]) == pytest.approx(3.7)
    assert spread_mv([1.0052, 1.004, 1.0015]) == pytest.approx(3.7)
    with pytest.raises(MeasurementError):
        spread_mv([1.0])
    with pytest.raises(MeasurementError):
        spread_mv([1.0, float("nan")])


def test_highest_code_lowers_until_the_bias_fits():
    probed = []

    def bias(code):
        probed.append(code)
        return 1.3 * (0.065 + 0.01733 * code)
    assert highest_code(13, bias, 0.35) == (11, pytest.approx(1.3 * (0.065 + 0.01733 * 11)))
    assert probed == [13, 12, 11]
    assert highest_code(9, bias, 0.35)[0] == 9


def test_highest_code_fails_when_no_code_fits():
    with pytest.raises(MeasurementError):
        highest_code(3, lambda code: 0.4, 0.35)
    with pytest.raises(MeasurementError):
        highest_code(3, lambda code: float("nan"), 0.35)


def test_wave_from_the_middle_starts_between_its_levels():
    times, levels = points(square_wave(1.15, 1.25, 30.0, delay_ns=2.0, from_middle=True))
    assert times[:6] == pytest.approx([0, 2, 3, 12, 13, 22])
    assert levels[:6] == pytest.approx([1.2, 1.2, 1.25, 1.25, 1.15, 1.15])
    assert levels.count(1.2) == 2
