# ----------------------------------------------------------------------------
# test_startup.py: the start-up bench's phase order and swing measurements
# ----------------------------------------------------------------------------
import numpy
import pytest

from lanepll import sim, startup

FREQ = 4.0e9
STEP = 2e-12


def tanks(lag_deg, amplitude=lambda t: 0.8 + 0 * t, freq=FREQ):
    """Four single-ended tank nodes around vdd with Q lagging I by lag_deg."""
    time = numpy.arange(0, startup.STOP, STEP)
    a = amplitude(time)
    phase_i = 2 * numpy.pi * freq * time + 0.4
    phase_q = phase_i - numpy.radians(lag_deg)
    i, q = a * numpy.sin(phase_i) / 2, a * numpy.sin(phase_q) / 2
    return time, numpy.column_stack([1.2 + i, 1.2 - i, 1.2 + q, 1.2 - q])


@pytest.mark.parametrize("lag", [90.0, 60.0, 120.0, -90.0, -45.0])
def test_lag_of_known_quadrature(lag):
    time, nodes = tanks(lag)
    found, spread, freq = startup.q_lag(time, nodes)
    assert found == pytest.approx(lag, abs=0.5)
    assert spread < 0.5
    assert freq == pytest.approx(FREQ, rel=1e-4)


def test_swapped_i_and_q_change_the_sign():
    time, nodes = tanks(90.0)
    swapped = nodes[:, [2, 3, 0, 1]]
    found, _, _ = startup.q_lag(time, swapped)
    assert found == pytest.approx(-90.0, abs=0.5)


def test_inverted_q_is_read_as_q_ahead():
    time, nodes = tanks(90.0)
    inverted = nodes[:, [0, 1, 3, 2]]
    found, _, _ = startup.q_lag(time, inverted)
    assert found == pytest.approx(-90.0, abs=0.5)


def test_dying_oscillation_fails():
    decay = lambda t: 0.8 * numpy.exp(-t / 5e-9)
    time, nodes = tanks(90.0, decay)
    with pytest.raises(sim.SimError):
        startup.q_lag(time, nodes)


def test_shrinking_oscillation_fails_even_with_swing_left():
    shrink = lambda t: 30.0 * numpy.exp(-t / 20e-9)
    time, nodes = tanks(90.0, shrink)
    with pytest.raises(sim.SimError, match="falling"):
        startup.q_lag(time, nodes)


def test_growing_oscillation_is_accepted():
    grow = lambda t: 1.5 * (1 - numpy.exp(-t / 10e-9))
    time, nodes = tanks(90.0, grow)
    found, _, _ = startup.q_lag(time, nodes)
    assert found == pytest.approx(90.0, abs=0.5)


def test_start_time_of_delayed_start():
    start = lambda t: 0.8 / (1 + numpy.exp(-(t - 30e-9) / 1e-9))
    time, nodes = tanks(90.0, start)
    assert 28e-9 <= startup.start_time(time, nodes) <= 32e-9


def test_mismatch_header_switches_every_section_and_sets_the_seed(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text("* tt\n"
                      ".lib /k/cornerMOSlv.lib mos_tt\n"
                      ".lib /k/cornerMOShv.lib mos_tt\n"
                      ".lib /k/cornerRES.lib res_typ\n"
                      ".lib /k/cornerCAP.lib cap_typ\n"
                      ".lib /k/cornerHBT.lib hbt_typ\n"
                      ".option seed=1 \n")
    text = startup.mismatch_header(header, 7, tmp_path).read_text()
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert text.count("_mismatch") == 4
    assert ".option seed=7" in text and "seed=1" not in text


def test_mismatch_header_without_model_sections_fails(tmp_path):
    header = tmp_path / "nokit.spice"
    header.write_text("* nokit\n.lib /k/nokit.lib typical\n")
    with pytest.raises(sim.SimError):
        startup.mismatch_header(header, 3, tmp_path)
