import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from flow import antenna_violations, read, route_violations, slacks, worst

from agrvernier.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_REPORT = (CASES / "flow_route_drc.rpt").read_text()


def test_route_count_is_the_last_pass():
    assert route_violations(ROUTE_LOG, ROUTE_REPORT) == 3


def test_clean_route_has_an_empty_report():
    clean = ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 0.")
    assert route_violations(clean, "") == 0


def test_antenna_count_is_the_last_check():
    assert antenna_violations(ROUTE_LOG) == 1


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(MeasurementError):
        route_violations(ROUTE_LOG, ROUTE_REPORT.split("violation type: Short")[0])
    with pytest.raises(MeasurementError):
        route_violations(ROUTE_LOG, "")


def test_garbled_report_fails():
    garbled = (CASES / "flow_route_garbled.rpt").read_text()
    with pytest.raises(MeasurementError):
        route_violations(ROUTE_LOG.replace("= 3.", "= 0."), garbled)


def test_unfinished_or_garbled_log_fails():
    with pytest.raises(MeasurementError):
        route_violations(ROUTE_LOG.split("[INFO DRT-0198]")[0], ROUTE_REPORT)
    with pytest.raises(MeasurementError):
        route_violations(ROUTE_LOG.replace("Number of violations", "Violations"), ROUTE_REPORT)
    with pytest.raises(MeasurementError):
        antenna_violations(ROUTE_LOG.replace("ANT-0002", "ANT-0000"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read(tmp_path / "5_route_drc.rpt")


def test_slack_in_ns_with_its_sign():
    found = slacks((CASES / "flow_timing.log").read_text())
    assert found["setup"] == pytest.approx(1.7947, abs=1e-4)
    assert found["hold"] == pytest.approx(-0.0462, abs=1e-4)


@pytest.mark.parametrize("log", [
    "worst_setup_s 1.79e-9\n",
    "worst_setup_s 1.79e-9\nworst_hold_s 0.46 ns\n",
    "worst_setup_s 1.79e-9\nworst_hold_s nan\n",
    "worst_setup_s 1e+30\nworst_hold_s 4.6e-10\n",
    "",
])
def test_missing_garbled_or_unconstrained_slack_fails(log):
    with pytest.raises(MeasurementError):
        slacks(log)


def test_worst_slack_in_either_order():
    assert worst({"setup_slow_ns": 1.79, "hold_fast_ns": 0.16}) == 0.16
    assert worst({"hold_fast_ns": 0.16, "setup_slow_ns": 1.79}) == 0.16
    assert worst({"setup_slow_ns": -0.2, "hold_slow_ns": 0.46}) == -0.2
    assert worst({"hold_slow_ns": 0.46, "setup_slow_ns": -0.2}) == -0.2
    with pytest.raises(MeasurementError):
        worst({})
