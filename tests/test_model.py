# ----------------------------------------------------------------------------
# test_model.py: records, measurements and fits of the loop model
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy
import pytest

from lanepll import loopgain, model

CASES = Path(__file__).parent / "cases" / "model"
T_REF = model.T_REF


def eprint_file(path, events, names=("node",)):
    lines = ["", "**** Results Data ****", "", "Time or Step", *names, "", ""]
    lines += [f"{time:.10e}    " + "    ".join(states) for time, states in events]
    path.write_text("\n".join(lines) + "\n")
    return path


def record(*pairs):
    return [(float(time), int(value)) for time, value in pairs]


# ----------------------------------------------------------------------------
# Event records
# ----------------------------------------------------------------------------
def test_transitions_reads_bits_msb_first(tmp_path):
    events = [(0.0, ("0s", "0s", "0s", "0s")), (1e-9, ("1s", "0s", "1s", "0s")), (2e-9, ("0s", "1s", "1s", "1s"))]
    path = eprint_file(tmp_path / "band.txt", events, ("b3", "b2", "b1", "b0"))
    assert model.transitions(path, 4) == [(0.0, 0), (1e-9, 10), (2e-9, 7)]


def test_transitions_unknown_state_raises():
    with pytest.raises(model.ModelError):
        model.transitions(CASES / "unknown_state.txt")


def test_transitions_wrong_width_raises():
    with pytest.raises(model.ModelError):
        model.transitions(CASES / "lock_record.txt", 2)


def test_transitions_missing_or_empty_raises(tmp_path):
    with pytest.raises(model.ModelError):
        model.transitions(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("\n**** Results Data ****\n")
    with pytest.raises(model.ModelError):
        model.transitions(tmp_path / "empty.txt")


def test_rising_and_value_at():
    lock = model.transitions(CASES / "lock_record.txt")
    assert model.rising(lock) == pytest.approx([21.2e-6, 40e-6])
    assert model.value_at(lock, 30e-6) == 0
    assert model.value_at(lock, 22e-6) == 1
    with pytest.raises(model.ModelError):
        model.value_at(record((1e-9, 1)), 0.5e-9)


# ----------------------------------------------------------------------------
# Lock time, flags and slips
# ----------------------------------------------------------------------------
def test_lock_time_from_release():
    lock = model.transitions(CASES / "lock_record.txt")
    assert model.lock_time(lock, 10e-9) == pytest.approx(21.19e-6)
    assert model.lock_time(record((0, 0)), 10e-9) is None


def test_flags_counts_loss_and_relock_in_window():
    lock = model.transitions(CASES / "lock_record.txt")
    lol = record((0, 0), (30e-6, 1))
    assert model.flags(lol, lock, 25e-6, 50e-6) == 2
    assert model.flags(lol, lock, 41e-6, 50e-6) == 0


def test_detector_errors_known_offset():
    divider = model.REF_START + T_REF * numpy.arange(1, 50) + 0.6e-9
    errors = model.detector_errors(divider, 0.0)
    assert errors == pytest.approx(numpy.full(49, 0.6e-9))


def test_slips_counts_each_lost_cycle():
    period = T_REF
    divider = model.REF_START + period * numpy.arange(1, 200) + 0.5e-9
    assert model.slips(model.detector_errors(divider, 0.0)) == 0
    lost = numpy.delete(divider, 100)
    assert model.slips(model.detector_errors(lost, 0.0)) == 1
    twice = numpy.delete(lost, [50, 150])
    assert model.slips(model.detector_errors(twice, 0.0)) == 3


def test_slips_needs_a_whole_period():
    errors = numpy.array([0.0, 0.6, 0.9, -0.9, 0.4]) * T_REF
    assert model.slips(errors) == 0
    assert model.slips(numpy.array([0.0, 1.1 * T_REF])) == 1
    assert model.slips(numpy.array([0.0, -1.1 * T_REF])) == 1
    with pytest.raises(model.ModelError):
        model.slips([])


# ----------------------------------------------------------------------------
# Divider cycles and frequency
# ----------------------------------------------------------------------------
def moduli_record(values, edges):
    """Modulus in force from each edge (codes 16 less)."""
    return [(0.0, values[0] - 16)] + [(edge + 2e-12, value - 16) for edge, value in zip(edges, values)]


def test_cycle_counts_exact_record():
    frequency = 4e9
    values = [27, 26, 27, 25, 28, 27, 26, 27, 27, 26] * 5
    edges = numpy.concatenate([[1e-9], 1e-9 + numpy.cumsum(values) / frequency])
    worst, drift, issued = model.cycle_counts(edges, moduli_record(values, edges), frequency)
    assert worst < 1e-9
    assert abs(drift) < 1e-6
    assert list(issued) == values


def test_cycle_counts_catches_a_lost_vco_cycle():
    frequency = 4e9
    values = [27, 26, 27] * 10
    counts = list(values)
    counts[12] += 1
    edges = numpy.concatenate([[1e-9], 1e-9 + numpy.cumsum(counts) / frequency])
    worst, drift, _ = model.cycle_counts(edges, moduli_record(values, edges), frequency)
    assert worst == pytest.approx(1.0)
    assert drift == pytest.approx(1e6 / sum(values))


def test_mean_frequency_known_offset():
    ratio = 80 / 3
    values = [27, 27, 26] * 40
    frequency = ratio * model.F_REF * (1 + 10e-6)
    edges = numpy.concatenate([[1e-9], 1e-9 + numpy.cumsum(values) / frequency])
    ppm = model.mean_frequency_ppm(edges, moduli_record(values, edges), ratio, 0, 1)
    assert ppm == pytest.approx(10.0, abs=0.01)
    slow = numpy.concatenate([[1e-9], 1e-9 + numpy.cumsum(values) / (ratio * model.F_REF * (1 - 20e-6))])
    assert model.mean_frequency_ppm(slow, moduli_record(values, slow), ratio, 0, 1) == pytest.approx(-20.0, abs=0.01)


def test_vco_phase_error_known_step():
    ratio = 80 / 3
    values = [27, 27, 26] * 100
    frequency = ratio * model.F_REF
    edges = 1e-9 + numpy.concatenate([[0], numpy.cumsum(values)]) / frequency
    late = edges.copy()
    late[150:] += 0.5e-9
    times, error = model.vco_phase_error(late, moduli_record(values, late), ratio)
    assert error[:150] == pytest.approx(numpy.zeros(150), abs=1e-15)
    assert error[150:] == pytest.approx(numpy.full(len(edges) - 150, 0.5e-9), abs=1e-15)


# ----------------------------------------------------------------------------
# Oscillator fit
# ----------------------------------------------------------------------------
KNOWN = {"a0": 0.0625, "bit0": 0.0011, "bit1": 0.0023, "bit2": 0.0045, "bit3": 0.0092, "bank2": -6e-6,
         "cv1": -0.012, "cv2": 0.004, "cvb": 1e-4, "ct1": 2e-6, "ct2": 1e-9, "ctv": -1e-6, "ctb": 1e-7,
         "vref": 0.6, "tref": 27.0}


def synthetic_points(params):
    points = []
    for band in range(16):
        for vtune in (0.37, 0.83):
            points.append((band, vtune, 27.0))
    points += [(band, 0.6, 27.0) for band in (0, 5, 10, 15)]
    points += [(band, vtune, temp) for temp in (-40.0, 125.0) for band in (0, 7, 15) for vtune in (0.37, 0.83)]
    return [(band, vtune, temp, float(model.vco_frequency(params, band, vtune, temp)[0]))
            for band, vtune, temp in points]


def test_fit_vco_recovers_known_tank():
    params, worst = model.fit_vco(synthetic_points(KNOWN), 0.6, 27.0)
    assert worst < 1e3
    for name in model.VCO_NAMES:
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-12)


