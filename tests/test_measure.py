import numpy as np
import pytest

from agrvernier.measure import (MeasurementError, binary_code, code_centres, dnl, inl,
                                step_from_arrivals, thermometer_code, worst)


def test_step_is_the_slope_of_arrival_differences():
    stages = np.arange(1, 17)
    fast = 40.0 * stages + 3.0
    slow = 48.0 * stages + 11.0
    assert step_from_arrivals(slow, fast) == pytest.approx(8.0, abs=1e-9)


def test_swapped_lines_give_a_negative_step():
    stages = np.arange(1, 17)
    assert step_from_arrivals(40.0 * stages, 48.0 * stages) == pytest.approx(-8.0)


@pytest.mark.parametrize("slow, fast", [([], []), ([1.0, np.nan], [0.0, 1.0]), ([1.0, 2.0], [1.0])])
def test_step_refuses_missing_arrivals(slow, fast):
    with pytest.raises(MeasurementError):
        step_from_arrivals(slow, fast)


def test_thermometer_code_counts_ones_and_flags_bubbles():
    clean = [1.2] * 5 + [0.0] * 11
    assert thermometer_code(clean, 0.6) == (5, False)
    bubbled = [1.2] * 3 + [0.0] + [1.2] + [0.0] * 11
    assert thermometer_code(bubbled, 0.6) == (4, True)


def test_binary_code_weights_bits_by_position():
    assert binary_code([1, 0, 0, 0, 1], 0.5) == 17
    assert binary_code([0, 0, 0, 0, 1], 0.5) != binary_code([1, 0, 0, 0, 0], 0.5)


def test_dnl_of_an_ideal_and_a_distorted_transfer():
    ideal = 8.0 * np.arange(1, 17)
    assert np.allclose(dnl(ideal), 0.0)
    distorted = ideal.copy()
    distorted[3:] += 4.0          # code 3 wide by half an LSB, and full scale moves with it
    lsb = distorted[-1] / 16
    result = dnl(distorted)
    assert result[3] == pytest.approx(12.0 / lsb - 1.0)
    assert result[0] == pytest.approx(8.0 / lsb - 1.0)


@pytest.mark.parametrize("bad", [8.0 * np.arange(1, 16), 8.0 * np.arange(16, 0, -1), [np.nan] * 16])
def test_dnl_refuses_bad_thresholds(bad):
    with pytest.raises(MeasurementError):
        dnl(bad)


def test_inl_of_an_ideal_and_a_bowed_transfer():
    ideal = 8.0 * np.arange(1, 17)
    assert np.allclose(inl(ideal), 0.0)
    bowed = ideal + 4.0 * np.sin(np.pi * np.arange(1, 17) / 16)   # half an LSB at code 8, ends fixed
    result = inl(bowed)
    assert result[7] == pytest.approx(0.5)
    assert result[-1] == pytest.approx(0.0)
    assert np.argmax(np.abs(result)) == 7


def test_inl_takes_its_lsb_from_full_scale():
    # T1 a whole LSB late and full scale with it: the LSB is 8.5 ps, so T1 sits 0.88 LSB high
    late = 8.0 * np.arange(1, 17)
    late[:] += 8.0
    result = inl(late)
    assert result[0] == pytest.approx(16.0 / 8.5 - 1.0)
    assert result[-1] == pytest.approx(0.0)


@pytest.mark.parametrize("bad", [8.0 * np.arange(1, 16), 8.0 * np.arange(16, 0, -1), [np.nan] * 16, [], None])
def test_inl_refuses_bad_thresholds(bad):
    with pytest.raises((MeasurementError, TypeError)):
        inl(bad)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert worst([0.1, -0.4]) == pytest.approx(0.4)
    assert worst([-0.4, 0.1]) == pytest.approx(0.4)
    assert worst([0.4, -0.1]) == pytest.approx(0.4)


def test_code_centres():
    assert code_centres(128.0)[0] == pytest.approx(4.0)
    assert code_centres(128.0)[15] == pytest.approx(124.0)
    with pytest.raises(MeasurementError):
        code_centres(0.0)
