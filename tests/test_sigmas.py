import math

import pytest

from agrvernier import sigmas
from agrvernier.ngspice import SimulationError
from agrvernier.sigmas import (ARBITER, POSITIONS, arbiter_deck, balances, block_sigmas, centring_load, chain_count,
                               chain_deck, chain_terms, offset_deck, offsets, pin_volts, pooled_sigma, resolution)

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4
.param vdd=1.2
"""

ARRAY = """.subckt vernier_array sin fin vddl nwell vss
xlead2 stop_lead f0 start_lead s0 qlead2 qblead2 vddl nwell vss vernier_cell
xskew vss f0 vss vss sg13_lv_nmos w=1.5u l=0.25u ng=1 m=1
.ends vernier_array
"""


def cell_netlist():
    lines = [".subckt vernier_cell fin fout sin sout q qb vddl nwell vss"]
    lines += [f"XM{n} a{n} b{n} vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1" for n in range(1, 31)]
    lines += [".ends", ".subckt edge_capture in clear out vddl vss",
              "XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1", ".ends"]
    return "\n".join(lines) + "\n"


# CHAIN ARRIVALS
def chain_values(pairs, taps, fast_ps=78.0, tap_ps=85.0):
    """Arrivals (s) of chains whose stage pairs and tap paths (ps) are the given rows."""
    values = {}
    for c, (pair_row, tap_row) in enumerate(zip(pairs, taps), start=1):
        fast, slow = 0.0, 5.0
        values[f"fast{c}_0"], values[f"slow{c}_0"] = fast * 1e-12, slow * 1e-12
        for k, (pair, tap) in enumerate(zip(pair_row, tap_row), start=1):
            fast += fast_ps
            slow += fast_ps + pair
            values[f"fast{c}_{k}"], values[f"slow{c}_{k}"] = fast * 1e-12, slow * 1e-12
            values[f"stop{c}_{k}"] = (fast + tap_ps) * 1e-12
            values[f"start{c}_{k}"] = (slow + tap_ps + tap) * 1e-12
    return values


def spread_rows(spread, profile, offset=0.0):
    """Three chains a spread below, at and above each position's value, so each position's sigma is
    the spread."""
    return [[offset + value + shift * spread for value in profile] for shift in (-1, 0, 1)]


PROFILE = [8.1, 8.2, 8.15, 8.3, 8.0, 8.25, 8.2, 8.1]
TAPS = [12.4, 12.6, 12.9, 12.7, 12.5, 12.2, 12.0, 11.8]


def test_chain_terms_give_back_pairs_and_taps():
    pairs, taps = spread_rows(0.7, PROFILE), spread_rows(1.1, TAPS)
    found_pairs, found_taps = chain_terms(chain_values(pairs, taps), 3)
    for found, wanted in ((found_pairs, pairs), (found_taps, taps)):
        assert [[round(x, 6) for x in row] for row in found] == [[round(x, 6) for x in row] for row in wanted]


def test_pooled_sigma_of_known_spreads():
    pairs, taps = chain_terms(chain_values(spread_rows(0.7, PROFILE), spread_rows(1.1, TAPS)), 3)
    assert pooled_sigma(pairs) == pytest.approx(0.7, rel=1e-6)
    assert pooled_sigma(taps) == pytest.approx(1.1, rel=1e-6)
    doubled = chain_terms(chain_values(spread_rows(1.4, PROFILE), spread_rows(2.2, TAPS)), 3)
    assert pooled_sigma(doubled[0]) == pytest.approx(1.4, rel=1e-6)
    assert pooled_sigma(doubled[1]) == pytest.approx(2.2, rel=1e-6)


def test_swapped_edges_turn_the_terms_over():
    values = chain_values(spread_rows(0.7, PROFILE), spread_rows(1.1, TAPS, offset=0.5))
    swapped = dict(values)
    for c in range(1, 4):
        for k in range(1, POSITIONS + 1):
            swapped[f"stop{c}_{k}"], swapped[f"start{c}_{k}"] = values[f"start{c}_{k}"], values[f"stop{c}_{k}"]
        for k in range(POSITIONS + 1):
            swapped[f"fast{c}_{k}"], swapped[f"slow{c}_{k}"] = values[f"slow{c}_{k}"], values[f"fast{c}_{k}"]
    pairs, taps = chain_terms(values, 3)
    turned_pairs, turned_taps = chain_terms(swapped, 3)
    assert turned_pairs[0][0] == pytest.approx(-pairs[0][0])
    assert turned_taps[2][3] == pytest.approx(-taps[2][3])


def test_pooled_sigma_drops_only_what_all_chains_share():
    rows = spread_rows(0.5, PROFILE)
    flat = spread_rows(0.5, [8.0] * POSITIONS)
    assert pooled_sigma(rows) == pytest.approx(pooled_sigma(flat))
    assert pooled_sigma(rows[::-1]) == pytest.approx(pooled_sigma(rows))
    for chain in (0, 2):
        moved = [list(row) for row in rows]
        moved[chain][4] += 3.0
        assert pooled_sigma(moved) > 1.2 * pooled_sigma(rows)


def test_pooled_sigma_refuses_bad_chains():
    with pytest.raises(SimulationError):
        pooled_sigma([PROFILE])
    with pytest.raises(SimulationError):
        pooled_sigma([PROFILE, PROFILE[:-1]])
    with pytest.raises(SimulationError):
        pooled_sigma([PROFILE, PROFILE[:-1] + [math.nan]])


def test_chain_terms_refuse_missing_or_garbled_arrivals():
    values = chain_values(spread_rows(0.7, PROFILE), spread_rows(1.1, TAPS))
    for name in ("start3_8", "fast2_0"):
        missing = dict(values)
        del missing[name]
        with pytest.raises(SimulationError):
            chain_terms(missing, 3)
        garbled = dict(values, **{name: math.nan})
        with pytest.raises(SimulationError):
            chain_terms(garbled, 3)
    with pytest.raises(SimulationError):
        chain_terms(values, 4)


def test_chain_count_gives_the_degrees_of_freedom():
    assert chain_count(64) == 9
    assert (chain_count(64) - 1) * POSITIONS >= 64
    assert (chain_count(65) - 1) * POSITIONS >= 65


# ARBITERS
def bracket(lower_ps, higher_ps, lower_split, higher_split):
    return {"lower1": lower_ps * 1e-12, "higher1": higher_ps * 1e-12,
            "lower_split1": lower_split, "higher_split1": higher_split}


def test_balance_is_interpolated_in_the_last_interval():
    assert resolution(6.0, 3) == 1.5
    assert balances(bracket(0.0, 1.5, 0.03, -0.06), 1, 0.0, 6.0, 3) == [pytest.approx(0.5)]
    assert balances(bracket(0.0, 1.5, 0.06, -0.03), 1, 0.0, 6.0, 3) == [pytest.approx(1.0)]
    assert balances(bracket(-16.3, -14.8, 0.05, -0.05), 1, -14.8, 6.0, 3) == [pytest.approx(-15.55)]


def test_balance_at_either_window_edge_fails():
    for interval in ((-6.0, -4.5), (4.5, 6.0)):
        with pytest.raises(SimulationError, match="edge"):
            balances(bracket(*interval, 0.05, -0.05), 1, 0.0, 6.0, 3)
    assert balances(bracket(-4.5, -3.0, 0.05, -0.05), 1, 0.0, 6.0, 3) == [pytest.approx(-3.75)]
    assert balances(bracket(3.0, 4.5, 0.05, -0.05), 1, 0.0, 6.0, 3) == [pytest.approx(3.75)]


def test_balance_refuses_garbled_intervals():
    for values in (bracket(0.0, 1.5, -0.03, 0.06), bracket(0.0, 1.5, 0.0, -0.06), bracket(0.0, 3.0, 0.03, -0.06),
                   bracket(0.0, 1.5, math.nan, -0.06)):
        with pytest.raises(SimulationError):
            balances(values, 1, 0.0, 6.0, 3)
    values = bracket(0.0, 1.5, 0.03, -0.06)
    del values["higher_split1"]
    with pytest.raises(SimulationError):
        balances(values, 1, 0.0, 6.0, 3)
    with pytest.raises(SimulationError):
        balances(bracket(0.0, 1.5, 0.03, -0.06), 2, 0.0, 6.0, 3)


# INPUT PATHS
def test_offsets_are_start_less_stop():
    values = {"start_line1": 700.0e-12, "stop_line1": 710.0e-12, "start_line2": 712.5e-12, "stop_line2": 709.0e-12}
    assert offsets(values, 2) == [pytest.approx(-10.0), pytest.approx(3.5)]
    swapped = {"start_line1": 710.0e-12, "stop_line1": 700.0e-12}
    assert offsets(swapped, 1) == [pytest.approx(10.0)]
    with pytest.raises(SimulationError):
        offsets(values, 3)
    with pytest.raises(SimulationError):
        offsets(dict(values, stop_line2=math.inf), 2)


def test_pins_swing_to_the_header_vdd():
    assert pin_volts(HEADER) == 1.2
    for header in (HEADER.replace(".param vdd=1.2\n", ""), HEADER.replace("1.2", "one"),
                   HEADER + ".param vdd=1.1\n"):
        with pytest.raises(SimulationError):
            pin_volts(header)


def test_centring_load_moves_onto_the_pair_node():
    assert centring_load(ARRAY, "f0_7") == "xskew 0 f0_7 0 0 sg13_lv_nmos w=1.5u l=0.25u ng=1 m=1"
    with pytest.raises(SimulationError):
        centring_load(ARRAY.replace("xskew", "xother"), "f0_7")
    with pytest.raises(SimulationError):
        centring_load(ARRAY + ARRAY, "f0_7")


# DECKS
def test_input_path_wiring_follows_the_array():
    deck = offset_deck(HEADER, cell_netlist(), 1.2, 1.0, 0.8, 2, ARRAY)
    assert "xstart2 start2 clear sin2 vddl2 0 edge_capture" in deck
    assert "xstop2 stop2 clear fin2 vddl2 0 edge_capture" in deck
    assert "xlead1_2 sin2 start_lead2 fin2 stop_lead2 " in deck
    assert "xlead2_2 stop_lead2 f0_2 start_lead2 s0_2 " in deck
    assert "xcell2 f0_2 f1_2 s0_2 s1_2 " in deck
    assert "meas tran start_line2 when v(s0_2)=0.5000 rise=1" in deck
    assert "pwl(0 0 0.6000n 0 0.7000n 1.2000)" in deck
    guesses = " ".join(line for line in deck.splitlines() if line.startswith(".nodeset"))
    for instance in ("xlead1_2", "xlead2_1", "xcell2"):
        assert f"v({instance}.na)=1.0000" in guesses and f"v({instance}.nb)=1.0000" in guesses
    assert "xstart" not in guesses


def test_chain_and_arbiter_decks_hold_every_instance():
    deck = chain_deck(HEADER, cell_netlist(), 1.0, 0.8, 3)
    assert sum(line.startswith("x") for line in deck.splitlines()) == 3 * (POSITIONS + 3)
    assert "xcell3_1 f3_0 f3_1 s3_0 s3_1 " in deck
    deck = arbiter_deck(HEADER, cell_netlist(), cell_netlist(), 1.0, 0.8, -15.0, 6.0, 3, 5)
    assert deck.count("alter @vslow") == 5 and "repeat 3" in deck
    assert "set low5 = -2.100000e-11" in deck and "set high5 = -9.000000e-12" in deck


# ONE SAMPLE WITHOUT A SIMULATOR
NOMINAL_CENTRE_PS = -15.625


def fake_runs(decks, pair_spread, tap_spread, arbiter_spread, offset_spread):
    """Values each deck would give for known spreads; the decks are kept for inspection."""
    def run(deck, workdir, name, expected):
        decks[name] = deck
        if name == "chains":
            assert len(expected) == 3 * (4 * POSITIONS + 2)
            return chain_values(spread_rows(pair_spread, PROFILE), spread_rows(tap_spread, TAPS))
        if name == "arbiter_nominal":
            return bracket(-16.25, -15.0, 0.05, -0.05)
        values = {}
        if name == "arbiters":
            for k in range(1, len(expected) // 4 + 1):
                sign = (-1) ** k
                balance = NOMINAL_CENTRE_PS + sign * arbiter_spread
                lower = NOMINAL_CENTRE_PS if sign > 0 else NOMINAL_CENTRE_PS - 1.5
                values.update({f"lower{k}": lower * 1e-12, f"higher{k}": (lower + 1.5) * 1e-12,
                               f"lower_split{k}": 0.06 * (balance - lower),
                               f"higher_split{k}": 0.06 * (balance - lower - 1.5)})
            return values
        for k in range(1, len(expected) // 2 + 1):
            values[f"start_line{k}"] = (700.0 + (-1) ** k * offset_spread) * 1e-12
            values[f"stop_line{k}"] = 710.0e-12
        return values
    return run


def test_block_sigmas_of_known_spreads(monkeypatch, tmp_path):
    decks = {}
    monkeypatch.setattr(sigmas.ngspice, "run", fake_runs(decks, 0.7, 1.1, 0.3, 1.5))
    found = block_sigmas(HEADER, cell_netlist(), 1.0, 0.8, 5, tmp_path, instances=16)
    assert found.pair_ps == pytest.approx(0.7, rel=1e-6)
    assert found.tap_ps == pytest.approx(1.1, rel=1e-6)
    assert found.arbiter_ps == pytest.approx(0.3 * math.sqrt(16 / 15), rel=1e-6)
    assert found.offset_ps == pytest.approx(1.5 * math.sqrt(16 / 15), rel=1e-6)
    assert (found.pair_count, found.tap_count, found.arbiter_count, found.offset_count) == (24, 24, 16, 16)
    assert "seed=5" in decks["chains"] and "mos_tt_mismatch" in decks["offsets"]


def test_block_sigmas_draws_each_block_alone(monkeypatch, tmp_path):
    decks = {}
    monkeypatch.setattr(sigmas.ngspice, "run", fake_runs(decks, 0.7, 1.1, 0.3, 1.5))
    block_sigmas(HEADER, cell_netlist(), 1.0, 0.8, 5, tmp_path, instances=16)
    cell = decks["arbiters"].split(".subckt vernier_cell ")[1].split(".ends")[0]
    quiet = [line.split()[0] for line in cell.splitlines() if line.endswith("mm_ok=0")]
    assert set(quiet) == {f"XM{n}" for n in range(1, 31)} - set(ARBITER)
    nominal = decks["arbiter_nominal"].split(".subckt vernier_cell ")[1].split(".ends")[0]
    assert nominal.count("mm_ok=0") == 30
    assert "mm_ok=0" not in decks["chains"] and "mm_ok=0" not in decks["offsets"]


def test_block_sigmas_refuses_too_few_instances(tmp_path):
    with pytest.raises(SimulationError):
        block_sigmas(HEADER, cell_netlist(), 1.0, 0.8, 1, tmp_path, instances=4)


def test_block_sigmas_refuses_a_cell_without_its_arbiter(monkeypatch, tmp_path):
    monkeypatch.setattr(sigmas.ngspice, "run", fake_runs({}, 0.7, 1.1, 0.3, 1.5))
    with pytest.raises(SimulationError):
        block_sigmas(HEADER, cell_netlist().replace("XM17 ", "XM99 "), 1.0, 0.8, 1, tmp_path, instances=16)