def test_vco_frequency_band_order_and_gain_sign():
    high = model.vco_frequency(KNOWN, 0, 0.6, 27.0)[0]
    low = model.vco_frequency(KNOWN, 15, 0.6, 27.0)[0]
    assert high > low
    assert high == pytest.approx(4e9)
    window = {"vlo": 0.42, "vmid": 0.6, "vhi": 0.78}
    assert model.band_gain(KNOWN, 7, window, 27.0) > 0
    halved = dict(KNOWN, cv1=KNOWN["cv1"] / 2, cv2=KNOWN["cv2"] / 2, cvb=KNOWN["cvb"] / 2)
    assert model.band_gain(halved, 7, window, 27.0) == pytest.approx(model.band_gain(KNOWN, 7, window, 27.0) / 2,
                                                                     rel=0.02)


def test_fit_vco_reports_a_bad_point():
    points = synthetic_points(KNOWN)
    band, vtune, temp, freq = points[5]
    points[5] = (band, vtune, temp, freq + 20e6)
    _, worst = model.fit_vco(points, 0.6, 27.0)
    assert worst > 10e6


def test_fit_vco_rejects_garbled_points():
    points = synthetic_points(KNOWN)
    with pytest.raises(model.ModelError):
        model.fit_vco(points[:5], 0.6, 27.0)
    points[3] = (*points[3][:3], float("nan"))
    with pytest.raises(model.ModelError):
        model.fit_vco(points, 0.6, 27.0)


@pytest.mark.parametrize("band, ratio, side", [(15, 26.0, +1), (0, 27.33, -1), (0, 80 / 3, -1)])
def test_end_code_params_put_the_band_past_the_target(band, ratio, side):
    """The end band's vmid frequency lands 25 MHz past the target, on the side the search cannot leave."""
    params = {"a0": f"{KNOWN['a0']:.10g}", "tstop": "50e-6"}
    moved, wanted = model.end_code_params(params, KNOWN, band, ratio, 0.6, 27.0)
    assert moved["tstop"] == "50e-6"
    assert wanted == pytest.approx(ratio * model.F_REF + side * model.END_BEYOND)
    shifted = dict(KNOWN, a0=float(moved["a0"]))
    assert model.vco_frequency(shifted, band, 0.6, 27.0)[0] == pytest.approx(wanted, rel=1e-9)
    # every other band moves the same way
    assert (model.vco_frequency(shifted, 7, 0.6, 27.0)[0] > model.vco_frequency(KNOWN, 7, 0.6, 27.0)[0]) == \
        (wanted > model.vco_frequency(KNOWN, band, 0.6, 27.0)[0])


def test_lock_voltage_inverts_the_fit():
    vtune = model.lock_voltage(KNOWN, 1, 27.0, 80 / 3)
    assert 0.6 < vtune < 0.8
    assert model.vco_frequency(KNOWN, 1, vtune, 27.0)[0] == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.lock_voltage(KNOWN, 0, 27.0, 20.0)


# ----------------------------------------------------------------------------
# Filter, pump and comparator
# ----------------------------------------------------------------------------
FILTER = {"r1": 7e3, "c1": 80e-12, "c2": 2e-12, "r3": 10e3, "c3": 2.7e-12}


def filter_values(filt, f_low=1e3, f_high=20e6):
    values = {}
    for name, frequency in (("low", f_low), ("high", f_high)):
        s = 2j * numpy.pi * frequency
        y_a = s * filt["c2"] + 1 / (filt["r1"] + 1 / (s * filt["c1"])) + 1 / filt["r3"]
        values[f"ya_{name}_re"], values[f"ya_{name}_im"] = y_a.real, y_a.imag
        y_b = 1 / filt["r3"] + s * filt["c3"]
        values[f"yb_{name}_re"], values[f"yb_{name}_im"] = y_b.real, y_b.imag
    values["r3_low_re"] = 1 / filt["r3"]
    return values


def test_fit_filter_recovers_known_values():
    found = model.fit_filter(filter_values(FILTER), 1e3, 20e6)
    for name, value in FILTER.items():
        assert found[name] == pytest.approx(value, rel=0.01)


