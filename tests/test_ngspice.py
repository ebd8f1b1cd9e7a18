import pytest

from agrvernier.ngspice import SimulationError, check_log, node_voltages, read_values, run


def test_read_values_parses_reported_lines():
    text = "noise\n@@ ts1 1.25e-10\n@@ tf1 9.0e-11\n"
    assert read_values(text, ["ts1", "tf1"]) == {"ts1": 1.25e-10, "tf1": 9.0e-11}


def test_read_values_refuses_missing_and_garbled_values():
    with pytest.raises(SimulationError):
        read_values("@@ ts1 1e-10\n", ["ts1", "tf1"])
    with pytest.raises(SimulationError):
        read_values("@@ ts1 $&ts1\n", ["ts1"])


def test_check_log_refuses_failed_measures():
    with pytest.raises(SimulationError):
        check_log(" meas tran ts1 when v(a)=0.5 failed!\n")
    check_log("Circuit: ok\n")


def test_run_reports_a_simple_deck(tmp_path):
    deck = """divider
v1 a 0 1.0
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
echo "@@ half $&half"
.endc
.end
"""
    assert run(deck, tmp_path, "divider", ["half"], cache=tmp_path / "cache")["half"] == pytest.approx(0.75)


DIVIDER = """divider
.include {}
v1 a 0 1.0
r1 a b 1k
.control
op
let half = v(b)
echo "@@ half $&half"
.endc
.end
"""


def test_run_reads_back_a_deck_that_has_run(tmp_path):
    lower = tmp_path / "lower.spice"
    lower.write_text("r2 b 0 3k\n")
    deck = DIVIDER.format(lower)
    cache = tmp_path / "cache"
    assert run(deck, tmp_path / "first", "divider", ["half"], cache=cache)["half"] == pytest.approx(0.75)
    assert not (tmp_path / "first" / "cached").exists()
    # The same deck in another folder is read back, and says where it ran
    assert run(deck, tmp_path / "second", "divider", ["half"], cache=cache)["half"] == pytest.approx(0.75)
    assert str(tmp_path / "first") in (tmp_path / "second" / "cached").read_text()
    # A changed included file is a new deck: 1k over 1k halves the volt
    lower.write_text("r2 b 0 1k\n")
    assert run(deck, tmp_path / "third", "divider", ["half"], cache=cache)["half"] == pytest.approx(0.5)
    assert not (tmp_path / "third" / "cached").exists()


def test_run_reads_back_a_deck_that_differs_in_title_and_comments_only(tmp_path):
    lower = tmp_path / "lower.spice"
    lower.write_text("r2 b 0 3k\n")
    deck = DIVIDER.format(lower)
    cache = tmp_path / "cache"
    run(deck, tmp_path / "first", "divider", ["half"], cache=cache)
    retitled = deck.replace("divider\n", "another title\n* a comment\n", 1)
    assert run(retitled, tmp_path / "second", "divider", ["half"], cache=cache)["half"] == pytest.approx(0.75)
    assert (tmp_path / "second" / "cached").exists()
    # A changed element is a new deck
    changed = deck.replace("r1 a b 1k", "r1 a b 3k")
    assert run(changed, tmp_path / "third", "divider", ["half"], cache=cache)["half"] == pytest.approx(0.5)
    assert not (tmp_path / "third" / "cached").exists()


def test_run_keeps_no_failed_deck(tmp_path):
    deck = "broken\nv1 a 0 1.0\nr1 a b nosuchvalue\n.control\nop\n.endc\n.end\n"
    cache = tmp_path / "cache"
    for folder in ("first", "second"):
        with pytest.raises(SimulationError):
            run(deck, tmp_path / folder, "broken", ["half"], cache=cache)
    assert not list(cache.glob("*.log"))


def test_run_fails_on_a_broken_deck(tmp_path):
    deck = "broken\nv1 a 0 1.0\nr1 a b nosuchvalue\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run(deck, tmp_path, "broken", ["half"], cache=tmp_path / "cache")


def test_check_log_passes_a_homotopy_step_that_the_next_one_recovers():
    check_log("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")
    with pytest.raises(SimulationError):
        check_log("Warning: Dynamic gmin stepping failed\nError: no convergence in transient op\n")


def test_node_voltages_keep_nodes_and_drop_device_internals():
    text = ("xdut.rail = 1.004e+00\nn.xdut.xm1.nsg13_lv_pmos#gp = 0.2\nvsupply#branch = -4e-05\n"
            "therm3 = 1.2e+00\nTotal analysis time (seconds) = 5.7\n")
    assert node_voltages(text) == {"xdut.rail": 1.004, "therm3": 1.2}


def test_node_voltages_refuse_a_garbled_value():
    with pytest.raises(SimulationError):
        node_voltages("xdut.rail = nan\n")
    with pytest.raises(SimulationError):
        node_voltages("xdut.rail = 1.0x\n")
