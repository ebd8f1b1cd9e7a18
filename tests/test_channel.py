import pytest

from agrvernier.channel import CELLS, STRING, string_nodes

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
