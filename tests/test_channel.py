from pathlib import Path

import pytest

import numpy as np

from agrvernier.channel import (CELLS, ROOT, STRING, Channel, Corner, core_node, edge_points, single,
                                string_nodes)
from agrvernier.ngspice import SimulationError

TAPS = [0.935 - 0.01733 * k for k in range(CELLS)]


@pytest.mark.parametrize("code", range(CELLS))
def test_the_multiplexer_passes_the_tap_of_its_code(code):
    nodes = string_nodes(code, TAPS, 1.2)
    assert nodes["xdut.xchan.xbias.tap"] == TAPS[code]


def test_the_first_level_follows_trim0_and_the_inverters_invert():
    # code 6: trim0 low, so a0 takes t0 and a1 takes t2; trim1 and trim2 high
    nodes = string_nodes(6, TAPS, 1.2)
    assert nodes[f"{STRING}.a0"] == TAPS[0]
    assert nodes[f"{STRING}.a1"] == TAPS[2]
    assert [nodes[f"{STRING}.trim{bit}b"] for bit in range(4)] == [1.2, 0.0, 0.0, 1.2]


def test_codes_one_and_eight_differ():
    # a swapped bit order would give code 8 the tap of code 1
    assert string_nodes(1, TAPS, 1.2)["xdut.xchan.xbias.tap"] == TAPS[1]
    assert string_nodes(8, TAPS, 1.2)["xdut.xchan.xbias.tap"] == TAPS[8]


def half_level_crossings(points):
    times, levels = np.array(points).T
    crossings = []
    for k in range(1, len(times)):
        low, high = sorted((levels[k - 1], levels[k]))
        if low < 0.5 < high:
            crossings.append(times[k - 1] + (0.5 - levels[k - 1]) * (times[k] - times[k - 1]) / (levels[k] - levels[k - 1]))
    return crossings


@pytest.mark.parametrize("width_ps", [60.0, 150.0, 200.0])
def test_a_stop_pulse_is_as_wide_as_asked_at_half_level(width_ps):
    run = single(0.0, 3.0, stop_width_ps=width_ps)
    points = edge_points(run.stop_edges)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rise, fall = half_level_crossings(points)
    assert (fall - rise) * 1e3 == pytest.approx(width_ps)
    assert rise == pytest.approx(run.stop_ns + 0.05)


def test_a_narrow_pulse_peaks_short_of_the_full_level():
    run = single(0.0, 3.0, stop_width_ps=60.0)
    assert max(level for _, level in edge_points(run.stop_edges)) == pytest.approx(0.8)


def test_a_full_edge_keeps_its_rise_time():
    assert edge_points([(1.0, 1)]) == [(0.0, 0.0), (1.0, 0.0), (1.1, 1.0)]


def test_edges_out_of_order_are_refused():
    with pytest.raises(ValueError):
        edge_points([(1.0, 1), (0.5, 0)])


# CORE NODE NAMES
CELL = ".subckt vernier_cell fin fout sin sout q qb vddl nwell vss\n.ends\n"
SCHEMATIC_ARRAY = (".subckt vernier_array sin fin vddl nwell vss\n"
                   "xcell1 f0 f1 s0 s1 q1 qb1 vddl nwell vss vernier_cell\n.ends\n")
DRAWN_ARRAY = ("* vernier_array, extracted by Magic\n.subckt vernier_array sin fin vddl nwell vss\n"
               "X1 vddl xcell14_sm s14 nwell sg13_lv_pmos w=4.3u l=0.25u\n.ends\n")
SCHEMATIC_CORE = (ROOT / "spice" / "vernier_core.spice").read_text()
DRAWN_CORE = ("* vernier_core, extracted by Magic\n.subckt vernier_core start stop clear vddl nwell vdd vss\n"
              "X1 vddl xarray_xcell14_sm xarray_s14 nwell sg13_lv_pmos w=4.3u l=0.25u\n"
              "X2 xstart_setb start xstart_arm vss sg13_lv_nmos w=6u l=0.25u\n.ends\n")
PATHS = [("xarray", "xcell3", "fm"), ("xarray", "f3"), ("xstart", "setb"), ("xshift1", "node_a")]
DOTTED = ["xdut.xchan.xcore.xarray.xcell3.fm", "xdut.xchan.xcore.xarray.f3", "xdut.xchan.xcore.xstart.setb",
          "xdut.xchan.xcore.xshift1.node_a"]
