# ----------------------------------------------------------------------------
# test_startup.py: the start-up bench's phase order and swing measurements
# ----------------------------------------------------------------------------
import numpy
import pytest

from lanepll import sim, startup

FREQ = 4.0e9
STEP = 2e-12
STOP = 60e-9


def tanks(lag_deg, amplitude=lambda t: 0.8 + 0 * t, freq=FREQ):
    """Four single-ended tank nodes around vdd with Q lagging I by lag_deg."""
    time = numpy.arange(0, STOP, STEP)
    a = amplitude(time)
    phase_i = 2 * numpy.pi * freq * time + 0.4
    phase_q = phase_i - numpy.radians(lag_deg)
    i, q = a * numpy.sin(phase_i) / 2, a * numpy.sin(phase_q) / 2
    return time, numpy.column_stack([1.2 + i, 1.2 - i, 1.2 + q, 1.2 - q])


@pytest.mark.parametrize("lag", [90.0, 60.0, 120.0, -90.0, -45.0])
def test_lag_of_known_quadrature(lag):
    time, nodes = tanks(lag)
    found, spread, freq = startup.q_lag(time, nodes, STOP)
    assert found == pytest.approx(lag, abs=0.5)
    assert spread < 0.5
    assert freq == pytest.approx(FREQ, rel=1e-4)


def test_swapped_i_and_q_change_the_sign():
    time, nodes = tanks(90.0)
    swapped = nodes[:, [2, 3, 0, 1]]
    found, _, _ = startup.q_lag(time, swapped, STOP)
    assert found == pytest.approx(-90.0, abs=0.5)


def test_inverted_q_is_read_as_q_ahead():
    time, nodes = tanks(90.0)
    inverted = nodes[:, [0, 1, 3, 2]]
    found, _, _ = startup.q_lag(time, inverted, STOP)
    assert found == pytest.approx(-90.0, abs=0.5)


def test_dying_oscillation_fails():
    decay = lambda t: 0.8 * numpy.exp(-t / 5e-9)
    time, nodes = tanks(90.0, decay)
    with pytest.raises(sim.SimError):
        startup.q_lag(time, nodes, STOP)


def test_shrinking_oscillation_fails_even_with_swing_left():
    shrink = lambda t: 30.0 * numpy.exp(-t / 20e-9)
    time, nodes = tanks(90.0, shrink)
    with pytest.raises(sim.SimError, match="falling"):
        startup.q_lag(time, nodes, STOP)


def test_growing_oscillation_is_accepted():
    grow = lambda t: 1.5 * (1 - numpy.exp(-t / 10e-9))
    time, nodes = tanks(90.0, grow)
    found, _, _ = startup.q_lag(time, nodes, STOP)
    assert found == pytest.approx(90.0, abs=0.5)


def test_start_time_of_delayed_start():
    start = lambda t: 0.8 / (1 + numpy.exp(-(t - 30e-9) / 1e-9))
    time, nodes = tanks(90.0, start)
    assert 28e-9 <= startup.start_time(time, nodes, STOP) <= 32e-9


def test_lag_measured_at_the_record_end():
    time, nodes = tanks(90.0)
    shorter = time <= 40e-9
    found, _, _ = startup.q_lag(time[shorter], nodes[shorter], 40e-9)
    assert found == pytest.approx(90.0, abs=0.5)


# ----------------------------------------------------------------------------
# Phase while the Q-first drive holds the tanks
# ----------------------------------------------------------------------------
def switched(before, after, release=6e-9):
    """Tanks with Q lagging I by `before` degrees until release, then by `after`."""
    time = numpy.arange(0, STOP, STEP)
    phase_i = 2 * numpy.pi * FREQ * time + 0.4
    lag = numpy.where(time < release, numpy.radians(before), numpy.radians(after))
    i, q = 0.4 * numpy.sin(phase_i), 0.4 * numpy.sin(phase_i - lag)
    return time, numpy.column_stack([1.2 + i, 1.2 - i, 1.2 + q, 1.2 - q])


def test_driven_lag_reads_q_first():
    time, nodes = switched(-90.0, 90.0)
    found, _, freq = startup.driven_lag(time, nodes, 6e-9)
    assert found == pytest.approx(-90.0, abs=0.5)
    assert freq == pytest.approx(FREQ, rel=1e-3)
    final, _, _ = startup.q_lag(time, nodes, STOP)
    assert final == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("before", [90.0, 0.0, -20.0, 170.0])
def test_start_not_q_first_before_release_fails(before):
    time, nodes = switched(before, 90.0)
    with pytest.raises(sim.SimError, match="not Q-first"):
        startup.driven_lag(time, nodes, 6e-9)


def test_driven_lag_reads_only_before_release():
    time, nodes = switched(-90.0, 90.0, release=6e-9)
    found, _, _ = startup.driven_lag(time, nodes, 6e-9)
    later, _, _ = startup.driven_lag(*switched(-90.0, 90.0, release=12e-9), 12e-9)
    assert found == pytest.approx(-90.0, abs=0.5) and later == pytest.approx(-90.0, abs=0.5)


def test_driven_lag_without_oscillation_fails():
    time, nodes = switched(-90.0, 90.0)
    quiet = nodes.copy()
    quiet[time < 6e-9] = 1.2
    with pytest.raises(sim.SimError):
        startup.driven_lag(time, quiet, 6e-9)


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

    # signoff's form, the seed beside another option
    header.write_text(header.read_text().replace(".option seed=1 \n", ".option seed=1 method=trap\n.temp 27\n"))
    text = startup.mismatch_header(header, 7, tmp_path).read_text()
    assert ".option seed=7 method=trap\n" in text and "seed=1" not in text and text.count("seed=") == 1


def test_mismatch_header_without_model_sections_fails(tmp_path):
    header = tmp_path / "nokit.spice"
    header.write_text("* nokit\n.lib /k/nokit.lib typical\n")
    with pytest.raises(sim.SimError):
        startup.mismatch_header(header, 3, tmp_path)


# ----------------------------------------------------------------------------
# Settling of the order over the end window
# ----------------------------------------------------------------------------
def test_settled_order_has_no_drift():
    time, nodes = tanks(90.0)
    assert abs(startup.drift(time, nodes, STOP)) < 0.05


def test_turning_order_drifts():
    time = numpy.arange(0, STOP, STEP)
    phase_i = 2 * numpy.pi * FREQ * time + 0.4
    lag = numpy.radians(numpy.interp(time, [0, STOP - startup.MEASURE, STOP], [60.0, 60.0, 80.0]))
    i, q = 0.4 * numpy.sin(phase_i), 0.4 * numpy.sin(phase_i - lag)
    nodes = numpy.column_stack([1.2 + i, 1.2 - i, 1.2 + q, 1.2 - q])
    assert 8.0 < startup.drift(time, nodes, STOP) < 12.0
