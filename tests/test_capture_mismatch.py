import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from capture_mismatch import (PAIRS, devices, differences, mismatch_header, quiet_copy, repeats, spread,
                              subcircuit, unexplained)

from agrvernier.measure import MeasurementError
from agrvernier.ngspice import SimulationError

NETLIST = """* cells
.subckt edge_capture in clear out vddl vss
XM1 x in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 x in vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XC1 out vss cparasitic C=2f
.ends
.subckt vernier_cell fin fout sin sout q qb vddl nwell vss
XM1 fm fin vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
"""

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def arrivals(start_ps, stop_ps):
    values = {}
    for k, (start, stop) in enumerate(zip(start_ps, stop_ps), start=1):
        values[f"start{k}"] = start * 1e-12
        values[f"stop{k}"] = stop * 1e-12
    return values


def test_differences_are_stop_less_start_in_ps():
    start = np.full(PAIRS, 1240.0)
    stop = start + np.arange(PAIRS)
    found = differences(arrivals(start, stop))
    assert found[0] == pytest.approx(0.0, abs=1e-9)
    assert found[5] == pytest.approx(5.0, abs=1e-6)
    assert differences(arrivals(stop, start))[5] == pytest.approx(-5.0, abs=1e-6)


def test_differences_refuse_a_missing_arrival():
    values = arrivals(np.zeros(PAIRS), np.ones(PAIRS))
    del values[f"stop{PAIRS}"]
    with pytest.raises(MeasurementError):
        differences(values)


def test_spread_of_known_samples():
    samples = np.array([-1.0, 1.0] * 16) + 0.25
    mean, sigma = spread(samples)
    assert mean == pytest.approx(0.25)
    assert sigma == pytest.approx(np.sqrt(32 / 31), rel=1e-9)
    assert spread(2 * samples)[1] == pytest.approx(2 * sigma)


def test_spread_refuses_few_or_garbled_samples():
    with pytest.raises(MeasurementError):
        spread([0.1, 0.2, 0.3])
    with pytest.raises(MeasurementError):
        spread([0.1] * 15 + [float("nan")])


def test_unexplained_rest_in_quadrature():
    assert unexplained(5.0, [3.0]) == pytest.approx(4.0)
    assert unexplained(5.0, [3.0, 4.0]) == pytest.approx(0.0)
    assert unexplained(3.0, [4.0]) == pytest.approx(-np.sqrt(7.0))


def test_quiet_copy_turns_off_every_device_but_the_kept_one():
    capture = subcircuit(NETLIST, "edge_capture")
    assert devices(capture) == ["XM1", "XM2"]
    copy = quiet_copy(capture, "capture_one", ["XM2"]).splitlines()
    assert copy[0].startswith(".subckt capture_one in clear out")
    assert copy[1].endswith("mm_ok=0")
    assert "mm_ok" not in copy[2]
    assert "mm_ok" not in copy[3]


def test_subcircuit_refuses_a_missing_cell():
    with pytest.raises(SimulationError):
        subcircuit(NETLIST, "nocell")


def test_mismatch_header_switches_the_low_voltage_models_and_seed():
    lines = mismatch_header(HEADER, 12).splitlines()
    assert lines[1].endswith("cornerMOSlv.lib mos_tt_mismatch")
    assert lines[2].endswith("cornerMOShv.lib mos_tt")
    assert "seed=12" in lines[3] and "seed=1 " not in lines[3]
    assert mismatch_header(mismatch_header(HEADER, 3), 4).count("_mismatch") == 1


def test_mismatch_header_refuses_a_header_without_the_models():
    with pytest.raises(SimulationError):
        mismatch_header("* tt\n.option seed=1\n", 12)


def test_repeats_group_instances_of_one_device():
    lines = [".subckt edge_capture in clear out vddl vss",
             "XMN1 setb in arm vss sg13_lv_nmos w=4u l=0.25u ng=1 m=1",
             "XMN2 setb in arm vss sg13_lv_nmos w=4u l=0.25u ng=1 m=1",
             "XMN3 setb out arm vss sg13_lv_nmos w=4u l=0.25u ng=1 m=1",
             "XMN4 setb in arm vss sg13_lv_nmos w=2u l=0.25u ng=1 m=1",
             ".ends"]
    assert repeats(lines) == [["XMN1", "XMN2"], ["XMN3"], ["XMN4"]]
