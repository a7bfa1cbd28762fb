# ----------------------------------------------------------------------------
# test_vco.py: tuning, overlap and stress measurements
# ----------------------------------------------------------------------------
import numpy
import pytest

from lanepll import sim, vco


def sine(frequency, cycles=40, points=50, amplitude=0.5, phase=0.3):
    time = numpy.arange(cycles * points) / (points * frequency)
    return time, amplitude * numpy.sin(2 * numpy.pi * frequency * time + phase)


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [3.9e9, 4.0e9, 4.1e9])
def test_frequency_of_known_sine(frequency):
    time, signal = sine(frequency)
    assert vco.frequency(time, signal) == pytest.approx(frequency, rel=1e-5)


def test_frequency_same_for_inverted_signal():
    time, signal = sine(4.0e9)
    assert vco.frequency(time, -signal) == pytest.approx(4.0e9, rel=1e-5)


def test_frequency_half_rate_is_not_taken_for_full_rate():
    time, signal = sine(2.0e9, cycles=20)
    assert vco.frequency(time, signal) == pytest.approx(2.0e9, rel=1e-5)


def test_no_oscillation_raises():
    time, signal = sine(4.0e9, amplitude=0.05)
    with pytest.raises(sim.SimError):
        vco.frequency(time, signal)


def test_too_few_crossings_raise():
    time, signal = sine(4.0e9, cycles=5)
    with pytest.raises(sim.SimError):
        vco.frequency(time, signal)


# ----------------------------------------------------------------------------
# Band overlap
# ----------------------------------------------------------------------------
def test_overlap_known_answer():
    low, high = [3.0, 3.5, 4.0], [4.0, 4.5, 5.0]
    assert vco.overlap(low, high) == pytest.approx(50.0)


def test_overlap_takes_narrower_band_in_both_orders():
    low, high = [1.0, 1.8], [2.0, 2.4]
    assert vco.overlap(low, high) == pytest.approx(100 * 0.2 / 0.6)
    assert vco.overlap(low[::-1], high[::-1]) == pytest.approx(100 * 0.2 / 0.6)


def test_overlap_picks_worst_pair():
    low, high = [3.0, 3.4, 3.95], [4.0, 4.4, 4.95]
    assert vco.overlap(low, high) == pytest.approx(45.0)


def test_gap_gives_negative_overlap():
    assert vco.overlap([1.0, 2.5], [2.0, 3.5]) == pytest.approx(-50.0)


def test_band_that_does_not_tune_raises():
    with pytest.raises(sim.SimError):
        vco.overlap([1.0, 2.0], [2.0, 2.0])


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------
def test_stress_margin_and_device():
    probes = ["a", "b"]
    values = numpy.array([[0.0, 0.0], [2.0, 0.5], [1.0, 0.2]])
    devices = [("x1", "sg13_lv_nmos", ("a", "b", "0", "0"))]
    margin, name, pair, peak = vco.stress(devices, probes, values)
    assert (name, peak) == ("x1", pytest.approx(2.0))
    assert margin == pytest.approx(1.6 - 2.0)
    assert pair in ("ds", "db")


@pytest.mark.parametrize("order", [1, -1])
def test_stress_picks_worst_device_in_both_orders(order):
    probes = ["a", "b"]
    values = numpy.array([[1.2, 0.3], [1.5, 0.1]])
    devices = [("low", "sg13_lv_nmos", ("b", "b", "0", "0")), ("high", "sg13_lv_nmos", ("a", "0", "0", "0"))][::order]
    margin, name, _, _ = vco.stress(devices, probes, values)
    assert name == "high"
    assert margin == pytest.approx(0.1)


def test_hv_gate_rating_is_higher():
    probes = ["g"]
    values = numpy.array([[2.5]])
    lv = vco.stress([("m", "sg13_lv_nmos", ("0", "g", "0", "0"))], probes, values)
    hv = vco.stress([("m", "sg13_hv_nmos", ("0", "g", "0", "0"))], probes, values)
    assert lv[0] == pytest.approx(-0.9)
    assert hv[0] == pytest.approx(0.5)
