# ----------------------------------------------------------------------------
# test_biasstart.py: bias start settling and release measurements
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from lanepll import biasstart, sim
from lanepll.loop import F_REF

TAU = 0.3e-6
FINAL = 0.99
TIME = numpy.r_[numpy.linspace(-100e-9, 0, 11)[:-1], numpy.linspace(0, 20e-6, 20001)]


def charge(tau, final=FINAL, time=TIME):
    """First-order rise from 0 V at time zero."""
    return numpy.where(time < 0, 0.0, final * (1 - numpy.exp(-numpy.clip(time, 0, None) / tau)))


def record(*columns):
    return numpy.column_stack(columns)


def write(path, time, values):
    rows = [" ".join(f"{t:.10e} {v:.10e}" for v in row) for t, row in zip(time, values)]
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def test_settling_of_a_known_rise():
    values = record(*(charge(TAU) for _ in biasstart.NAMES))
    moment, _ = biasstart.settling(TIME, values, biasstart.NAMES)
    assert moment == pytest.approx(TAU * math.log(FINAL / biasstart.BAND), rel=0.005)


def test_settling_of_an_overshoot_from_above():
    values = record(*(FINAL + 0.1 * numpy.exp(-numpy.clip(TIME, 0, None) / TAU) for _ in biasstart.NAMES))
    moment, _ = biasstart.settling(TIME, values, biasstart.NAMES)
    assert moment == pytest.approx(TAU * math.log(0.1 / biasstart.BAND), rel=0.005)


@pytest.mark.parametrize("slow", [0, 4])
def test_settling_picks_the_slowest_node_in_both_orders(slow):
    columns = [charge(TAU) for _ in biasstart.NAMES]
    columns[slow] = charge(2 * TAU)
    moment, name = biasstart.settling(TIME, record(*columns), biasstart.NAMES)
    assert name == biasstart.NAMES[slow]
    assert moment == pytest.approx(2 * TAU * math.log(FINAL / biasstart.BAND), rel=0.005)


def test_node_that_never_leaves_the_band_counts_from_the_start():
    values = record(numpy.full(len(TIME), FINAL))
    moment, _ = biasstart.settling(TIME, values, ("vbias",))
    assert moment == TIME[0]


def test_final_value_of_a_run_still_moving_fails():
    values = record(charge(5e-6))
    with pytest.raises(sim.SimError, match="too short"):
        biasstart.check_final(TIME, values, ("vbias",))
    assert biasstart.check_final(TIME, record(charge(TAU)), ("vbias",)) < biasstart.TAIL


def test_start_that_is_not_discharged_fails():
    values = record(charge(TAU) + 0.5)
    with pytest.raises(sim.SimError, match="not a discharged start"):
        biasstart.discharged(TIME, values, ("vbias",))


# ----------------------------------------------------------------------------
# Release
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("worst", [0, 3])
def test_release_step_and_drift_in_both_orders(worst):
    time = numpy.linspace(-1e-6, 200e-6, 20102)
    after = numpy.clip(time, 0, None)
    columns = []
    for column in range(len(biasstart.NAMES)):
        step, drift = (0.4e-3, -6e-3) if column == worst else (0.1e-3, -2e-3)
        columns.append(FINAL + numpy.where(time < 0, 0, step + (drift - step) * (1 - numpy.exp(-after / 20e-6))))
    (step, step_name), (drift, drift_name) = biasstart.release(time, record(*columns), biasstart.NAMES)
    assert step_name == drift_name == biasstart.NAMES[worst]
    assert step == pytest.approx(0.4e-3 + (-6e-3 - 0.4e-3) * (1 - math.exp(-1 / 20)), rel=0.01)
    assert drift == pytest.approx(-6e-3, rel=0.001)


def test_release_record_without_the_release_fails():
    time = numpy.linspace(0, 10e-6, 101)
    with pytest.raises(sim.SimError, match="does not span"):
        biasstart.release(time, record(*(numpy.full(101, FINAL) for _ in biasstart.NAMES)), biasstart.NAMES)


# ----------------------------------------------------------------------------
# Bias wait
# ----------------------------------------------------------------------------
def logic_files(tmp_path, top, sequencer):
    logic = tmp_path / "top.sv"
    logic.write_text(f"module top #(\n    parameter int BIAS_CYCLES = {top},\n    parameter int X = 2\n) ();\nendmodule\n")
    other = tmp_path / "sequencer.sv"
    other.write_text(f"module sequencer #(\n    parameter int BIAS_CYCLES    = {sequencer}\n) ();\nendmodule\n")
    return logic, other


def test_bias_cycles_read_from_the_logic(tmp_path):
    assert biasstart.bias_cycles(*logic_files(tmp_path, 450, 450)) == 450


def test_bias_cycles_that_disagree_fail(tmp_path):
    with pytest.raises(sim.SimError, match="but"):
        biasstart.bias_cycles(*logic_files(tmp_path, 450, 150))


def test_bias_cycles_missing_or_twice_fail(tmp_path):
    logic, other = logic_files(tmp_path, 450, 450)
    logic.write_text("module top;\nendmodule\n")
    with pytest.raises(sim.SimError, match="0 BIAS_CYCLES"):
        biasstart.bias_cycles(logic, other)
    logic.write_text("parameter int BIAS_CYCLES = 4,\nparameter int BIAS_CYCLES = 4,\n")
    with pytest.raises(sim.SimError, match="2 BIAS_CYCLES"):
        biasstart.bias_cycles(logic, other)
    with pytest.raises(sim.SimError, match="not found"):
        biasstart.bias_cycles(tmp_path / "none.sv", other)


def test_bias_cycles_of_the_product_agree():
    assert biasstart.bias_cycles() > 0


# ----------------------------------------------------------------------------
# Whole bench on written records
# ----------------------------------------------------------------------------
def bench_records(folder):
    write(folder / "gates.txt", TIME, record(*(charge(TAU) for _ in biasstart.NAMES)))
    write(folder / "tune.txt", TIME, record(charge(TAU / 2, 0.6), charge(TAU / 2, 0.6)))
    time = numpy.linspace(-1e-6, 300e-6, 3011)
    drift = numpy.where(time < 0, 0, -5e-3 * (1 - numpy.exp(-numpy.clip(time, 0, None) / 20e-6)))
    write(folder / "release.txt", time, record(*(FINAL + drift for _ in biasstart.NAMES)))


def figures(text):
    return {name: float(value) for name, value in sim.MEASURE.findall(text)}


def test_bench_prints_the_wait_margin(tmp_path, monkeypatch, capsys):
    bench_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    biasstart.main()
    found = figures(capsys.readouterr().out)
    settle = TAU * math.log(FINAL / biasstart.BAND)
    assert found["settle_us"] == pytest.approx(settle * 1e6, rel=0.005)
    assert found["wait_margin_us"] == pytest.approx((biasstart.bias_cycles() / F_REF - settle) * 1e6, rel=0.005)
    assert found["release_drift_mv"] == pytest.approx(-5.0, rel=0.001)


@pytest.mark.parametrize("damage", ["truncated", "garbled", "missing", "short"])
def test_bench_fails_on_a_damaged_record(tmp_path, monkeypatch, damage):
    bench_records(tmp_path)
    path = tmp_path / "gates.txt"
    text = path.read_text()
    if damage == "truncated":
        path.write_text(text[:len(text) // 2])
    elif damage == "garbled":
        lines = text.splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "missing":
        path.unlink()
    else:
        path.write_text("\n".join(" ".join(line.split()[:8]) for line in text.splitlines()) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(sim.SimError):
        biasstart.main()