def test_fit_filter_tells_c1_from_c2():
    swapped = dict(FILTER, c1=40e-12, c2=4e-12)
    found = model.fit_filter(filter_values(swapped), 1e3, 20e6)
    assert found["c1"] == pytest.approx(40e-12, rel=0.01)
    assert found["c2"] == pytest.approx(4e-12, rel=0.02)


def test_fit_filter_missing_or_wrong_sign_raises():
    values = filter_values(FILTER)
    del values["yb_high_im"]
    with pytest.raises(model.ModelError):
        model.fit_filter(values, 1e3, 20e6)
    values = filter_values(FILTER)
    values["r3_low_re"] = -values["r3_low_re"]
    with pytest.raises(model.ModelError):
        model.fit_filter(values, 1e3, 20e6)


def pump_sweep(i_up, i_down, offset, vdd=1.2):
    voltage = numpy.linspace(0, vdd, 241)
    # compliance: the up leg fades above vdd - 0.2 V, the down leg below 0.2 V
    up_share = numpy.clip((vdd - voltage) / 0.2, 0, 1)
    down_share = numpy.clip(voltage / 0.2, 0, 1)
    idle = -offset * down_share
    return voltage, idle + i_up * up_share, idle - i_down * down_share, idle


def test_pump_currents_known_values():
    voltage, up, down, idle = pump_sweep(202e-6, 198e-6, 20e-6)
    assert model.pump_currents(voltage, up, down, idle, 0.6) == pytest.approx((202e-6, 198e-6, 20e-6))
    voltage, up, down, idle = pump_sweep(198e-6, 202e-6, 10e-6)
    assert model.pump_currents(voltage, up, down, idle, 0.6) == pytest.approx((198e-6, 202e-6, 10e-6))


def test_pump_shape_shows_compliance():
    voltage, up, down, idle = pump_sweep(200e-6, 200e-6, 20e-6)
    up_share, down_share = model.pump_shape(voltage, up, down, idle, [0.05, 0.6, 1.15], 0.6)
    assert up_share == pytest.approx([1.0, 1.0, 0.25])
    assert down_share == pytest.approx([0.25, 1.0, 1.0])


def test_pump_currents_swapped_legs_raise():
    voltage, up, down, idle = pump_sweep(200e-6, 200e-6, 20e-6)
    with pytest.raises(model.ModelError):
        model.pump_currents(voltage, down, up, idle, 0.6)
    with pytest.raises(model.ModelError):
        model.pump_currents(voltage[:100], up[:100], down[:100], idle[:100], 0.6)


def test_comparator_offset_known_answer():
    tramp, span, cycles = 5 * T_REF, 6e-3, 120
    # decision 2 ns after the clock edge at which the ramp stood 1 mV above
    sample_index = 5 + 70
    sample = T_REF / 2 + 75e-12 + T_REF * sample_index
    offset, delay = model.comparator_offset(sample + 2e-9, tramp, span, cycles)
    expected = -span + 2 * span * (sample - tramp) / (cycles * T_REF)
    assert offset == pytest.approx(expected)
    assert delay == pytest.approx(2e-9)
    with pytest.raises(model.ModelError):
        model.comparator_offset(None, tramp, span, cycles)
    with pytest.raises(model.ModelError):
        model.comparator_offset(tramp / 2, tramp, span, cycles)


# ----------------------------------------------------------------------------
# Loop gains
# ----------------------------------------------------------------------------
def test_loop_figures_of_a_second_order_loop():
    # With C2 and C3 near zero the loop is Icp Kvco (R1 + 1/sC1)/(s N): its
    # phase margin is atan(w_c R1 C1) at the crossover.
    filt = {"r1": 7e3, "c1": 80e-12, "c2": 1e-18, "r3": 1.0, "c3": 1e-18}
    loop = model.loop_figures(200e-6, 250e6, 80 / 3, filt)
    unity = loop["unity"]
    assert loop["margin"] == pytest.approx(numpy.degrees(numpy.arctan(2 * numpy.pi * unity * 7e3 * 80e-12)), abs=0.2)
    assert unity == pytest.approx(200e-6 * 250e6 * 7e3 / (2 * numpy.pi * 80 / 3), rel=0.05)
    assert loop["bandwidth"] > unity
    assert loop["peaking"] > 0


def test_loop_figures_follow_the_gain():
    filt = {"r1": 7e3, "c1": 80e-12, "c2": 2e-12, "r3": 10e3, "c3": 2e-12}
    low = model.loop_figures(150e-6, 200e6, 80 / 3, filt)
    high = model.loop_figures(300e-6, 400e6, 80 / 3, filt)
    assert high["unity"] > 1.5 * low["unity"]
    assert high["bandwidth"] > 1.5 * low["bandwidth"]
    assert high["margin"] < low["margin"]
    with pytest.raises(model.ModelError):
        model.loop_figures(1e-12, 1.0, 80 / 3, filt)


def test_band_loops_take_the_table_code_current():
    window = {"vlo": 0.42, "vmid": 0.6, "vhi": 0.78}
    filt = {"r1": 2.5e3, "c1": 200e-12, "c2": 5e-12, "r3": 2e3, "c3": 2.7e-12}
    currents = {code: (code * 50e-6, code * 50e-6, 5e-6) for code in range(1, 8)}
    table = [7] * 8 + [3] * 8
    loops = model.band_loops(KNOWN, window, 27.0, table, currents, filt, 80 / 3)
    assert [loops[band]["code"] for band in model.BANDS] == table
    kvco = model.band_gain(KNOWN, 12, window, 27.0)
    assert loops[12]["unity"] == pytest.approx(model.loop_figures(150e-6, kvco, 80 / 3, filt)["unity"])
    with pytest.raises(model.ModelError):
        model.band_loops(KNOWN, window, 27.0, [8] * 16, currents, filt, 80 / 3)


