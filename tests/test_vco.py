# ----------------------------------------------------------------------------
# test_vco.py: range, overlap, stress and bank measurements of the vco bench
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy
import pytest

from lanepll import sim, vco

CASES = Path(__file__).parent / "cases"
RATED = {"sg13_lv_nmos": {"type": 1, "gs": 1.6, "gd": 1.6, "gb": 1.6, "ds": 1.6, "db": 1.6, "sb": 1.6},
         "sg13_lv_pmos": {"type": -1, "gs": 1.6, "gd": 1.6, "gb": 1.6, "ds": 1.6, "db": 1.6, "sb": 1.6},
         "sg13_hv_nmos": {"type": 1, "gs": 3.0, "gd": 3.0, "gb": 3.0, "ds": 3.0, "db": 1.6, "sb": 1.6}}


def sine(frequency, cycles=40, points=50, amplitude=0.5, phase=0.3):
    time = numpy.arange(cycles * points) / (points * frequency)
    return time, amplitude * numpy.sin(2 * numpy.pi * frequency * time + phase)


def write_record(path, time, columns):
    rows = [" ".join(f"{t:.8e} {value:.8e}" for value in row) for t, row in zip(time, columns)]
    path.write_text("\n".join(rows) + "\n")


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


def test_distinct_drops_repeated_breakpoints():
    time = numpy.array([0.0, 1.0, 1.0, 2.0, 2.0])
    values = numpy.array([[0.0], [1.0], [1.5], [2.0], [2.5]])
    kept, found = vco.distinct(time, values)
    assert kept.tolist() == [0.0, 1.0, 2.0] and found[:, 0].tolist() == [0.0, 1.5, 2.5]


def test_distinct_fails_on_time_running_backwards():
    with pytest.raises(sim.SimError, match="backwards"):
        vco.distinct(numpy.array([0.0, 2.0, 1.0]), numpy.zeros((3, 1)))


def test_growth_of_a_settled_and_a_growing_swing():
    time, signal = sine(4.0e9, cycles=16, points=50, amplitude=1.0)
    assert vco.growth(time, signal) == pytest.approx(1.0, abs=0.01)
    ramp = 1 + 0.1 * time / time[-1]
    assert vco.growth(time, signal * ramp) == pytest.approx(1.1 * 1.0 / 1.0, rel=0.03)
    assert vco.growth(time, signal / ramp) == pytest.approx(1 / 1.1, rel=0.03)


def test_growth_of_a_short_record_fails():
    time, signal = sine(4.0e9, cycles=6)
    with pytest.raises(sim.SimError, match="too short"):
        vco.growth(time, signal)


# ----------------------------------------------------------------------------
# Frequency at the window's ends
# ----------------------------------------------------------------------------
def test_at_voltage_on_the_line_in_both_orders():
    points = [(0.40, 3.60e9), (0.45, 3.62e9)]
    assert vco.at_voltage(points, 0.42) == pytest.approx(3.608e9)
    assert vco.at_voltage(points[::-1], 0.42) == pytest.approx(3.608e9)


def test_at_voltage_extends_a_little_past_the_points():
    assert vco.at_voltage([(0.80, 4.50e9), (0.85, 4.51e9)], 0.78) == pytest.approx(4.496e9)


def test_at_voltage_refuses_points_too_close():
    with pytest.raises(sim.SimError, match="too close"):
        vco.at_voltage([(0.420, 3.60e9), (0.421, 3.61e9)], 0.42)


def test_at_voltage_refuses_a_target_far_away():
    with pytest.raises(sim.SimError, match="too far"):
        vco.at_voltage([(0.40, 3.60e9), (0.45, 3.62e9)], 0.60)


def test_curve_reads_each_voltage_between_its_nearest_runs():
    line = lambda v: 3.5e9 + 0.3e9 * v + 0.2e9 * v * v
    settled = [0.38, 0.45, 0.62, 0.80, 0.86]
    found = vco.curve([(v, line(v)) for v in settled], [0.36, 0.42, 0.60, 0.78, 0.84])
    assert found[2] == pytest.approx(line(0.60), rel=2e-4)
    assert all(numpy.diff(found) > 0)


