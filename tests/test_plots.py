import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

KNOWN_THRESHOLDS = [8.0, 16.0, 24.0, 32.0, 44.0] + [8.0 * k for k in range(6, 17)]


def sweep_run(folder, log):
    for corner in plots.SWEEP_CORNERS:
        target = folder / "spec/sweep" / corner / "command.log"
        target.parent.mkdir(parents=True)
        shutil.copy(log, target)
    return folder


def ldo_run(folder, table=CASES / "plots_loop_gain.txt", log=CASES / "plots_loop_gain.log"):
    folder.mkdir(parents=True)
    shutil.copy(table, folder / "loop_gain.txt")
    shutil.copy(log, folder / "run.log")
    return folder


# SWEEP

def test_sweep_thresholds_and_lsb_are_read_in_order():
    upper, lsb = plots.read_sweep(CASES / "plots_sweep.log")
    assert upper == pytest.approx(KNOWN_THRESHOLDS)
    assert lsb == pytest.approx(8.0)
    errors = plots.dnl(upper)
    assert errors[4] == pytest.approx(0.5)
    assert errors[5] == pytest.approx(-0.5)
    assert np.allclose(np.delete(errors, [4, 5]), 0.0)


@pytest.mark.parametrize("case", ["plots_missing.log", "plots_sweep_garbled.log"])
def test_missing_or_garbled_sweep_log_fails(case):
    with pytest.raises(plots.PlotInputError):
        plots.read_sweep(CASES / case)


@pytest.mark.parametrize("old, new", [("lsb_ps = 8.0000", "lsb_ps = 4.0000"),
                                      ("dnl_lsb = 0.5000", "dnl_lsb = 0.2500"),
                                      ("t16_ps = 128.000", ""),
                                      ("t5_ps = 44.000", "t5_ps = 50.000"),
                                      ("t16_ps = 128.000", "t16_ps = 128.000\nt16_ps = 64.000")])
def test_sweep_log_that_disagrees_with_itself_fails(tmp_path, old, new):
    log = tmp_path / "command.log"
    log.write_text((CASES / "plots_sweep.log").read_text().replace(old, new))
    with pytest.raises(plots.PlotInputError):
        plots.read_sweep(log)


def test_transfer_plot_fails_with_a_message_on_a_missing_corner(tmp_path, capsys):
    run = sweep_run(tmp_path / "run", CASES / "plots_sweep.log")
    shutil.rmtree(run / "spec/sweep/slow")
    assert plots.main(["transfer", str(run), "--out", str(tmp_path / "out.png")]) == 1
    assert "slow/command.log" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_plot_fails_without_a_run_folder(tmp_path, capsys):
    assert plots.main(["transfer", str(tmp_path / "none"), "--out", str(tmp_path / "out.png")]) == 1
    assert "no run folder" in capsys.readouterr().err


# CELL CHAIN

def test_chain_steps_are_read_at_each_code():
    assert plots.read_chain(CASES / "plots_cell_chain.log") == {0: 12.0, 7: 8.5, 15: 4.5}


@pytest.mark.parametrize("old, new", [("gain_ps_per_code = 0.5", "gain_ps_per_code = 1.0"),
                                      ("step_c7_ps = 8.5", "step_c7_ps = nan"),
                                      ("step_c15_ps = 4.5", "")])
def test_garbled_chain_log_fails(tmp_path, old, new):
    log = tmp_path / "run.log"
    log.write_text((CASES / "plots_cell_chain.log").read_text().replace(old, new))
    with pytest.raises(plots.PlotInputError):
        plots.read_chain(log)


def test_chain_point_needs_exactly_one_run(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt_temp_85.0").mkdir()
    with pytest.raises(plots.PlotInputError):
        plots.only_folder(tmp_path)


# LOOP GAIN

def test_crossover_and_margin_between_points():
    frequency, gain_db, phase_deg = plots.read_loop_gain(CASES / "plots_loop_gain.txt")
    ugf, margin = plots.crossover(frequency, gain_db, phase_deg)
    assert ugf == pytest.approx(10 ** 6.25, rel=1e-6)
    assert margin == pytest.approx(67.5, abs=1e-6)


def test_ldo_run_agrees_with_its_log(tmp_path):
    *_, ugf_mhz, margin = plots.read_ldo_run(ldo_run(tmp_path / "tt_iload_5e-05"))
    assert (ugf_mhz, margin) == (pytest.approx(1.77828), pytest.approx(67.5))


def test_ldo_run_whose_log_disagrees_with_the_curve_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "plots_loop_gain.log").read_text().replace("pm_deg = 67.5", "pm_deg = 85"))
    with pytest.raises(plots.PlotInputError):
        plots.read_ldo_run(ldo_run(tmp_path / "tt", log=log))


@pytest.mark.parametrize("old, new", [(" frequency ", " freq "), ("-1.1500000000e+02", "-1.15e+02 7"),
                                      ("1.0000000000e+05", "1.0000000000e+09")])
def test_garbled_loop_gain_table_fails(tmp_path, old, new):
    table = tmp_path / "loop_gain.txt"
    text = (CASES / "plots_loop_gain.txt").read_text()
    assert old in text
    table.write_text(text.replace(old, new, 1))
    with pytest.raises(plots.PlotInputError):
        plots.read_loop_gain(table)


def test_missing_loop_gain_table_fails(tmp_path):
    with pytest.raises(plots.PlotInputError):
        plots.read_loop_gain(tmp_path / "loop_gain.txt")


def test_load_is_read_from_a_tt_folder_only():
    assert plots.tt_load("tt_iload_5e-05") == pytest.approx(5e-5)
    assert plots.tt_load("tt") == 0.0
    with pytest.raises(plots.PlotInputError):
        plots.tt_load("slow_iload_0")
