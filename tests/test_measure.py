import numpy as np
import pytest

from arnstage import measure

from conftest import pulse


# SETTLING
def exponential(step, tau, start=30e-9, stop=200e-9):
    time = np.arange(0.0, stop, 10e-12)
    vout = np.where(time > start, step * (1.0 - np.exp(-(time - start) / tau)), 0.0)
    return time, vout, start


def test_known_exponential():
    time, vout, start = exponential(0.8, 5e-9)
    expected = 0.8 * (np.exp(-4.0) - np.exp(-170e-9 / 5e-9))
    assert measure.settling_error(time, vout, start, 20e-9) == pytest.approx(expected, rel=1e-3)
    assert 1e3 * measure.settling_error(time, vout, start, 10e-9) == pytest.approx(108.27, rel=1e-3)


def test_negative_step_gives_positive_error():
    time, vout, start = exponential(-0.8, 5e-9)
    assert measure.settling_error(time, vout, start, 20e-9) == pytest.approx(0.8 * np.exp(-4.0), rel=1e-3)


def test_settling_instant_beyond_record():
    time, vout, start = exponential(0.8, 5e-9, stop=40e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_error(time, vout, start, 20e-9)


# GAIN
@pytest.mark.parametrize("slope, expected", [(3.992, 0.2), (4.008, 0.2), (4.0, 0.0), (2.0, 50.0)])
def test_gain_error_is_a_magnitude(slope, expected):
    vin = np.array([0.02, 0.05, 0.08])
    assert measure.gain_error_pct(vin, slope * vin + 0.003) == pytest.approx(expected, abs=1e-9)


def test_gain_needs_two_inputs():
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct([0.05, 0.05], [0.2, 0.2])


# RESIDUE
def test_redundant_code_is_no_error():
    vin = np.array([0.12, 0.12, -0.35])
    code = np.array([3, 4, 1])
    vout = 4.0 * vin - (code - 3) * 0.8
    assert measure.residue_errors(vin, code, vout) == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)
    assert list(measure.ideal_code(vin)) == [4, 4, 1]


def test_residue_error_sign_and_size():
    vin, code = np.array([0.2, -0.2]), np.array([4, 2])
    vout = 4.0 * vin - (code - 3) * 0.8 + np.array([-0.002, 0.001])
    assert measure.residue_errors(vin, code, vout) == pytest.approx([0.002, 0.001])


def test_worst_agrees_in_both_orders():
    values = np.array([0.4e-3, -2.5e-3, 1.0e-3])
    assert measure.worst(values) == measure.worst(values[::-1]) == pytest.approx(2.5e-3)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# COMPARATOR
@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_threshold_keeps_the_sign_of_the_offset(offset):
    vin = np.arange(0.40, 0.60, 0.0005)
    decisions = vin > 0.5 + offset
    assert measure.threshold(vin, decisions) - 0.5 == pytest.approx(offset, abs=0.0003)


def test_threshold_in_either_sweep_direction():
    vin = np.arange(0.40, 0.60, 0.0005)
    decisions = vin > 0.523
    assert measure.threshold(vin, decisions) == pytest.approx(measure.threshold(vin[::-1], decisions[::-1]))


def test_threshold_needs_both_decisions():
    vin = np.arange(0.40, 0.60, 0.0005)
    with pytest.raises(measure.MeasureError):
        measure.threshold(vin, vin > 1.0)


# EDGES
def test_cycles_pair_each_sample_with_its_hold():
    time = np.arange(0.0, 150e-9, 10e-12)
    pairs = measure.cycles(time, pulse(time, 0.0, 22e-9, 50e-9), pulse(time, 25.5e-9, 45.5e-9, 50e-9))
    assert pairs[:, 0] == pytest.approx([22e-9, 72e-9, 122e-9], abs=2e-12)
    assert pairs[:, 1] == pytest.approx([45.5e-9, 95.5e-9, 145.5e-9], abs=2e-12)


def test_a_clock_that_never_switches_fails():
    time = np.arange(0.0, 10e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, np.zeros_like(time))
