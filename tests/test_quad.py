# ----------------------------------------------------------------------------
# test_quad.py: quadrature error of known sines and broken records
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy
import pytest

from lanepll import quad

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQ = 4.0e9
STEP = 2e-12
PERIODS = 16


def outputs(lags, offsets=(0.9, 0.9, 0.9, 0.9), swing=0.54, periods=PERIODS, drift=0.0):
    """Time and four sines lagging a sine at zero phase by lags (deg); drift adds a lag to Q
    that grows linearly over the record (deg at its end)."""
    time = numpy.arange(0, periods / FREQ, STEP) + 0.3e-12
    columns = []
    for index, (lag, offset) in enumerate(zip(lags, offsets)):
        lag = numpy.radians(lag + (drift * time / time[-1] if index == 1 else 0.0))
        columns.append(offset + swing / 2 * numpy.sin(2 * numpy.pi * FREQ * time - lag))
    return time, numpy.column_stack(columns)


def write_record(path, time, values):
    lines = [" ".join(f"{t:.10e} {v:.10e}" for v in row) for t, row in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")


def bench(folder):
    return subprocess.run([sys.executable, "-m", "lanepll.quad"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


# ----------------------------------------------------------------------------
# Known phases
# ----------------------------------------------------------------------------
def test_known_offsets():
    found = quad.quadrature(*outputs((0, 92.0, 181.0, 269.5)))
    assert found["spacings"] == pytest.approx([92.0, 89.0, 88.5, 90.5], abs=0.01)
    assert found["error_deg"] == pytest.approx(2.0, abs=0.01)
    assert found["worst"] == "I-Q"
    assert found["lags"][1] == pytest.approx(92.0, abs=0.01)
    assert found["freq"] == pytest.approx(FREQ, rel=1e-5)


def test_ideal_quadrature():
    found = quad.quadrature(*outputs((0, 90, 180, 270)))
    assert found["error_deg"] < 0.01


def test_offsets_of_the_outputs_do_not_move_their_phases():
    found = quad.quadrature(*outputs((0, 92.0, 181.0, 269.5), offsets=(0.90, 0.92, 0.88, 0.91)))
    assert found["spacings"] == pytest.approx([92.0, 89.0, 88.5, 90.5], abs=0.01)


@pytest.mark.parametrize("lags, error, worst", [
    ((0, 92.5, 181.0, 270.0), 2.5, "I-Q"),
    ((0, 91.5, 179.0, 270.0), 2.5, "Q-Ib"),
])
def test_worst_spacing_in_both_orders(lags, error, worst):
    found = quad.quadrature(*outputs(lags))
    assert found["error_deg"] == pytest.approx(error, abs=0.01)
    assert found["worst"] == worst


def test_swapped_i_and_q_fails_with_q_ahead():
    with pytest.raises(quad.QuadratureError, match=r"Q -90\.0"):
        quad.quadrature(*outputs((90, 0, 180, 270)))


def test_q_in_phase_with_i_fails():
    with pytest.raises(quad.QuadratureError, match="phase order"):
        quad.quadrature(*outputs((0, 0, 180, 180)))


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------
def test_no_oscillation():
    time, values = outputs((0, 90, 180, 270), swing=0.01)
    with pytest.raises(quad.QuadratureError, match="no oscillation"):
        quad.quadrature(time, values)


def test_too_few_periods():
    with pytest.raises(quad.QuadratureError):
        quad.quadrature(*outputs((0, 90, 180, 270), periods=4))


def test_drifting_phase_is_not_settled():
    with pytest.raises(quad.QuadratureError, match="not settled"):
        quad.quadrature(*outputs((0, 90, 180, 270), drift=2.0))


def test_bench_prints_the_figure(tmp_path):
    write_record(tmp_path / quad.RECORD, *outputs((0, 92.0, 181.0, 269.5)))
    result = bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "error_deg = 2.000" in result.stdout
    assert "freq_ghz = 4.0000" in result.stdout


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "short line"])
def test_bench_fails_on_a_broken_record(tmp_path, damage):
    path = tmp_path / quad.RECORD
    write_record(path, *outputs((0, 90, 180, 270)))
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        path.write_text(text[:len(text) // 2 - 7])
    elif damage == "garbled":
        lines = text.splitlines()
        lines[100] = lines[100].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        lines = text.splitlines()
        lines[100] = " ".join(lines[100].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    result = bench(tmp_path)
    assert result.returncode != 0
    assert "error_deg" not in result.stdout