def test_worst_loops_pick_each_extreme_in_either_order():
    loops = {3: {"unity": 1.5e6, "bandwidth": 2.4e6, "margin": 62.0, "peaking": 1.6},
             9: {"unity": 2.2e6, "bandwidth": 3.1e6, "margin": 55.0, "peaking": 2.4}}
    for order in (loops, dict(reversed(list(loops.items())))):
        worst = model.worst_loops(order)
        assert worst["unity_low"][0] == 3 and worst["unity_high"][0] == 9
        assert worst["bandwidth_low"][0] == 3 and worst["bandwidth_high"][0] == 9
        assert worst["margin"] == (9, loops[9]) and worst["peaking"][0] == 9
    with pytest.raises(model.ModelError):
        model.worst_loops({})


def test_comparator_polarity_both_ways():
    assert model.comparator_polarity(0.01, 1.19, 1.2) == 1
    assert model.comparator_polarity(1.19, 0.01, 1.2) == -1
    with pytest.raises(model.ModelError):
        model.comparator_polarity(0.6, 1.19, 1.2)
    with pytest.raises(model.ModelError):
        model.comparator_polarity(0.01, 0.02, 1.2)


# ----------------------------------------------------------------------------
# Block run inputs
# ----------------------------------------------------------------------------
def test_header_at_replaces_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    hot = model.header_at(header, 125.0, tmp_path)
    assert ".temp 125\n" in hot.read_text()
    assert ".temp 27" not in hot.read_text()
    header.write_text(".lib models.lib mos_tt\n.param vdd=1.2\n")
    with pytest.raises(model.ModelError):
        model.header_at(header, 125.0, tmp_path)


def test_pump_figures_need_the_shape_code():
    voltage, up, down, idle = pump_sweep(200e-6, 200e-6, 20e-6)
    runs = {code: (voltage, numpy.column_stack([up * code / 4, down * code / 4, idle])) for code in range(1, 8)}
    window = {"vlo": 0.42, "vmid": 0.6, "vhi": 0.78}
    currents, points, shape = model.pump_figures(runs, window, 1.2)
    assert currents[2][0] == pytest.approx(100e-6 + 10e-6, rel=1e-6)
    assert len(points) == len(shape[0]) == 5
    del runs[model.SHAPE_CODE]
    with pytest.raises(model.ModelError):
        model.pump_figures(runs, window, 1.2)


# ----------------------------------------------------------------------------
# End-code lock detection
# ----------------------------------------------------------------------------
def locked_divider(stop, error=0.8e-9):
    return model.REF_START + T_REF * numpy.arange(1, int(stop / T_REF)) + error


def drift_records(bands, lost, locks, divider=None):
    return {"band": bands, "lol": lost, "lock": locks, "divider": locked_divider(200e-6) if divider is None else divider}


GOOD_DRIFT = drift_records([(0.0, 0), (1e-6, 7), (15e-6, 1), (60e-6, 0)],
                           [(0.0, 0), (120e-6, 1)],
                           [(0.0, 0), (20e-6, 1), (120e-6, 0)])


def test_drift_judge_passes_one_step_and_one_late_loss():
    faults, summary = model.drift_judge(GOOD_DRIFT)
    assert faults == []
    assert summary["steps"] == [(60e-6, 0)]
    assert summary["lost"] == [120e-6]


def test_drift_judge_leaves_the_retry_search_after_the_loss_alone():
    retry = dict(GOOD_DRIFT, band=GOOD_DRIFT["band"] + [(130e-6, 8), (131e-6, 4), (132e-6, 0)])
    assert model.drift_judge(retry)[0] == []


def test_drift_judge_catches_a_loss_at_the_step():
    # the fault of finding S4: a loss on the step onto band 0, then a relock
    records = dict(GOOD_DRIFT, lol=[(0.0, 0), (60.5e-6, 1), (70e-6, 0), (120e-6, 1)],
                   lock=[(0.0, 0), (20e-6, 1), (60.5e-6, 0), (70e-6, 1), (120e-6, 0)])
    faults, _ = model.drift_judge(records)
    assert any("2 losses" in fault for fault in faults)
    assert any("relock" in fault for fault in faults)


def test_drift_judge_catches_a_lone_loss_inside_the_hold_off():
    records = dict(GOOD_DRIFT, lol=[(0.0, 0), (61e-6, 1)], lock=[(0.0, 0), (20e-6, 1), (61e-6, 0)])
    faults, _ = model.drift_judge(records)
    assert any("hold-off" in fault for fault in faults)


def test_drift_judge_needs_the_step_onto_band_0_and_the_loss():
    no_step = dict(GOOD_DRIFT, band=[(0.0, 0), (1e-6, 7), (15e-6, 1)])
    assert any("band steps" in fault for fault in model.drift_judge(no_step)[0])
    two_steps = dict(GOOD_DRIFT, band=[(0.0, 0), (1e-6, 7), (15e-6, 1), (60e-6, 0), (90e-6, 1)])
    assert any("band steps [0, 1]" in fault for fault in model.drift_judge(two_steps)[0])
    no_loss = dict(GOOD_DRIFT, lol=[(0.0, 0)], lock=[(0.0, 0), (20e-6, 1)])
    assert any("0 losses" in fault for fault in model.drift_judge(no_loss)[0])
    wrong_band = dict(GOOD_DRIFT, band=[(0.0, 0), (1e-6, 7), (15e-6, 2), (60e-6, 1)])
    faults = model.drift_judge(wrong_band)[0]
    assert any("band 2 at the drift's start" in fault for fault in faults)


def test_drift_judge_counts_slips_up_to_the_loss():
    faults, summary = model.drift_judge(GOOD_DRIFT)
    assert summary["slips"] == 0
    assert summary["worst_ns"] == pytest.approx(0.8)
    divider = locked_divider(200e-6)
    # one lost divider cycle at 80 us, before the loss at 120 us, counts
    slipped = dict(GOOD_DRIFT, divider=numpy.delete(divider, numpy.searchsorted(divider, 80e-6)))
    assert model.drift_judge(slipped)[1]["slips"] == 1
    # the same after the loss is band 0 run out, and does not
    late = dict(GOOD_DRIFT, divider=numpy.delete(divider, numpy.searchsorted(divider, 150e-6)))
    assert model.drift_judge(late)[1]["slips"] == 0
    with pytest.raises(model.ModelError):
        model.drift_judge(dict(GOOD_DRIFT, divider=numpy.array([1e-6])))


