import math

import pytest

from agrvernier import noise
from agrvernier.measure import MeasurementError
from agrvernier.ngspice import SimulationError

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
"""

CELL = """.subckt vernier_cell fin fout sin sout q qb vddl nwell vss
X18 fm fin vddl vddl sg13_lv_pmos w=0.3u l=0.13u
X28 fm fin vss vss sg13_lv_nmos w=10u l=0.25u
.ends vernier_cell
"""

# Fast stage 0.3 and 0.4 ps (0.5 ps), slow stage 0.6 and 0.8 ps (1.0 ps).
VALUES = {
    "fast_first_noise": 3e-3, "fast_first_wide": 3e-3, "fast_first_slew": -1e10,
    "fast_second_noise": 4e-3, "fast_second_wide": 4e-3, "fast_second_slew": 1e10,
    "slow_first_noise": 6e-3, "slow_first_wide": 6e-3, "slow_first_slew": -1e10,
    "slow_second_noise": 8e-3, "slow_second_wide": 8e-3, "slow_second_slew": 1e10,
}
for stem in ("fast_first", "fast_second", "slow_first", "slow_second"):
    VALUES[f"{stem}_bias"] = 0.3
    VALUES[f"{stem}_out"] = 0.5


def test_jitter_is_noise_over_slew():
    assert noise.jitter_ps(1e-3, 0.01) == pytest.approx(0.1, rel=1e-12)
    assert noise.jitter_ps(2e-3, 0.01) == pytest.approx(0.2, rel=1e-12)
    assert noise.jitter_ps(1e-3, 0.02) == pytest.approx(0.05, rel=1e-12)


@pytest.mark.parametrize("noise_v, slew", [(math.nan, 0.01), (1e-3, math.nan), (0.0, 0.01), (1e-3, 0.0),
                                           (1e-3, -0.01), (-1e-3, 0.01), (None, 0.01), ("", 0.01)])
def test_jitter_refuses_bad_input(noise_v, slew):
    with pytest.raises(MeasurementError):
        noise.jitter_ps(noise_v, slew)


def test_slew_takes_the_edge_sign_into_account():
    assert noise.slew_v_per_ps(1e10, "rise") == pytest.approx(0.01, rel=1e-12)
    assert noise.slew_v_per_ps(-2e10, "fall") == pytest.approx(0.02, rel=1e-12)
    for value, edge in ((-1e10, "rise"), (1e10, "fall"), (0.0, "rise"), (math.nan, "fall"), ("1e1o", "rise"),
                        (1e10, "both")):
        with pytest.raises(MeasurementError):
            noise.slew_v_per_ps(value, edge)


def test_quadrature_sums_in_either_order():
    assert noise.quadrature([0.3, 0.4]) == pytest.approx(0.5)
    assert noise.quadrature([0.4, 0.3]) == pytest.approx(0.5)
    assert noise.line_total_ps(0.3, 0.4) == pytest.approx(2.0)
    assert noise.line_total_ps(0.4, 0.3) == pytest.approx(2.0)
    assert noise.line_total_ps(0.6, 0.8) == pytest.approx(4.0)
    assert noise.line_total_ps(0.3, 0.4, stages=4) == pytest.approx(1.0)
    for values in ([], [0.3, math.nan], [0.3, 0.0], [0.3, -0.4]):
        with pytest.raises(MeasurementError):
            noise.quadrature(values)
    for stages in (0, -1, 2.5):
        with pytest.raises(MeasurementError):
            noise.line_total_ps(0.3, 0.4, stages=stages)


def test_converged_noise_takes_the_doubled_band():
    assert noise.converged_noise(1.00e-3, 1.02e-3) == 1.02e-3
    assert noise.converged_noise(2.0e-3, 2.0e-3) == 2.0e-3
    for band, wider in ((1.0e-3, 1.1e-3), (1.0e-3, 0.9e-3), (math.nan, 1e-3), (1e-3, math.nan), (0.0, 0.0),
                        (1e-3, None)):
        with pytest.raises(MeasurementError):
            noise.converged_noise(band, wider)


def test_bias_must_sit_at_half_rail():
    assert noise.check_bias(0.505, 1.0) == 0.505
    assert noise.check_bias(0.45, 0.9) == 0.45
    for value in (0.52, 0.48, 0.45 + 0.5, math.nan, "x"):
        with pytest.raises(MeasurementError):
            noise.check_bias(value, 1.0)


def test_stage_noise_from_echoed_values():
    result = noise.stage_noise(VALUES, 1.0)
    assert result.fast.first.jitter_ps == pytest.approx(0.3)
    assert result.fast.second.jitter_ps == pytest.approx(0.4)
    assert result.fast_jitter_ps == pytest.approx(0.5)
    assert result.slow_jitter_ps == pytest.approx(1.0)
    assert result.slow.first.slew_v_per_ps == pytest.approx(0.01)
    assert result.line_total_ps() == pytest.approx(4 * math.sqrt(1.25))

    swapped = dict(VALUES)
    for name in VALUES:
        other = name.replace("fast", "slow") if name.startswith("fast") else name.replace("slow", "fast")
        swapped[name] = VALUES[other]
    result = noise.stage_noise(swapped, 1.0)
    assert result.fast_jitter_ps == pytest.approx(1.0)
    assert result.slow_jitter_ps == pytest.approx(0.5)
    assert result.line_total_ps() == pytest.approx(4 * math.sqrt(1.25))


@pytest.mark.parametrize("name, value", [("slow_second_slew", None), ("fast_first_noise", math.nan),
                                         ("fast_second_slew", -1e10), ("slow_first_slew", 0.0),
                                         ("slow_first_wide", 9e-3), ("fast_second_out", 0.9)])
def test_stage_noise_refuses_missing_or_garbled_values(name, value):
    values = dict(VALUES)
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(MeasurementError):
        noise.stage_noise(values, 1.0)


def test_check_cell_wants_the_ports_in_order():
    noise.check_cell(CELL)
    with pytest.raises(SimulationError):
        noise.check_cell(CELL.replace("vernier_cell", "other_cell"))
    with pytest.raises(SimulationError):
        noise.check_cell(CELL.replace("fin fout sin sout", "sin sout fin fout"))


def test_noise_deck_holds_each_inverter_on_its_own():
    deck = noise.noise_deck(HEADER, CELL, 1.0, 0.8)
    assert ".option sparse" in deck
    assert "vfast_first hold_f2 0 dc 0 ac 1" in deck
    assert "vfast_second xinner_stage.fm 0 dc 0 ac 1" in deck
    assert "vslow_first hold_s2 0 dc 0 ac 1" in deck
    assert "vslow_second xinner_stage.sm 0 dc 0 ac 1" in deck
    assert "noise v(xhold_stage.fm) vfast_first dec 20 1000 1e+12" in deck
    assert "noise v(inner_s3) vslow_second dec 20 1000 2e+12" in deck
    assert "xhold_stage hold_f2 hold_f3 hold_s2 hold_s3 hold_q2 hold_qb2 vddl nwell 0 vernier_cell" in deck
    assert "vwell nwell 0 0.80000" in deck


def test_slew_deck_watches_the_active_edges():
    deck = noise.slew_deck(HEADER, CELL, 1.0, 0.8)
    assert "tran 1p 1.0n 0 2p" in deck
    assert "when v(xslew_stage.fm)=0.50000 fall=1" in deck
    assert "when v(slew_f3)=0.50000 rise=1" in deck
    assert "when v(xslew_stage.sm)=0.50000 fall=1" in deck
    assert "when v(slew_s3)=0.50000 rise=1" in deck


def test_stage_jitter_runs_both_decks(monkeypatch, tmp_path):
    calls = []

    def run(deck, workdir, name, expected):
        calls.append(name)
        return {key: VALUES[key] for key in expected}

    monkeypatch.setattr(noise.ngspice, "run", run)
    result = noise.stage_jitter(HEADER, CELL, 1.0, 0.8, tmp_path)
    assert calls == ["noise", "slew"]
    assert result.fast_jitter_ps == pytest.approx(0.5)


def test_stage_jitter_refuses_a_missing_value(monkeypatch, tmp_path):
    def run(deck, workdir, name, expected):
        return {key: VALUES[key] for key in expected if key != "slow_second_slew"}

    monkeypatch.setattr(noise.ngspice, "run", run)
    with pytest.raises(MeasurementError):
        noise.stage_jitter(HEADER, CELL, 1.0, 0.8, tmp_path)


@pytest.mark.parametrize("rail, well, netlist", [(0.0, 0.8, CELL), (math.nan, 0.8, CELL), (1.0, 1.2, CELL),
                                                 (1.0, math.nan, CELL), (1.0, "x", CELL),
                                                 (1.0, 0.8, "* empty\n")])
def test_stage_jitter_refuses_bad_settings(monkeypatch, tmp_path, rail, well, netlist):
    def run(deck, workdir, name, expected):
        raise AssertionError("no simulation may start")

    monkeypatch.setattr(noise.ngspice, "run", run)
    with pytest.raises((MeasurementError, SimulationError)):
        noise.stage_jitter(HEADER, netlist, rail, well, tmp_path)
