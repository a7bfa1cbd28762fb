# ----------------------------------------------------------------------------
# test_qfirst.py: Q lag of kicked Q-first starts and broken records
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy
import pytest

from lanepll import phase, qfirst, sim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQ = 4.2e9
COARSE = 4e-12
FINE = 1.1e-12
TFINE = 9e-9
STOP = 12e-9


def record(lag_deg, stop=STOP):
    """Tanks stepped as the deck steps them, with Q lagging I by lag_deg(time) degrees."""
    time = numpy.r_[numpy.arange(0, TFINE, COARSE), numpy.arange(TFINE, stop + FINE / 2, FINE)]
    phase_i = 2 * numpy.pi * FREQ * time + 0.4
    phase_q = phase_i - numpy.radians(lag_deg(time))
    i, q = 1.9 * numpy.sin(phase_i), 1.9 * numpy.sin(phase_q)
    return time, numpy.column_stack([1.2 + i / 2, 1.2 - i / 2, 1.2 + q / 2, 1.2 - q / 2])


def turning(time):
    """Q ahead by 100 degrees after the kick, turned to 90 degrees behind by 5 ns."""
    return numpy.interp(time, [0, 2e-9, 5e-9], [-100.0, -100.0, 90.0])


def write_record(path, time, values):
    lines = [" ".join(f"{t:.12e} {v:.10e}" for v in row) for t, row in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def test_clean_start_turns_to_i_first():
    kicked, final, spread, freq = qfirst.measure(*record(turning))
    assert kicked == pytest.approx(-100.0, abs=0.5)
    assert final == pytest.approx(90.0, abs=0.5)
    assert spread < 0.5
    assert freq == pytest.approx(FREQ, rel=1e-4)


def test_start_that_stays_q_first_reads_negative():
    kicked, final, _, _ = qfirst.measure(*record(lambda time: -90.0 + 0 * time))
    assert kicked == pytest.approx(-90.0, abs=0.5)
    assert final == pytest.approx(-90.0, abs=0.5)


def test_swapped_i_and_q_is_not_a_q_first_start():
    time, tank = record(turning)
    with pytest.raises(sim.SimError, match="not Q-first"):
        qfirst.measure(time, tank[:, [2, 3, 0, 1]])


@pytest.mark.parametrize("stop", [TFINE - 1e-9, TFINE + 1.5e-9])
def test_truncated_record_fails(stop):
    time, tank = record(turning)
    keep = time <= stop
    with pytest.raises(sim.SimError, match="steps a cycle"):
        qfirst.measure(time[keep], tank[keep])


def test_coarse_end_fails():
    time = numpy.arange(0, STOP, COARSE)
    phase_i = 2 * numpy.pi * FREQ * time
    lag = numpy.radians(turning(time))
    i, q = 1.9 * numpy.sin(phase_i), 1.9 * numpy.sin(phase_i - lag)
    tank = numpy.column_stack([1.2 + i / 2, 1.2 - i / 2, 1.2 + q / 2, 1.2 - q / 2])
    with pytest.raises(sim.SimError, match="steps a cycle"):
        qfirst.measure(time, tank)


def test_no_oscillation_after_the_kick_fails():
    time, tank = record(turning)
    tank[:] = 1.2
    with pytest.raises((sim.SimError, phase.MeasureError)):
        qfirst.measure(time, tank)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
def post(folder):
    return subprocess.run([sys.executable, "-m", "lanepll.qfirst"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_post_prints_the_lag_and_its_cpu(tmp_path):
    write_record(tmp_path / qfirst.RECORD, *record(turning))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "q_lag_deg = 90.0" in done.stdout
    assert done.stdout.strip().splitlines()[-1].startswith("bench cpu:")


def test_post_without_record_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
    assert "q_lag_deg" not in done.stdout
    assert done.stdout.strip().splitlines()[-1].startswith("bench cpu:")