def test_drift_judge_needs_lock_before_the_drift():
    late = dict(GOOD_DRIFT, lock=[(0.0, 0), (40e-6, 1)])
    assert model.drift_judge(late)[0] == ["no lock before the drift"]


def test_drift_params_start_and_end_frequencies():
    params = {"a0": f"{KNOWN['a0']:.10g}"}
    moved = model.drift_params(params, KNOWN, 27.33, 0.6)
    fit = dict(KNOWN, **{name: float(moved[name]) for name in ("a0", "ct1", "ct2", "ctv", "ctb")})
    start = 27.33 * model.F_REF - model.DRIFT_BELOW
    assert model.vco_frequency(fit, model.DRIFT_BAND, 0.6, KNOWN["tref"])[0] == pytest.approx(start, rel=1e-9)
    end = model.vco_frequency(fit, model.DRIFT_BAND, 0.6, KNOWN["tref"] + model.DRIFT_SPAN)[0]
    assert end == pytest.approx(start - model.DRIFT_DROP, rel=1e-9)
    assert float(moved["ramp_stop"]) - float(moved["ramp_start"]) == pytest.approx(model.DRIFT_LENGTH)


# ----------------------------------------------------------------------------
# Pump-code table
# ----------------------------------------------------------------------------
def test_pump_table_follows_the_rule_band_by_band():
    window = {"vlo": 0.42, "vmid": 0.6, "vhi": 0.78}
    table = model.pump_table(KNOWN, window, 27.0)
    assert len(table) == 16
    for band in (0, 7, 15):
        low, high = model.vco_frequency(KNOWN, [band, band], [0.42, 0.78], [27.0, 27.0])
        assert table[band] == loopgain.pump_code((high - low) / 0.36)
    # a steeper varactor asks for a smaller code, never a larger one
    steep = dict(KNOWN, cv1=2 * KNOWN["cv1"], cv2=2 * KNOWN["cv2"], cvb=2 * KNOWN["cvb"])
    assert all(a <= b for a, b in zip(model.pump_table(steep, window, 27.0), table))


# ----------------------------------------------------------------------------
# Varactor gate bias
# ----------------------------------------------------------------------------
SETTLED = 0.987


def gate_file(path, time, gates, vbias=None, rows=None):
    gates = numpy.asarray(gates, float)
    vbias = gates[:, 0] if vbias is None else vbias
    lines = []
    for row, moment in enumerate(time):
        values = [*gates[row], vbias[row]]
        lines.append(" ".join(f"{moment:.9e} {value:.9e}" for value in values))
    path.write_text("\n".join(lines[:rows]) + "\n")
    return path


def charging(time, tau=10e-6):
    gate = SETTLED * (1 - numpy.exp(-time / tau))
    return numpy.column_stack([gate, gate, gate + 1e-3, gate - 1e-3])


def test_gate_record_reads_the_mean_of_four_gates(tmp_path):
    time = numpy.linspace(0, 200e-6, 401)
    path = gate_file(tmp_path / "gates.txt", time, charging(time))
    read, gate, vbias = model.gate_record(path)
    assert read == pytest.approx(time)
    assert gate[200] == pytest.approx(SETTLED * (1 - numpy.exp(-10)), abs=1e-7)
    assert vbias.shape == time.shape


def test_gate_record_from_before_the_edge(tmp_path):
    # The bias-start deck's time scale runs from the edge, so its record opens 100 ns before it
    time = numpy.concatenate([[-100e-9, -50e-9], numpy.linspace(0.5e-6, 200e-6, 400)])
    path = gate_file(tmp_path / "gates.txt", time, charging(numpy.maximum(time, 0)))
    read, gate, _ = model.gate_record(path)
    assert read[0] == 0.0 and read[1] == pytest.approx(0.5e-6) and read.size == 401
    # interpolated between the points at -50 ns and 0.5 us
    assert gate[0] == pytest.approx(gate[1] * 50 / 550, rel=1e-6)
    assert gate[1] == pytest.approx(SETTLED * (1 - numpy.exp(-0.05)), abs=1e-7)


def test_gate_record_ending_before_the_edge_fails(tmp_path):
    time = numpy.linspace(-1e-6, -0.1e-6, 10)
    with pytest.raises(model.ModelError):
        model.gate_record(gate_file(tmp_path / "gates.txt", time, numpy.zeros((10, 4))))


def test_gate_record_garbled_truncated_or_not_discharged_fails(tmp_path):
    time = numpy.linspace(0, 200e-6, 401)
    good = gate_file(tmp_path / "gates.txt", time, charging(time))
    lines = good.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:10] + [lines[10].replace("e-", "x-", 1)] + lines[11:]) + "\n")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:10] + [" ".join(lines[10].split()[:7])]) + "\n")
    late = gate_file(tmp_path / "late.txt", time + 1e-6, charging(time))
    charged = gate_file(tmp_path / "charged.txt", time, charging(time) + 0.3)
    for path in (garbled, short, late, charged, tmp_path / "none.txt"):
        with pytest.raises(model.ModelError):
            model.gate_record(path)


def test_gate_error_settling_time_and_an_unsettled_end():
    time = numpy.linspace(0, 200e-6, 2001)
    gate = SETTLED * (1 - numpy.exp(-time / 10e-6))
    error, settle, held = model.gate_error(time, gate, SETTLED)
    assert error[0] == pytest.approx(-SETTLED)
    assert held == pytest.approx(-SETTLED * numpy.exp(-20), rel=1e-3)
    # within 2 mV once exp(-t/tau) < 2e-3/0.987
    assert settle == pytest.approx(10e-6 * numpy.log(SETTLED / 2e-3), abs=0.2e-6)
    with pytest.raises(model.ModelError):
        model.gate_error(time[:300], gate[:300], SETTLED)


