import math

import numpy as np
import pytest

from agrvernier.model import (CELLS, ModelError, Parameters, Sigmas, codes, draws, endpoint_inl, inl_3sigma,
                              jitter_ps, thresholds)


def plain(**changes):
    values = dict(fast_stage_ps=80.0, slow_stage_ps=88.0, offset_ps=0.0, tap_ps=0.0, arbiter_ps=0.0,
                  fast_slope_ps_per_v=-300.0, slow_slope_ps_per_v=-350.0, lead_droop_v=0.0,
                  droop_v_per_ps=0.0)
    values.update(changes)
    return Parameters(**values)


# THRESHOLDS
def test_equal_stages_give_exactly_k_steps():
    upper = thresholds(plain())[0]
    assert np.allclose(upper, 8.0 * np.arange(1, CELLS + 1), atol=1e-12)


def test_offset_tap_and_arbiter_move_every_threshold_together():
    upper = thresholds(plain(offset_ps=1.5, tap_ps=-0.5, arbiter_ps=2.0))[0]
    assert np.allclose(upper, 3.0 + 8.0 * np.arange(1, CELLS + 1))


def test_a_lower_rail_lengthens_the_step_by_the_slopes():
    upper = thresholds(plain(), rail_move_v=-0.01)[0]
    assert upper[-1] == pytest.approx(16 * (8.0 + 0.5), rel=1e-12)


def test_a_lead_droop_acts_as_a_lower_rail():
    assert np.allclose(thresholds(plain(lead_droop_v=0.01))[0], thresholds(plain(), rail_move_v=-0.01)[0])


def test_droop_bows_the_transfer_curve_with_shorter_pairs_late():
    p = plain(droop_v_per_ps=1e-5, fast_slope_ps_per_v=-300.0, slow_slope_ps_per_v=-300.0)
    upper = thresholds(p)[0]
    # with equal slopes the pair at stage i of threshold k gains 300 * 1e-5 * 8 * (i - k)
    k = 16
    i = np.arange(1, k + 1)
    expected = np.sum(8.0 + 300.0 * 1e-5 * (i - k) * 8.0 - 300.0 * 1e-5 * 0.5 * 8.0)
    assert upper[-1] == pytest.approx(expected, rel=1e-9)
    inl = endpoint_inl(upper)[0]
    assert inl[7] > 0.05 and inl[0] > 0 and inl[-1] == pytest.approx(0.0)


# CODES
def test_codes_count_the_thresholds_passed():
    upper = thresholds(plain())[0]
    centres = [(k + 0.5) * 8.0 for k in range(CELLS)]
    assert list(codes(upper, centres)[0]) == list(range(CELLS))
    assert codes(upper, [-1.0, 500.0])[0].tolist() == [0, 16]


def test_codes_refuse_garbled_thresholds():
    with pytest.raises(ModelError):
        codes(np.full(15, 8.0), [4.0])
    with pytest.raises(ModelError):
        codes(np.r_[np.nan, np.ones(15)], [4.0])


# MISMATCH SET
def test_draws_are_fixed_by_the_seed():
    sigmas = Sigmas(0.7, 0.4, 0.4, 1.3)
    assert np.array_equal(draws(sigmas, 50, seed=3)["pair"], draws(sigmas, 50, seed=3)["pair"])
    assert not np.array_equal(draws(sigmas, 50, seed=3)["pair"], draws(sigmas, 50, seed=4)["pair"])


def test_doubled_sigma_doubles_the_spread():
    p = plain()
    sigmas = Sigmas(0.7, 0.4, 0.4, 1.3)
    once = thresholds(p, draws(sigmas, 500, seed=5)) - thresholds(p)
    twice = thresholds(p, draws(sigmas.scaled(2.0), 500, seed=5)) - thresholds(p)
    assert np.allclose(twice, 2.0 * once)


def test_pair_spread_grows_with_the_root_of_the_cell():
    rows = thresholds(plain(), draws(Sigmas(pair_ps=1.0), 20000, seed=6))
    spread = rows.std(axis=0)
    assert spread[0] == pytest.approx(1.0, rel=0.05)
    assert spread[15] == pytest.approx(4.0, rel=0.05)


def test_no_mismatch_gives_no_inl():
    rows = thresholds(plain(), draws(Sigmas(), 10, seed=1))
    figure, _ = inl_3sigma(rows)
    assert figure == pytest.approx(0.0, abs=1e-12)


def test_inl_3sigma_known_answer():
    # two arrays: code 4 off by +0.1 and -0.1 LSB around a mean of 0.2 LSB
    upper = 8.0 * np.arange(1, CELLS + 1)
    rows = np.vstack([upper, upper])
    rows[0, 3] += 8.0 * 0.3
    rows[1, 3] += 8.0 * 0.1
    figure, cell = inl_3sigma(rows)
    assert cell == 4
    assert figure == pytest.approx(0.2 + 3 * math.sqrt(0.02), rel=1e-9)


def test_inl_3sigma_picks_the_worst_code_in_either_order():
    upper = 8.0 * np.arange(1, CELLS + 1)
    small = np.array([0.8, 1.6, 2.4])           # mean 0.2 LSB, sigma 0.1 LSB
    large = -np.array([4.0, 4.8, 5.6])          # mean -0.6 LSB, sigma 0.1 LSB
    figures = []
    for third, tenth in ((small, large), (large, small)):
        rows = np.vstack([upper, upper, upper])
        rows[:, 2] += third
        rows[:, 9] += tenth
        figures.append(inl_3sigma(rows))
    assert figures[0][0] == pytest.approx(0.9) and figures[0][1] == 10
    assert figures[1][0] == pytest.approx(0.9) and figures[1][1] == 3


def test_inl_refuses_a_garbled_set():
    with pytest.raises(ModelError):
        endpoint_inl(np.zeros(CELLS))
    with pytest.raises(ModelError):
        inl_3sigma(8.0 * np.arange(1, CELLS + 1)[None, :])
    with pytest.raises(ModelError):
        endpoint_inl(np.ones((2, 12)))


# NOISE
def test_jitter_adds_every_stage_in_quadrature():
    p = plain(fast_jitter_ps=0.3, slow_jitter_ps=0.4)
    assert jitter_ps(p) == pytest.approx(0.5 * math.sqrt(18))
    assert jitter_ps(p, cell=2) == pytest.approx(1.0)


# PARAMETERS
@pytest.mark.parametrize("changes", [
    {"fast_stage_ps": float("nan")},
    {"slow_stage_ps": 70.0},
    {"fast_stage_ps": -1.0},
    {"droop_v_per_ps": -1e-6},
    {"lead_droop_v": -0.001},
    {"offset_ps": None},
    {"arbiter_ps": "2"},
    {"slow_jitter_ps": -0.1},
])
def test_missing_or_garbled_parameters_fail(changes):
    with pytest.raises(ModelError):
        plain(**changes)


def test_garbled_sigmas_fail():
    with pytest.raises(ModelError):
        Sigmas(pair_ps=-0.1)
    with pytest.raises(ModelError):
        Sigmas(tap_ps=float("inf"))
    with pytest.raises(ModelError):
        draws(Sigmas(), arrays=1)


def test_a_missing_parameter_fails():
    with pytest.raises(TypeError):
        Parameters(fast_stage_ps=80.0, slow_stage_ps=88.0)
