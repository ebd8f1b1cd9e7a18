import math

import pytest

from agrvernier.mismatch import (check_groups, deviations, interpolated_code, mismatch_header, nominal_header, quiet,
                                 renamed,
                                 schematic_names, shares, sigma, stage_pairs, tap_paths, transistors, trimmed_code)
from agrvernier.ngspice import SimulationError

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
"""

NETLIST = """.subckt other a b
XM1 a b b b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt cell fin fout vddl vss
XM1 fm fin vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM2 fm fin vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XC1 fout vss cparasitic C=2f
XM3 fout fm vddl vddl sg13_lv_pmos w=7.2u l=0.25u ng=1 m=1
.ends
"""


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    header = mismatch_header(HEADER, 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in header
    assert "cornerMOShv.lib mos_tt_mismatch" in header
    assert "cap_typ\n" in header
    assert ".option seed=7 method=gear" in header
    assert "seed=1" not in header
    slow = mismatch_header(HEADER.replace("mos_tt", "mos_ss").replace(".option seed=1 ", ".option "), 3)
    assert "mos_ss_mismatch" in slow and slow.rstrip().endswith(".option seed=3")


def test_mismatch_header_refuses_a_header_without_mos_models():
    with pytest.raises(SimulationError):
        mismatch_header(".lib /kit/models/cornerCAP.lib cap_typ\n", 1)


def test_nominal_header_undoes_the_mismatch_sections():
    header = nominal_header(mismatch_header(HEADER, 7))
    assert "mos_tt_mismatch" not in header
    assert "cornerMOSlv.lib mos_tt\n" in header and "cornerMOShv.lib mos_tt\n" in header
    assert nominal_header(HEADER) == HEADER
    with pytest.raises(SimulationError):
        nominal_header(".lib /kit/models/cornerCAP.lib cap_typ\n")


def test_transistors_and_quiet_touch_only_the_named_cell():
    assert transistors(NETLIST, "cell") == ["XM1", "XM2", "XM3"]
    quieted = quiet(NETLIST, "cell", ["xm2"]).splitlines()
    assert [line.endswith("mm_ok=0") for line in quieted] == [False, False, False, False, True, False, False, True,
                                                            False]
    with pytest.raises(SimulationError):
        transistors(NETLIST, "nocell")


def test_renamed_keeps_one_subcircuit():
    text = renamed(NETLIST, "cell", "cell_load")
    assert text.startswith(".subckt cell_load fin fout vddl vss")
    assert "other" not in text and text.rstrip().endswith(".ends")


def test_check_groups_wants_each_transistor_once():
    check_groups(["XM1", "XM2", "XM3"], {"reset": ["XM1"], "line": ["XM2", "xm3"]})
    with pytest.raises(SimulationError):
        check_groups(["XM1", "XM2", "XM3"], {"reset": ["XM1"], "line": ["XM2"]})
    with pytest.raises(SimulationError):
        check_groups(["XM1", "XM2"], {"reset": ["XM1", "XM2"], "line": ["XM2"]})
    with pytest.raises(SimulationError):
        check_groups(["XM1"], {"reset": ["XM1", "XM9"]})


def test_stage_pairs_take_slow_minus_fast():
    fast = [0.0, 10.0, 21.0]
    slow = [1.0, 19.0, 38.0]
    assert stage_pairs(fast, slow) == [8.0, 8.0]
    assert stage_pairs(slow, fast) == [-8.0, -8.0]
    with pytest.raises(SimulationError):
        stage_pairs([0.0, 1.0], [0.0])


def test_tap_paths_take_start_minus_stop():
    assert tap_paths([10.0], [20.0], [50.0], [62.0]) == [2.0]
    assert tap_paths([10.0], [20.0], [62.0], [50.0]) == [-22.0]
    with pytest.raises(SimulationError):
        tap_paths([], [], [], [])


def test_sigma_and_shares():
    assert sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))
    assert sigma(deviations([3.0, 5.0], [2.0, 2.0])) == pytest.approx(math.sqrt(2))
    parts = shares({"first": 1.0, "pullup": 0.5}, 2.0)
    assert parts == {"first": pytest.approx(25.0), "pullup": pytest.approx(6.25)}
    with pytest.raises(SimulationError):
        sigma([1.0])
    with pytest.raises(SimulationError):
        sigma([1.0, float("nan")])
    with pytest.raises(SimulationError):
        deviations([1.0, 2.0], [1.0])


def test_trimmed_code_picks_the_nearest_step_in_either_order():
    assert trimmed_code({6: 8.9, 7: 8.3, 8: 7.6}, 8.0) == 7
    assert trimmed_code({6: 7.1, 7: 7.6, 8: 8.3}, 8.0) == 8
    with pytest.raises(SimulationError):
        trimmed_code({}, 8.0)


def test_interpolated_code_meets_the_target_on_a_straight_line():
    assert interpolated_code(15.0, 0.0, 8.0) == 7
    assert interpolated_code(24.0, 9.0, 8.0) == 15
    assert interpolated_code(7.0, 1.0, 8.0) == 0
    with pytest.raises(SimulationError):
        interpolated_code(5.0, 5.0, 8.0)


EXTRACTED = """* cell, extracted by Magic
.subckt cell fin fout vddl vss
X0 vddl fm fout vddl sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=7.2u l=0.25u pre_layout=0
X1 fm fin vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.13u pre_layout=0
X2 fm fin vddl vddl sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=0.3u l=0.13u pre_layout=0
C0 fout vss 2f
.ends
"""


def test_schematic_names_find_each_drawn_twin():
    named = schematic_names(EXTRACTED, NETLIST, "cell")
    assert transistors(named, "cell") == ["XM3", "XM2", "XM1"]
    assert "XM3 vddl fm fout vddl sg13_lv_pmos" in named and "C0 fout vss 2f" in named


def test_schematic_names_refuse_a_device_of_another_size_or_net():
    with pytest.raises(SimulationError, match="X1 has no twin"):
        schematic_names(EXTRACTED.replace("w=4u", "w=8u"), NETLIST, "cell")
    with pytest.raises(SimulationError, match="X0 has no twin"):
        schematic_names(EXTRACTED.replace("vddl fm fout", "vddl fin fout"), NETLIST, "cell")


def test_schematic_names_refuse_a_missing_device_or_a_garbled_line():
    with pytest.raises(SimulationError, match="no drawn twin: XM1"):
        schematic_names(EXTRACTED.replace("X2 fm fin vddl vddl sg13_lv_pmos", "* X2"), NETLIST, "cell")
    with pytest.raises(SimulationError, match="no w and l"):
        schematic_names(EXTRACTED.replace(" l=0.13u pre_layout=0\nX2", " pre_layout=0\nX2"), NETLIST, "cell")