def test_gate_error_held_above_the_operating_point():
    # Held 6 mV above the operating point by the hold switches: settling is judged against the held
    # value, and the oscillator's error keeps the 6 mV
    time = numpy.linspace(0, 200e-6, 2001)
    held = SETTLED + 6e-3
    gate = held * (1 - numpy.exp(-time / 10e-6))
    error, settle, offset = model.gate_error(time, gate, SETTLED)
    assert offset == pytest.approx(6e-3, rel=1e-6)
    assert error[-1] == pytest.approx(6e-3, rel=1e-6)
    assert settle == pytest.approx(10e-6 * numpy.log(held / 2e-3), abs=0.2e-6)
    low = SETTLED - 6e-3
    _, _, offset = model.gate_error(time, low * (1 - numpy.exp(-time / 10e-6)), SETTLED)
    assert offset == pytest.approx(-6e-3, rel=1e-6)


def test_gate_points_follow_the_record():
    time = numpy.linspace(0, 200e-6, 4001)
    error = -SETTLED * numpy.exp(-time / 10e-6)
    times, values, departure = model.gate_points(time, error)
    assert len(times) == len(values) == model.GATE_POINTS
    assert times[0] == 0 and values[0] == pytest.approx(-SETTLED)
    assert numpy.all(numpy.diff(times) > 0)
    assert departure < model.GATE_FIT
    assert departure == pytest.approx(numpy.max(numpy.abs(numpy.interp(time, times, values) - error)))
    # a step the points cannot follow shows in the departure
    _, _, coarse = model.gate_points(time, error, count=3)
    assert coarse > 10 * departure


def test_gate_points_of_a_short_record_are_filled_up():
    times, values, departure = model.gate_points([0.0, 1e-6, 2e-6], [-0.9, -0.1, 0.0])
    assert len(times) == model.GATE_POINTS and numpy.all(numpy.diff(times) > 0)
    assert list(values[:3]) == [-0.9, -0.1, 0.0] and set(values[3:]) == {0.0}
    assert departure == 0


def test_gate_params_shift_the_record_to_bias_en():
    params = model.gate_params([0.0, 1e-6], [-0.9, 0.0], 33e-9, 0.37, 0.83)
    assert float(params["gt_0"]) == pytest.approx(33e-9)
    assert float(params["gt_1"]) == pytest.approx(1.033e-6)
    assert float(params["ge_0"]) == -0.9
    assert (params["vlow"], params["vhigh"]) == ("0.37", "0.83")


def test_bias_enable_time_counts_three_reference_edges():
    # release at 10 ns, just after the edge at 10 ns: edges at 16.67, 23.33
    # and 30 ns, then the logic's 3 ns
    assert model.bias_enable_time() == pytest.approx(33e-9, abs=1e-12)
    assert model.bias_enable_time(reset_time=12e-9) == pytest.approx(33e-9, abs=1e-12)
    assert model.bias_enable_time(reset_time=17e-9) == pytest.approx(33e-9 + T_REF, abs=1e-12)


def test_placed_gates_follow_the_reset_release_of_the_run():
    full = model.gate_params(numpy.arange(model.GATE_POINTS) * 1e-6, numpy.zeros(model.GATE_POINTS), 33e-9, 0.37, 0.83)
    assert model.placed_gates(dict(full, reset_time="1e-08")) == dict(full, reset_time="1e-08")
    moved = model.placed_gates(dict(full, reset_time="17n"))
    assert float(moved["gt_0"]) == pytest.approx(33e-9 + T_REF, abs=1e-15)
    assert float(moved["gt_5"]) == pytest.approx(5e-6 + 33e-9 + T_REF, abs=1e-15)
    assert model.placed_gates({"tstop": "1e-6"}) == {"tstop": "1e-6"}


def test_bias_alignment_holds_or_fails():
    model.check_bias_alignment(record((0, 0), (32.9997e-9, 1)), 33e-9)
    for bias in (record((0, 0), (39.67e-9, 1)), record((0, 0)), record((0, 0), (33e-9, 1), (5e-6, 0)),
                 record((0, 0), (33e-9, 1), (5e-6, 0), (6e-6, 1))):
        with pytest.raises(model.ModelError):
            model.check_bias_alignment(bias, 33e-9)


# ----------------------------------------------------------------------------
# Cold starts and the open loop
# ----------------------------------------------------------------------------
def test_lock_drops_after_the_first_lock():
    lock = record((0, 0), (21e-6, 1), (30e-6, 0), (32e-6, 1))
    lol = record((0, 0), (30e-6, 1))
    assert model.lock_drops(lock, lol, 10e-9) == pytest.approx([30e-6, 30e-6])
    assert model.lock_drops(record((0, 0), (21e-6, 1)), record((0, 0)), 10e-9) == []
    assert model.lock_drops(record((0, 0)), record((0, 0)), 10e-9) == []
    # lol alone, with lock still high, counts as well
    assert model.lock_drops(record((0, 0), (21e-6, 1)), record((0, 0), (40e-6, 1)), 10e-9) == [40e-6]


def test_modulator_moduli_keep_the_mash_range():
    assert model.modulator_moduli([16, 22, 23, 26, 30, 31], 80 / 3) == [23, 26, 30]
    assert model.modulator_moduli([16, 24, 25, 28, 31], 27.33) == [24, 25, 28, 31]


def test_open_loop_faults():
    ratio = 80 / 3
    good = {"worst": 1e-3, "drift": 0.15, "moduli": [16, 24, 25, 26, 27, 28, 29, 30, 31]}
    assert model.open_loop_faults(good, ratio) == []
    assert len(model.open_loop_faults(dict(good, moduli=[16, 31]), ratio)) == 1
    # a second-order modulator's four values, with the search's and the reset's
    assert len(model.open_loop_faults(dict(good, moduli=[16, 25, 26, 27, 28, 31]), ratio)) == 1
    assert model.open_loop_faults(dict(good, moduli=[24, 25, 26, 27, 28]), ratio) == []
    assert len(model.open_loop_faults(dict(good, worst=1.0, drift=-2.0), ratio)) == 2


