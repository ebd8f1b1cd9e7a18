import numpy as np
import pytest

from agrvernier.blocks import (ARBITER_WINDOW_PS, THERM_LOADS, arbiter_offset, arrival_names, chain_deck, core_deck,
                               line_figures)
from agrvernier.channel import ROOT
from agrvernier.measure import MeasurementError

CELLS = 8


def arrivals(fast_ps=77.0, slow_ps=85.0, offset_ps=-12.0, tap_ps=12.0, slews=(0.015, 0.009)):
    """Arrivals in seconds of straight lines: fast line from zero, slow line offset_ps behind it."""
    values = {}
    for k in range(CELLS + 1):
        values[f"fast{k}"] = 1e-12 * (100.0 + k * fast_ps)
        values[f"slow{k}"] = 1e-12 * (100.0 + offset_ps + k * slow_ps)
        if k:
            values[f"stop_tap{k}"] = values[f"fast{k}"] + 80e-12
            values[f"start_tap{k}"] = values[f"slow{k}"] + 80e-12 + 1e-12 * tap_ps
    values["slew_fast"], values["slew_slow"] = (1e12 * slew for slew in slews)
    return values


# LINE FIGURES
def test_straight_lines_give_their_stages_offset_and_tap():
    chain = line_figures(arrivals(), CELLS)
    assert chain.fast_stage_ps == pytest.approx(77.0)
    assert chain.slow_stage_ps == pytest.approx(85.0)
    assert chain.step_ps == pytest.approx(8.0)
    assert chain.offset_ps == pytest.approx(-12.0)
    assert chain.tap_ps == pytest.approx(12.0)
    assert chain.slew_fast_v_per_ps == pytest.approx(0.015)


def test_a_doubled_step_and_a_swapped_tap_are_seen():
    assert line_figures(arrivals(slow_ps=93.0), CELLS).step_ps == pytest.approx(16.0)
    assert line_figures(arrivals(tap_ps=-12.0), CELLS).tap_ps == pytest.approx(-12.0)


def test_swapped_lines_are_refused():
    with pytest.raises(MeasurementError):
        line_figures(arrivals(fast_ps=85.0, slow_ps=77.0), CELLS)


def test_missing_or_garbled_arrivals_fail():
    values = arrivals()
    del values["start_tap3"]
    with pytest.raises(MeasurementError):
        line_figures(values, CELLS)
    values = arrivals()
    values["slow5"] = float("nan")
    with pytest.raises(MeasurementError):
        line_figures(values, CELLS)
    with pytest.raises(MeasurementError):
        line_figures(arrivals(slews=(0.015, -0.009)), CELLS)


def test_arrival_names_cover_every_cell():
    names = arrival_names(CELLS)
    assert len(names) == 2 * (CELLS + 1) + 2 * CELLS + 2
    assert "start_tap8" in names and "fast0" in names and "stop_tap0" not in names


# ARBITER
def test_arbiter_offset_is_the_lag_at_the_balance():
    assert arbiter_offset({"balance": 3e-12, "lag": 0.4e-12}) == pytest.approx(0.4)
    assert arbiter_offset({"balance": -3e-12, "lag": -0.4e-12}) == pytest.approx(-0.4)


def test_arbiter_balance_at_the_window_edge_fails():
    with pytest.raises(MeasurementError):
        arbiter_offset({"balance": ARBITER_WINDOW_PS * 1e-12, "lag": 0.0})
    with pytest.raises(MeasurementError):
        arbiter_offset({"balance": 1e-12})
    with pytest.raises(MeasurementError):
        arbiter_offset({"balance": float("nan"), "lag": 0.0})


# CORE DECK
SCHEMATIC_CORE = (ROOT / "spice" / "vernier_core.spice").read_text()
DRAWN_ARRAY = (".subckt vernier_array sin fin vddl nwell vss\n"
               "X1 vddl xcell14_sm s14 nwell sg13_lv_pmos w=4.3u l=0.25u\n.ends\n")
DRAWN_CORE = (".subckt vernier_core start stop clear vddl nwell vdd vss\n"
              "X1 vddl xarray_xcell14_sm xarray_s14 nwell sg13_lv_pmos w=4.3u l=0.25u\n.ends\n")


@pytest.mark.parametrize("netlist, prefix, joint", [
    (SCHEMATIC_CORE, "xcore.xarray.", "."),
    (SCHEMATIC_CORE + DRAWN_ARRAY, "xcore.xarray.", "_"),
    (DRAWN_CORE, "xcore.xarray_", "_"),
])
def test_the_core_deck_drives_the_core_and_finds_its_arrivals(netlist, prefix, joint):
    deck = core_deck("* tt\n", netlist, 1.2, 1.0, 0.81)
    therm = " ".join(f"therm{k}" for k in range(16))
    assert (f"xcore start stop clear q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 {therm} "
            "vddl nwell vdd 0 vernier_core") in deck.splitlines()
    assert "vvdd vdd 0 1.2000" in deck and "vrail vddl 0 1.00000" in deck and "vwell nwell 0 0.81000" in deck
    assert f".include {THERM_LOADS}" in deck
    assert "edge_capture" not in deck.replace(SCHEMATIC_CORE, "")
    assert f"meas tran fast0 when v({prefix}f0)=0.5 rise=1" in deck
    assert f"meas tran slow16 when v({prefix}s16)=0.5 rise=1" in deck
    assert f"meas tran start_tap3 when v({prefix}xcell3{joint}start_tap)=0.5 rise=1" in deck
    assert f"meas tran stop_tap16 when v({prefix}xcell16{joint}stop_tap)=0.5 rise=1" in deck
    shifter = "xcore.xshift16_" if prefix.endswith("_") else "xcore.xshift16."
    assert f"v({shifter}node_a)=1.2000" in deck and f"v({shifter}node_ab)=0" in deck


def test_the_chain_deck_keeps_its_own_captures():
    deck = chain_deck("* tt\n", "", 1.2, 1.0, 0.81)
    assert "xstart start clear start_line vddl 0 edge_capture" in deck
    assert "xstop stop clear stop_line vddl 0 edge_capture" in deck
    assert "vernier_core" not in deck