FLAT_ARRAY = ["xdut.xchan.xcore.xarray.xcell3_fm", "xdut.xchan.xcore.xarray.f3", "xdut.xchan.xcore.xstart.setb",
              "xdut.xchan.xcore.xshift1.node_a"]
FLAT_CORE = ["xdut.xchan.xcore.xarray_xcell3_fm", "xdut.xchan.xcore.xarray_f3", "xdut.xchan.xcore.xstart_setb",
             "xdut.xchan.xcore.xshift1_node_a"]


def channel(netlist, folder):
    return Channel(Corner(1.2, 0.6, 1e-5, "* tt\n", netlist), folder)


@pytest.mark.parametrize("netlist, names", [
    (CELL, DOTTED),                                           # both levels included by the deck
    (SCHEMATIC_CORE + SCHEMATIC_ARRAY + CELL, DOTTED),
    (SCHEMATIC_CORE + DRAWN_ARRAY, FLAT_ARRAY),
    (CELL + DRAWN_ARRAY, FLAT_ARRAY),                         # the deck includes the schematic core
    (DRAWN_CORE, FLAT_CORE),
    (DRAWN_CORE + SCHEMATIC_CORE + SCHEMATIC_ARRAY, FLAT_CORE),   # ngspice keeps the first definition
    (SCHEMATIC_CORE + DRAWN_CORE + SCHEMATIC_ARRAY, DOTTED),
])
def test_core_nodes_are_named_as_each_level_comes(tmp_path, netlist, names):
    assert [channel(netlist, tmp_path).core_node(*path) for path in PATHS] == names


def test_a_core_without_its_end_fails():
    with pytest.raises(SimulationError):
        core_node(SCHEMATIC_CORE.replace(".ends vernier_core", ""), "xcore", "xstart", "setb")


def test_the_reset_state_reaches_every_block_of_the_drawn_core(tmp_path):
    guesses = channel(DRAWN_CORE, tmp_path).reset_state(7)
    assert guesses["xdut.xchan.xcore.xarray_xlead1_fm"] == 1.0
    assert guesses["xdut.xchan.xcore.xarray_xend_stop_buffer"] == 1.0
    assert guesses["xdut.xchan.xcore.xstop_pull"] == 1.0
    assert guesses["xdut.xchan.xcore.xshift16_node_a"] == 1.2
    assert guesses["xdut.xchan.xcore.xshift16_node_ab"] == 0.0
    inner = [name[len("xdut.xchan.xcore."):] for name in guesses if name.startswith("xdut.xchan.xcore.")]
    assert len(inner) == 19 * 6 + 2 * 2 + 16 * 2
    assert not [name for name in inner if "." in name]


def test_the_deck_includes_each_level_that_the_netlist_lacks(tmp_path):
    def included(netlist):
        deck = channel(netlist, tmp_path).deck(7, single(0.0, 3.0), [], analysis="op")
        return [Path(line.split()[1]).stem for line in deck.splitlines()
                if line.startswith(".include") and "/spice/" in line]

    assert included(CELL) == ["vernier_array", "vernier_core", "bias_dac", "agrvernier"]
    assert included(SCHEMATIC_CORE + SCHEMATIC_ARRAY + CELL) == ["bias_dac", "agrvernier"]
    assert included(DRAWN_CORE) == ["vernier_array", "bias_dac", "agrvernier"]
    assert not channel(".subckt vernier_array_load a\n.ends\n", tmp_path).defined("vernier_array")


def test_a_reset_state_on_nodes_that_are_not_there_fails(tmp_path, monkeypatch):
    def settled(names):
        return "\n".join(f"{name} = 1.000000e+00" for name in names) + "\n"

    state = channel(SCHEMATIC_CORE, tmp_path).reset_state(7)
    monkeypatch.setattr("agrvernier.channel.ngspice.run_log", lambda *args, **kwargs: settled(state))
    assert set(channel(SCHEMATIC_CORE, tmp_path).operating_point(7)) == set(state)
    flat = [name.replace("xcore.xarray.xcell3.", "xcore.xarray.xcell3_") for name in state]
    monkeypatch.setattr("agrvernier.channel.ngspice.run_log", lambda *args, **kwargs: settled(flat))
    with pytest.raises(SimulationError, match="xcell3.fm"):
        channel(SCHEMATIC_CORE, tmp_path).operating_point(7)