def test_worst_offset_keeps_the_sign_in_either_order():
    assert model.worst_offset([0.012, -0.033, 0.02]) == pytest.approx(-0.033)
    assert model.worst_offset([0.02, 0.033, -0.012]) == pytest.approx(0.033)
    with pytest.raises(model.ModelError):
        model.worst_offset([])
    with pytest.raises(model.ModelError):
        model.worst_offset([0.01, float("nan")])


def test_fit_span_of_the_settled_points():
    samples = [(0, 0.40, 27.0, 4e9), (0, 0.85, 27.0, 4e9), (7, 0.30, -40.0, 4e9), (15, 0.62, 27.0, 4e9)]
    assert model.fit_span(samples, 27.0) == (0.40, 0.85)
    with pytest.raises(model.ModelError):
        model.fit_span(samples, 125.0)

# Ramps and their bank steps
# ----------------------------------------------------------------------------
def test_points_per_cycle_from_the_rusage_count():
    text = "Transient timepoints = 21000\nAccepted timepoints = 15000\nRejected timepoints = 6000\n"
    assert model.points_per_cycle(text, 1000 * T_REF) == pytest.approx(15.0)
    assert model.points_per_cycle(text, 2e-6, period=1e-9) == pytest.approx(7.5)


def test_points_per_cycle_needs_one_count_and_a_length():
    with pytest.raises(model.ModelError):
        model.points_per_cycle("Transient timepoints = 21000\n", 1e-6)
    with pytest.raises(model.ModelError):
        model.points_per_cycle("Accepted timepoints = 1\nAccepted timepoints = 2\n", 1e-6)
    with pytest.raises(model.ModelError):
        model.points_per_cycle("Accepted timepoints = 15000\n", 0.0)


def test_band_moves_keeps_the_last_line_of_each_time():
    # band 8 to 7 comes as four bit changes at one time
    band = record((0.0, 0), (1e-6, 8), (100e-6, 0), (100e-6, 15), (100e-6, 7), (300e-6, 7), (400e-6, 6))
    assert model.band_moves(band, 50e-6, 500e-6) == [(100e-6, 7), (400e-6, 6)]
    assert model.band_moves(band, 50e-6, 350e-6) == [(100e-6, 7)]
    assert model.band_moves(band, 150e-6, 350e-6) == []


def test_step_faults_direction_and_step_back():
    assert model.step_faults([(1e-3, 7)], 8, expected=-1) == []
    assert model.step_faults([(1e-3, 7), (1.5e-3, 6)], 8, expected=-1) == []
    assert model.step_faults([], 8, expected=0) == []
    assert model.step_faults([], 8, expected=-1) == ["no band step"]
    faults = model.step_faults([(1e-3, 9)], 8, expected=-1)
    assert len(faults) == 1 and "against the drift" in faults[0]
    assert model.step_faults([(1e-3, 5)], 4, expected=1) == []
    assert "against the drift" in model.step_faults([(1e-3, 3)], 4, expected=1)[0]


@pytest.mark.parametrize("expected", [-1, 0, 1])
def test_step_faults_catch_a_step_back_either_way(expected):
    down_up = model.step_faults([(1e-3, 7), (1.01e-3, 8)], 8, expected)
    up_down = model.step_faults([(1e-3, 9), (1.01e-3, 8)], 8, expected)
    for faults, first, second in ((down_up, 7, 8), (up_down, 9, 8)):
        backs = [fault for fault in faults if fault.startswith("step back")]
        assert backs == [f"step back: band 8 to {first} at 1000.00 us, then to {second} at 1010.00 us"]


def ramp_records(bands, lost=None, locks=None, divider=None, stop=300e-6):
    return {"band": bands, "lol": lost or [(0.0, 0)], "lock": locks or [(0.0, 0), (22e-6, 1)],
            "divider": locked_divider(stop) if divider is None else divider}


def test_ramp_judge_passes_one_step_the_right_way():
    records = ramp_records(record((0.0, 0), (1e-6, 8), (150e-6, 7)))
    faults, summary = model.ramp_judge(records, 45e-6, 290e-6, expected=-1, band=8)
    assert faults == []
    assert summary["steps"] == [(150e-6, 7)]
    assert summary["bands"] == (8, 7)
    assert summary["lol"] == 0 and summary["slips"] == 0
    assert summary["worst_ns"] == pytest.approx(0.8)


def test_ramp_judge_catches_missing_step_wrong_band_and_slip():
    records = ramp_records(record((0.0, 0), (1e-6, 9)))
    faults, _ = model.ramp_judge(records, 45e-6, 290e-6, expected=-1, band=8)
    assert "no band step" in faults
    assert any("search ended on band 9" in fault for fault in faults)
    divider = locked_divider(300e-6)
    slipped = ramp_records(record((0.0, 0), (1e-6, 8)), divider=numpy.delete(divider, 20000))
    assert model.ramp_judge(slipped, 45e-6, 290e-6)[1]["slips"] == 1


def test_ramp_judge_leaves_the_retry_after_a_loss_to_the_flags():
    bands = record((0.0, 0), (1e-6, 8), (150e-6, 7), (200e-6, 8), (201e-6, 12), (230e-6, 7))
    records = ramp_records(bands, lost=[(0.0, 0), (199e-6, 1)], locks=[(0.0, 0), (22e-6, 1), (199e-6, 0), (240e-6, 1)])
    faults, summary = model.ramp_judge(records, 45e-6, 290e-6, expected=-1, band=8)
    assert faults == []
    assert summary["lol"] == 2
    late = ramp_records(record((0.0, 0), (1e-6, 8)), locks=[(0.0, 0), (50e-6, 1)])
    assert model.ramp_judge(late, 45e-6, 290e-6, expected=-1)[0] == ["no lock before the ramp"]