def test_curve_needs_two_runs():
    with pytest.raises(sim.SimError):
        vco.curve([(0.4, 3.6e9)], [0.4])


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
# Ratings from the model cards
# ----------------------------------------------------------------------------
def test_ratings_read_from_the_cards():
    found = vco.ratings(CASES / "ratings")
    assert set(found) == {"sg13_lv_nmos", "sg13_lv_pmos"}
    nmos, pmos = found["sg13_lv_nmos"], found["sg13_lv_pmos"]
    assert (nmos["type"], pmos["type"]) == (1, -1)
    assert (nmos["gs"], nmos["gb"], nmos["ds"], nmos["db"], nmos["sb"]) == (1.5, 1.3, 1.2, 1.1, 1.0)
    assert pmos["gs"] == 2.5 and pmos["db"] == 1.6


def test_ratings_take_the_lower_card_of_a_subcircuit():
    assert vco.ratings(CASES / "ratings")["sg13_lv_nmos"]["gd"] == 0.9


def test_ratings_with_a_missing_pair_fail(tmp_path):
    for name in ("sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
        text = (CASES / "ratings" / name).read_text()
        (tmp_path / name).write_text(text.replace("VSB_MAX = 1.0", ""))
    with pytest.raises(sim.SimError, match="no rating for sb"):
        vco.ratings(tmp_path)


def test_ratings_without_cards_fail(tmp_path):
    (tmp_path / "sg13g2_moslv_mod.lib").write_text((CASES / "ratings" / "sg13g2_moslv_mod.lib").read_text())
    with pytest.raises(sim.SimError, match="not found"):
        vco.ratings(tmp_path)


def test_ratings_of_an_empty_folder_fail(tmp_path):
    with pytest.raises(sim.SimError):
        vco.ratings(tmp_path)


# ----------------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------------
def walk():
    return vco.stressed_devices(CASES / "walk" / "deck.cir", CASES / "walk" / "cells.sp", RATED)


def test_walk_finds_every_device_under_the_oscillator_and_buffers():
    names = {name for name, _, _, _ in walk()}
    assert names == {"xvco.xleaf.xm1", "xvco.xbank.xs0", "xvco.xmp", "xoi.xm1", "xoi.xm2", "xdi.xm1"}


def test_walk_gives_ngspice_node_names():
    devices = {name: (model, pins, cell) for name, model, pins, cell in walk()}
    assert devices["xvco.xleaf.xm1"] == ("sg13_lv_nmos", ("ip", "vdd", "in", "0"), "leaf")
    assert devices["xvco.xbank.xs0"][1] == ("xvco.xbank.x0", "b0", "xvco.xbank.y0", "0")
    assert devices["xoi.xm1"][1] == ("oin", "ip", "xoi.tail", "0")


def test_walk_finds_the_bank_switch_and_its_bit():
    found = vco.switches(walk())
    assert [(name, bit) for name, _, _, bit in found] == [("xvco.xbank.xs0", 0)]


def test_bank_pull_down_to_ground_is_not_a_switch():
    devices = [("xvco.xbank.xs0", "sg13_lv_nmos", ("xvco.xbank.x0", "b0", "xvco.xbank.y0", "0"), "bank"),
               ("xvco.xbank.xpx0", "sg13_lv_nmos", ("xvco.xbank.x0", "b0", "0", "0"), "bank"),
               ("xvco.xbank.xpy0", "sg13_lv_nmos", ("0", "b0", "xvco.xbank.y0", "0"), "bank")]
    assert [name for name, _, _, _ in vco.switches(devices)] == ["xvco.xbank.xs0"]


def test_walk_with_a_wrong_port_count_fails(tmp_path):
    (tmp_path / "cells.sp").write_text((CASES / "walk" / "cells.sp").read_text()
                                       .replace("xbank ip in b0 vss bank", "xbank ip in vss bank"))
    with pytest.raises(sim.SimError, match="ports"):
        vco.stressed_devices(CASES / "walk" / "deck.cir", tmp_path / "cells.sp", RATED)


def test_walk_without_a_stressed_block_fails(tmp_path):
    (tmp_path / "cells.sp").write_text((CASES / "walk" / "cells.sp").read_text().replace("divbuf", "otherbuf"))
    with pytest.raises(sim.SimError, match="divbuf"):
        vco.stressed_devices(CASES / "walk" / "deck.cir", tmp_path / "cells.sp", RATED)


def test_probe_file_chunks_every_node(tmp_path):
    nodes = [f"n{k}" for k in range(vco.CHUNK + 5)]
    chunks = vco.write_probes(tmp_path / "p.sp", nodes)
    text = (tmp_path / "p.sp").read_text()
    assert [len(chunk) for chunk in chunks] == [vco.CHUNK, 5]
    assert "wrdata stress1.dat v(n40)" in text and text.count(".save") == 2


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------
def test_stress_margin_and_device():
    probes = ["a", "b"]
    values = numpy.array([[0.0, 0.0], [2.0, 0.5], [1.0, 0.2]])
    devices = [("x1", "sg13_lv_nmos", ("a", "b", "0", "0"), "core")]
    margin, name, pair, peak = vco.stress(devices, probes, values, RATED)
    assert (name, peak) == ("x1", pytest.approx(2.0))
    assert margin == pytest.approx(1.6 - 2.0)
    assert pair in ("ds", "db")


@pytest.mark.parametrize("order", [1, -1])
def test_stress_picks_worst_device_in_both_orders(order):
    probes = ["a", "b"]
    values = numpy.array([[1.2, 0.3], [1.5, 0.1]])
    devices = [("low", "sg13_lv_nmos", ("b", "b", "0", "0"), "core"),
               ("high", "sg13_lv_nmos", ("a", "0", "0", "0"), "core")][::order]
    margin, name, _, _ = vco.stress(devices, probes, values, RATED)
    assert name == "high"
    assert margin == pytest.approx(0.1)


def test_stress_counts_negative_peaks():
    values = numpy.array([[0.2], [-1.9], [0.5]])
    margin, _, pair, peak = vco.stress([("m", "sg13_lv_nmos", ("0", "g", "0", "0"), "core")], ["g"], values, RATED)
    assert peak == pytest.approx(1.9) and margin == pytest.approx(-0.3) and pair[0] == "g"


def test_hv_gate_rating_is_higher():
    values = numpy.array([[2.5]])
    lv = vco.stress([("m", "sg13_lv_nmos", ("0", "g", "0", "0"), "core")], ["g"], values, RATED)
    hv = vco.stress([("m", "sg13_hv_nmos", ("0", "g", "0", "0"), "core")], ["g"], values, RATED)
    assert lv[0] == pytest.approx(-0.9)
    assert hv[0] == pytest.approx(0.5)


def test_stress_of_an_unrecorded_node_fails():
    with pytest.raises(sim.SimError, match="not recorded"):
        vco.stress([("m", "sg13_lv_nmos", ("d", "g", "0", "0"), "core")], ["g"], numpy.zeros((3, 1)), RATED)


# ----------------------------------------------------------------------------
# Bank switch bias
# ----------------------------------------------------------------------------
def bank(bits=(0, 1)):
    devices = [(f"xbank.xs{bit}", "sg13_lv_nmos", (f"x{bit}", f"b{bit}", f"y{bit}", "0"), "bank") for bit in bits]
    devices.append(("xcore.xm1", "sg13_lv_nmos", ("x0", "g", "0", "0"), "core"))
    return devices


def test_bank_bias_of_an_off_switch_swinging_below_ground():
    probes = ["x0", "y0", "b0", "x1", "y1", "b1", "g"]
    # bit 0 off with its nodes swinging to -0.5 V; bit 1 on and quiet
    values = numpy.array([[0.4, 0.1, 0.0, 0.0, 0.0, 1.2, 3.0],
                          [-0.5, 0.2, 0.0, 0.0, 0.0, 1.2, 3.0]])
    (reverse, where), (drive, off) = vco.bank_bias(bank(), probes, values, RATED, band=2)
    assert reverse == pytest.approx(-0.5) and where == "xbank.xs0"
    assert drive == pytest.approx(0.5) and off == "xbank.xs0"


@pytest.mark.parametrize("order", [1, -1])
def test_bank_bias_picks_the_worst_switch_in_both_orders(order):
    probes = ["x0", "y0", "b0", "x1", "y1", "b1", "g"]
    values = numpy.array([[0.3, 0.3, 0.0, 0.9, 0.9, 0.0, 0.0],
                          [-0.1, 0.3, 0.0, -0.4, 0.9, 0.0, 0.0]])
    devices = bank()[:2][::order]
    (reverse, where), (drive, off) = vco.bank_bias(devices, probes, values, RATED, band=0)
    assert (reverse, where) == (pytest.approx(-0.4), "xbank.xs1")
    assert (drive, off) == (pytest.approx(0.4), "xbank.xs1")


def test_bank_bias_leaves_on_switches_out_of_the_gate_drive():
    probes = ["x0", "y0", "b0", "x1", "y1", "b1", "g"]
    values = numpy.array([[0.0, 0.0, 1.2, 0.0, 0.0, 1.2, 0.0]] * 2)
    reverse, drive = vco.bank_bias(bank(), probes, values, RATED, band=3)
    assert reverse[0] == pytest.approx(0.0) and drive is None


def test_bank_bias_of_a_pmos_switch_uses_its_sign():
    devices = [("xbank.xp0", "sg13_lv_pmos", ("x0", "b0", "y0", "w"), "bank")]
    probes = ["x0", "y0", "b0", "w"]
    # gate high: off; nodes at 1.0 and 1.3 V under a 1.2 V well
    values = numpy.array([[1.0, 1.3, 1.2, 1.2]])
    (reverse, _), (drive, _) = vco.bank_bias(devices, probes, values, RATED, band=1)
    assert reverse == pytest.approx(-0.1) and drive == pytest.approx(0.1)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def test_stress_records_joined_in_probe_order(tmp_path):
    time = numpy.array([0.0, 1e-12, 2e-12])
    write_record(tmp_path / "stress0.dat", time, [[1, 2], [3, 4], [5, 6]])
    write_record(tmp_path / "stress1.dat", time, [[7], [8], [9]])
    values = vco.read_stress(tmp_path, [["a", "b"], ["c"]])
    assert values.tolist() == [[1, 2, 7], [3, 4, 8], [5, 6, 9]]


def test_truncated_stress_record_fails(tmp_path):
    time = numpy.array([0.0, 1e-12, 2e-12])
    write_record(tmp_path / "stress0.dat", time, [[1], [3], [5]])
    text = (tmp_path / "stress0.dat").read_text()
    (tmp_path / "stress0.dat").write_text(text[:-8])
    with pytest.raises(sim.SimError):
        vco.read_stress(tmp_path, [["a"]])


def test_garbled_stress_record_fails(tmp_path):
    (tmp_path / "stress0.dat").write_text("0.0 1.0\n1e-12 x.y\n")
    with pytest.raises(sim.SimError):
        vco.read_stress(tmp_path, [["a"]])


def test_stress_records_out_of_step_fail(tmp_path):
    write_record(tmp_path / "stress0.dat", [0.0, 1e-12], [[1], [2]])
    write_record(tmp_path / "stress1.dat", [0.0, 2e-12], [[1], [2]])
    with pytest.raises(sim.SimError, match="disagree"):
        vco.read_stress(tmp_path, [["a"], ["b"]])


def test_missing_stress_record_fails(tmp_path):
    with pytest.raises(sim.SimError):
        vco.read_stress(tmp_path, [["a"]])


def test_sized_start_settled_both_ways():
    assert vco.settled(1.02, sized=True) and vco.settled(0.98, sized=True)
    assert not vco.settled(1.05, sized=True)
    assert not vco.settled(0.95, sized=True)
    assert vco.settled(0.95, sized=False)
    assert not vco.settled(1.05, sized=False)
