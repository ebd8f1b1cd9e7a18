import pytest

import numpy as np

from agrvernier.channel import CELLS, STRING, Channel, Corner, edge_points, single, string_nodes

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


def test_array_node_names_a_flat_drawn_array_and_a_schematic_one(tmp_path):
    cell = ".subckt vernier_cell fin fout sin sout q qb vddl nwell vss\n.ends\n"
    drawn = cell + ("* vernier_array, extracted by Magic\n.subckt vernier_array sin fin vddl nwell vss\n"
                    "X1 vddl xcell14_sm s14 nwell sg13_lv_pmos w=4.3u l=0.25u\n.ends\n")
    schematic = cell + (".subckt vernier_array sin fin vddl nwell vss\n"
                        "xcell1 f0 f1 s0 s1 q1 qb1 vddl nwell vss vernier_cell\n.ends\n")
    for netlist, name in ((cell, "xdut.xchan.xarray.xcell3.fm"), (schematic, "xdut.xchan.xarray.xcell3.fm"),
                          (drawn, "xdut.xchan.xarray.xcell3_fm")):
        corner = Corner(1.2, 0.6, 1e-5, "* tt\n", netlist)
        assert Channel(corner, tmp_path).array_node("xcell3", "fm") == name
    assert not Channel(Corner(1.2, 0.6, 1e-5, "", ".subckt vernier_array_load a\n.ends\n"),
                       tmp_path).defined("vernier_array")