def test_ramp_judge_needs_divider_edges_and_a_band_record():
    silent = ramp_records(record((0.0, 0), (1e-6, 8)), divider=numpy.array([20e-6, 30e-6]))
    with pytest.raises(model.ModelError):
        model.ramp_judge(silent, 45e-6, 290e-6)
    unrecorded = ramp_records(record((50e-6, 8)))
    with pytest.raises(model.ModelError):
        model.ramp_judge(unrecorded, 45e-6, 290e-6)


def test_mismatch_spread_known_answer():
    samples = [{"hi": value, "lo": 2 * value} for value in (1e-3, 2e-3, 3e-3, 4e-3)]
    spread = model.mismatch_spread(samples)
    assert spread["hi"] == pytest.approx(numpy.std([1, 2, 3, 4], ddof=1) * 1e-3)
    assert spread["lo"] == pytest.approx(2 * spread["hi"])
    with pytest.raises(model.ModelError):
        model.mismatch_spread(samples[:1])
    with pytest.raises(model.ModelError):
        model.mismatch_spread(samples + [{"hi": float("nan"), "lo": 0.0}])
    with pytest.raises((model.ModelError, KeyError)):
        model.mismatch_spread([{"hi": 1e-3}, {"hi": 2e-3}])
    # one offset for every seed: the mismatch never reached the runs
    with pytest.raises(model.ModelError):
        model.mismatch_spread([{"hi": 1e-3, "lo": value} for value in (1e-3, 2e-3, 3e-3)])


@pytest.mark.parametrize("sigma_hi, sigma_lo", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_opposed_offsets_pick_the_narrower_window(sigma_hi, sigma_lo):
    nominal = {"hi": 0.3e-3, "lo": 0.1e-3}
    offsets = model.opposed_offsets(nominal, {"hi": sigma_hi, "lo": sigma_lo})
    assert offsets["hi"] == pytest.approx(0.3e-3 - 3 * sigma_hi)
    assert offsets["lo"] == pytest.approx(0.1e-3 + 3 * sigma_lo)
    with pytest.raises(model.ModelError):
        model.opposed_offsets(nominal, {"hi": -1e-3, "lo": 1e-3})
    with pytest.raises(model.ModelError):
        model.opposed_offsets({"hi": float("nan"), "lo": 0.0}, {"hi": 1e-3, "lo": 1e-3})


WINDOW = {"vlo": 0.42, "vmid": 0.6, "vhi": 0.78}


@pytest.mark.parametrize("ratio, temps", [(26.0, (-40.0, 125.0)), (27.33, (125.0, -40.0))])
def test_edge_ramp_params_place_the_lock_and_make_up_the_drift(ratio, temps):
    offsets = {"hi": -3e-3, "lo": 3e-3}
    params = {"a0": f"{KNOWN['a0']:.10g}", "ct1": f"{KNOWN['ct1']:.10g}"}
    run, placed = model.edge_ramp_params(params, KNOWN, ratio, WINDOW, offsets, temps)
    fit = dict(KNOWN, a0=float(run["a0"]), ct1=float(run["ct1"]))
    at = lambda band, vtune, temp: float(model.vco_frequency(fit, band, vtune, temp)[0])
    start, end = temps
    band, target = placed["band"], ratio * model.F_REF

    # KNOWN slows as it warms: the rising ramp steps down a code, the falling one up
    assert placed["expected"] == (-1 if start < end else 1)
    neighbour = band + placed["expected"]
    here, there = at(band, 0.6, start), at(neighbour, 0.6, start)
    assert here == pytest.approx(placed["start_hz"], rel=1e-9)
    assert (target - here) * (there - here) > 0
    midpoint = 0.5 * (here + there)
    assert abs(target - midpoint) == pytest.approx(model.SEARCH_MARGIN * model.COUNT_HZ, rel=1e-3)
    assert abs(target - here) < abs(target - there) - 2 * model.COUNT_HZ

    # at the end the band at its window edge falls a quarter step short
    edge = 0.78 - 3e-3 if placed["expected"] < 0 else 0.42 + 3e-3
    short = placed["expected"] * (at(band, edge, end) - target)
    assert short == pytest.approx(model.REACH_SHARE * abs(there - here), rel=1e-3)
    assert placed["past_hz"] == pytest.approx(short, rel=1e-6)


def test_edge_ramp_params_add_nothing_to_a_large_drift():
    steep = dict(KNOWN, ct1=20 * KNOWN["ct1"])
    params = {"a0": f"{steep['a0']:.10g}", "ct1": f"{steep['ct1']:.10g}"}
    run, placed = model.edge_ramp_params(params, steep, 26.0, WINDOW, {"hi": 0.0, "lo": 0.0}, (-40.0, 125.0))
    assert placed["added_hz"] == 0.0
    assert float(run["ct1"]) == pytest.approx(steep["ct1"])
    assert placed["past_hz"] > model.REACH_SHARE * 30e6


def test_fit_vco_at_one_temperature_leaves_the_temperature_terms_out():
    names = tuple(name for name in model.VCO_NAMES if not name.startswith("ct"))
    flat = dict(KNOWN, ct1=0.0, ct2=0.0, ctv=0.0, ctb=0.0)
    points = [point for point in synthetic_points(flat) if point[2] == 27.0]
    params, worst = model.fit_vco(points, 0.6, 27.0, names=names)
    assert worst < 1e3
    for name in names:
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-12)
    assert all(params[name] == 0.0 for name in ("ct1", "ct2", "ctv", "ctb"))
    with pytest.raises(model.ModelError):
        model.fit_vco(points, 0.6, 27.0, names=(*names, "gain"))


def test_fit_vco_fails_on_points_that_cannot_fix_every_term():
    # Bands 0 and 15 alone cannot tell the four bank bits apart
    points = [point for point in synthetic_points(KNOWN) if point[0] in (0, 15)]
    with pytest.raises(model.ModelError, match="fix"):
        model.fit_vco(points, 0.6, 27.0, names=("a0", "bit0", "bit1", "cv1"))
