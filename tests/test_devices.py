from pathlib import Path

import pytest

from agrvernier.devices import DeviceError, devices, main, report, size

CASES = Path(__file__).parent / "cases"
SCHEMATIC = [str(CASES / "devices_top.spice"), "--include", str(CASES / "devices_cell.spice"), "--cell", "chain"]


def check(extracted):
    return main(SCHEMATIC + [str(CASES / extracted)])


@pytest.mark.parametrize("text", ["2.4e-06", "2.4u", "2.4", "2400n"])
def test_sizes_in_any_unit_are_metres(text):
    assert size(text, "test") == pytest.approx(2.4e-6)


def test_schematic_flattens_through_two_levels():
    found = devices(CASES / "devices_top.spice", [CASES / "devices_cell.spice"], "chain")
    assert len(found) == 15
    assert sum(item.ng == 2 for item in found) == 2
    assert "xstage2.x1.xm3" in {item.name for item in found}
    assert all(item.model != "cparasitic" for item in found)


def test_flat_extraction_with_unit_variants_passes(capsys):
    assert check("devices_extracted.spice") == 0
    assert capsys.readouterr().out.splitlines()[-1] == "PASS"


@pytest.mark.parametrize("extracted, only", [
    ("devices_merged.spice", "x11 sg13_lv_pmos w=1.2u"),
    ("devices_fingers.spice", "xstage2.xm4 sg13_lv_nmos w=2u l=0.25u ng=2"),
    ("devices_narrow.spice", "x1 sg13_lv_nmos w=1.2u"),
])
def test_a_different_drawing_fails(extracted, only, capsys):
    assert check(extracted) == 1
    assert only in capsys.readouterr().out


def test_fingers_and_separate_devices_differ_both_ways():
    fingers = devices(CASES / "devices_extracted.spice", cell="chain")
    separate = devices(CASES / "devices_fingers.spice", cell="chain")
    assert not report(separate, fingers)[1]
    assert not report(fingers, separate)[1]


@pytest.mark.parametrize("arguments", [
    SCHEMATIC + [str(CASES / "devices_missing.spice")],
    SCHEMATIC + [str(CASES / "devices_garbled.spice")],
    [str(CASES / "devices_top.spice"), str(CASES / "devices_extracted.spice")],
])
def test_a_check_that_cannot_run_fails(arguments, capsys):
    assert main(arguments) == 1
    assert capsys.readouterr().out.startswith("FAIL")


def test_unreadable_lines_are_refused(tmp_path):
    netlist = tmp_path / "bad.spice"
    for line in ["XM1 d g s sg13_lv_nmos w=1u l=0.13u", "XM1 d g s b sg13_lv_nmos w=1u", "XM1 d g s b sg13_lv_nmos w=one l=1u",
                 "XM1 d g s b sg13_lv_nmos w=1u l=0.13u m=0.5", "V1 a 0 1.2"]:
        netlist.write_text(line + "\n")
        with pytest.raises(DeviceError):
            devices(netlist)
