import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from input_recovery import label, pin_time, quiet_skew, recovered

from agrvernier.ngspice import SimulationError
from agrvernier.sigmas import offset_deck

ARRAY = """.subckt vernier_array sin fin vddl nwell vss
xlead2 stop_lead f0 start_lead s0 qlead2 qblead2 vddl nwell vss vernier_cell
xskew vss f0 vss vss sg13_lv_nmos w=1.5u l=0.25u ng=1 m=1
.ends vernier_array
"""

SWEEP = [(0.2, 3.9), (0.4, 1.04), (0.7, 1.02), (1.0, 0.99), (2.0, 1.0)]


# RECOVERY
def test_shortest_time_within_five_percent_of_the_settled_sigma():
    assert recovered(SWEEP) == (1.0, 0.4)
    assert recovered(list(reversed(SWEEP))) == (1.0, 0.4)


def test_a_point_outside_the_tolerance_above_or_below_holds_the_time_back():
    slow = [(0.2, 3.9), (0.4, 1.06), (0.7, 1.02), (1.0, 0.99), (2.0, 1.0)]
    assert recovered(slow)[1] == 0.7
    assert recovered(slow, tolerance=0.1)[1] == 0.4
    low = [(0.2, 3.9), (0.4, 0.94), (0.7, 1.02), (1.0, 0.99), (2.0, 1.0)]
    assert recovered(low)[1] == 0.7


def test_a_later_point_outside_the_tolerance_is_not_skipped():
    bumpy = [(0.2, 3.9), (0.4, 1.01), (0.7, 1.2), (1.0, 0.99), (2.0, 1.0)]
    assert recovered(bumpy) == (1.0, 1.0)
    assert recovered([(2.0, 1.0), (1.0, 1.5)]) == (1.0, 2.0)


@pytest.mark.parametrize("points", [
    [],
    [(2.0, 1.0)],
    [(0.4, math.nan), (2.0, 1.0)],
    [(0.4, 1.0), (2.0, math.inf)],
    [(0.4, 1.0), (2.0, 0.0)],
    [(-0.4, 1.0), (2.0, 1.0)],
    [(0.4, 1.0), (0.4, 1.1), (2.0, 1.0)],
    [(0.4, "1.0"), (2.0, 1.0)],
    [(0.4, None), (2.0, 1.0)],
])
def test_missing_or_garbled_points_fail(points):
    with pytest.raises(SimulationError):
        recovered(points)


# TIMING
def test_pin_edge_follows_the_end_of_clears_fall():
    assert pin_time(0.4) == pytest.approx(0.6)
    assert pin_time(2.0) == pytest.approx(2.2)
    assert label(0.7) == "700ps" and label(2.0) == "2000ps"


def test_offset_deck_moves_the_pin_edge_and_the_run_end():
    netlist = "\n".join([".subckt vernier_cell fin fout sin sout q qb vddl nwell vss",
                         "XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1", ".ends",
                         ".subckt edge_capture in clear out vddl vss",
                         "XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1", ".ends"])
    header = ".lib /kit/models/cornerMOSlv.lib mos_ss\n.param vdd=1.08\n"
    deck = offset_deck(header, netlist, 1.08, 1.0, 0.8, 2, ARRAY, pin_ns=pin_time(2.0))
    assert "vpin pin 0 pwl(0 0 2.2000n 0 2.3000n 1.0800)" in deck
    assert "tran 1p 2.70n 0 5p" in deck
    deck = offset_deck(header, netlist, 1.08, 1.0, 0.8, 2, ARRAY)
    assert "vpin pin 0 pwl(0 0 0.6000n 0 0.7000n 1.0800)" in deck
    assert "tran 1p 1.10n 0 5p" in deck


# SHARES
def test_centring_device_is_quieted_once():
    assert "xskew vss f0 vss vss sg13_lv_nmos w=1.5u l=0.25u ng=1 m=1 mm_ok=0" in quiet_skew(ARRAY)
    with pytest.raises(SimulationError):
        quiet_skew(ARRAY.replace("xskew", "xother"))
    with pytest.raises(SimulationError):
        quiet_skew(ARRAY + ARRAY)
