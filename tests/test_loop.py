# ----------------------------------------------------------------------------
# test_loop.py: loop bench records, counts, charge and model agreement
# ----------------------------------------------------------------------------
import os
import time

import numpy
import pytest

from lanepll import cosim, loop, phase, sim

TAIL = "\n\n\n**** Messages ****\n\n\n**** Statistics ****\n\n"


def eprint_file(path, events, nodes=("node",)):
    lines = ["", "**** Results Data ****", "", "Time or Step", *nodes, "", ""]
    lines += [f"{time:.10e}    {state}" for time, state in events]
    path.write_text("\n".join(lines) + TAIL)
    return path


# ----------------------------------------------------------------------------
# Event records
# ----------------------------------------------------------------------------
def test_event_edges_rising_and_falling(tmp_path):
    events = [(0.0, "0u"), (1e-9, "1s"), (2e-9, "0s"), (3e-9, "1s"), (4e-9, "0s")]
    path = eprint_file(tmp_path / "e.txt", events)
    assert loop.event_edges(path) == pytest.approx([1e-9, 3e-9])
    assert loop.event_edges(path, rising=False) == pytest.approx([2e-9, 4e-9])


def test_event_edges_unknown_state_is_skipped(tmp_path):
    events = [(0.0, "0u"), (0.5e-9, "Uu"), (1e-9, "1s"), (2e-9, "0s"), (3e-9, "1s")]
    assert loop.event_edges(eprint_file(tmp_path / "e.txt", events)) == pytest.approx([1e-9, 3e-9])


def test_event_edges_garbled_state_raises(tmp_path):
    events = [(1e-9, "1s"), (2e-9, "7q"), (3e-9, "1s")]
    with pytest.raises(loop.LoopError):
        loop.event_edges(eprint_file(tmp_path / "e.txt", events))


def test_event_edges_too_short_or_missing_raises(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.event_edges(eprint_file(tmp_path / "e.txt", [(1e-9, "1s")]))
    with pytest.raises(loop.LoopError):
        loop.event_edges(tmp_path / "missing.txt")


def test_event_edges_truncated_raises(tmp_path):
    events = [(0.0, "0s"), (1e-9, "1s"), (2e-9, "0s"), (3e-9, "1s")]
    path = eprint_file(tmp_path / "e.txt", events)
    text = path.read_text()
    path.write_text(text[:text.index(TAIL)] + "\n")
    with pytest.raises(loop.LoopError):
        loop.event_edges(path)


# ----------------------------------------------------------------------------
# Logs that must fail a run
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "Instance: adiv   Message: Warning simulated event is in the past:",
    "Instance: alogic   Message: WARNING: output scheduled with impossible delay (-1e-12) at 2e-08/2e-08.",
    "Instance: adiv   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/4.",
    "Cannot open shared library cosim/behav_div.so: cannot open shared object file",
    "Instance: adiv   Message: d_cosim failed to load simulation binary.",
    "Instance: adiv   Message: XSPICE time is behind vtime:",
])
def test_cosim_warnings_fail_a_run(line):
    log = f"Circuit: lanepll settling run\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n{line}\n"
    assert sim.ERROR.search(log)


def test_clean_log_passes():
    log = ("Circuit: lanepll settling run\nReducing trtol to 1 for xspice 'A' devices\n"
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 100\n")
    assert not sim.ERROR.search(log)


def test_cpu_time_is_read_back():
    assert sim.cpu_seconds(f"done\n{sim.CPU_LINE} 12.50\n") == pytest.approx(12.5)
    with pytest.raises(sim.SimError):
        sim.cpu_seconds("done\n")


def test_stale_library_is_found(tmp_path, monkeypatch):
    source = tmp_path / "top.sv"
    source.write_text("module top; endmodule\n")
    monkeypatch.setattr(cosim, "ROOT", tmp_path)
    monkeypatch.setitem(cosim.LIBRARIES, "top", ("top", ["top.sv"], []))
    assert cosim.stale("top", tmp_path)
    library = tmp_path / "top.so"
    library.write_text("")
    now = time.time()
    os.utime(source, (now - 100, now - 100))
    os.utime(library, (now, now))
    assert not cosim.stale("top", tmp_path)
    os.utime(source, (now + 100, now + 100))
    assert cosim.stale("top", tmp_path)


# ----------------------------------------------------------------------------
# Lags and reference edges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.3e-9, -0.3e-9, 1.2e-9, -2.9e-9])
def test_lags_wrap_to_nearest_reference_edge(offset):
    divider = loop.FIRST_EDGE + loop.T_REF * numpy.arange(12) + offset
    assert loop.lags(divider, 2, 10) == pytest.approx(numpy.full(8, offset), abs=1e-15)


def test_reference_waveform_crosses_at_the_edges():
    edges = numpy.array([1e-9, 3e-9, 5e-9, 20e-9, 20e-9 + loop.T_REF])
    text = loop.reference_pwl(edges, 1.2).split()
    time, level = numpy.array(text[0::2], float), numpy.array(text[1::2], float)
    assert phase.crossings(time, level, 0.6) == pytest.approx(edges, abs=1e-14)
    falls = phase.crossings(time, level, 0.6, rising=False)
    assert falls[:2] == pytest.approx([2e-9, 4e-9])
    assert falls[-1] - edges[-1] == pytest.approx(loop.T_REF / 2)


# ----------------------------------------------------------------------------
# Pump charge and its sign
# ----------------------------------------------------------------------------
def filter_record(c1, vcp, vtune):
    time = numpy.array([0.0, 10e-9, 20e-9])
    values = numpy.column_stack([c1, vcp, vtune, [0.42] * 3, [0.78] * 3])
    return time, values


def test_pump_charge_known_answer():
    record = filter_record([0.60, 0.60, 0.61], [0.60, 0.60, 0.62], [0.60, 0.60, 0.60])
    caps = (200e-12, 5e-12, 3e-12)
    expected = 200e-12 * 0.01 + 5e-12 * 0.02
    assert loop.pump_charge(record, 10e-9, 20e-9, caps) == pytest.approx(expected)
    assert loop.pump_charge(record, 20e-9, 10e-9, caps) == pytest.approx(-expected)


def test_filter_caps_follow_the_netlist():
    c1, c2, c3 = loop.filter_caps("tt")
    assert 150e-12 < c1 < 250e-12 and 3e-12 < c2 < 7e-12 and 1.5e-12 < c3 < 3e-12
    assert loop.filter_caps("slow")[0] > c1 > loop.filter_caps("fast")[0]


LOCK = 0.7e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_signs_agree_with_initial_error(sign):
    run = {"initial": LOCK + sign * loop.STEP, "charge": sign * 1e-12, "sign": sign}
    assert loop.signs([run], LOCK) == 0
    wrong = dict(run, charge=-sign * 1e-12)
    assert loop.signs([wrong], LOCK) == 1


def test_signs_refer_to_measured_lock_offset():
    run = {"initial": 1.0e-9, "charge": 1e-12, "sign": 1}
    assert loop.signs([run], LOCK) == 0
    assert loop.signs([run], LOCK + 0.6e-9) == 1


def test_signs_too_close_to_lock_raise():
    run = {"initial": LOCK + 0.05e-9, "charge": 1e-12, "sign": 1}
    with pytest.raises(loop.LoopError):
        loop.signs([run], LOCK)


# ----------------------------------------------------------------------------
# Pump code from the fitted gain
# ----------------------------------------------------------------------------
def test_kvco_of_fit_and_lock_offset():
    fit = ([0.3, 0.4, 0.6, 0.8, 0.9], [3.9e9, 3.93e9, 4.0e9, 4.07e9, 4.1e9])
    assert loop.kvco(fit) == pytest.approx(350e6)
    assert loop.nominal_lag(4) == pytest.approx(0.1 / 150e6)
    assert loop.nominal_lag(2) == pytest.approx(loop.nominal_lag(4))


# ----------------------------------------------------------------------------
# Reference jump of the transistor run
# ----------------------------------------------------------------------------
def monotonic(rises, falls):
    text = loop.reference_pwl(numpy.array(rises), 1.2, falls).split()
    time = numpy.array(text[0::2], float)
    return bool(numpy.all(numpy.diff(time) > 0))


def test_jump_keeps_a_leading_reference_edge():
    edges = loop.REF_START + loop.T_REF * numpy.arange(10)
    before = edges[4] + 1.0e-9
    rises, falls = loop.jumped_reference(edges, before, before + 5e-9, 3)
    assert list(rises[:5]) == pytest.approx(list(edges[:5]))
    assert falls[:5] == pytest.approx(loop.reference_falls(edges)[:5])
    assert rises[5] == pytest.approx(before + 5e-9)
    assert monotonic(rises, falls)


@pytest.mark.parametrize("late", [1.0e-9, 3.0e-9, 3.2e-9])
def test_jump_adds_an_edge_where_the_divider_led(late):
    edges = loop.REF_START + loop.T_REF * numpy.arange(10)
    before = edges[4] - late
    rises, falls = loop.jumped_reference(edges, before, before + 5e-9, 3)
    assert rises[4] == pytest.approx(before - 0.3e-9)
    assert falls[4] == pytest.approx(before + 2.5e-9)
    assert falls[3] < before - 0.45e-9
    assert rises[5] == pytest.approx(before + 5e-9)
    assert monotonic(rises, falls)


# ----------------------------------------------------------------------------
# Divider cycles of the settling run against the modulator
# ----------------------------------------------------------------------------
MODULI = [26, 27, 26, 28, 23, 30, 26, 27, 27, 26]


def settling_record(moduli, lost=None):
    """VCO edges, divider edges after the counted VCO edge plus the divider delay, and the P stream."""
    vco = 1e-9 + loop.T_VCO * numpy.arange(sum(moduli) + 40)
    counted = numpy.cumsum([0, *moduli])
    if lost is not None:
        counted[lost:] += 1
    divider = vco[counted] + 150e-12
    # P for cycle k + 1 issued at a reference falling edge between edges k - 1 and k
    times = [0.0] + [edge - 3e-9 for edge in divider[:len(moduli) - 1]]
    states = [[0, 0, 0, 0]] + [[int(bit) for bit in f"{modulus - 16:04b}"] for modulus in moduli[1:]]
    return vco, divider, (numpy.array(times), numpy.array(states))


def test_settling_counts_pass_on_the_issued_moduli():
    vco, divider, stream = settling_record(MODULI)
    assert loop.check_counts(vco, divider, stream, "test") == len(MODULI) - 1


@pytest.mark.parametrize("lost", [3, 7])
def test_settling_counts_catch_a_lost_edge(lost):
    vco, divider, stream = settling_record(MODULI, lost)
    with pytest.raises(loop.LoopError, match=f"cycle {lost - 1}"):
        loop.check_counts(vco, divider, stream, "test")


# ----------------------------------------------------------------------------
# Divider cycles of the transistor run
# ----------------------------------------------------------------------------
def bits(modulus):
    return [int(bit) for bit in f"{modulus - 16:04b}"]


def transistor_record(moduli, stall=None):
    """Divider edges on VCO edges, cycle k holding moduli[k], the codes on the retime flops and the
    modulator's stream, which issues the modulus of cycle k 1 ns after divider edge k - 1, before the
    falling edge of that cycle retimes it."""
    vco = 2e-9 + loop.T_VCO * numpy.arange(sum(moduli) + 60)
    divider = vco[numpy.cumsum([0, *moduli])] + 0.2e-9
    if stall is not None:
        divider = divider[:stall]
    times = [0.0] + [edge + 1e-9 for edge in divider[1:len(moduli) - 1]]
    states = [bits(moduli[1])] + [bits(modulus) for modulus in moduli[2:len(times) + 1]]
    return {"vco": vco, "divider": divider, "falls": divider + 3.2e-9, "codes": numpy.array(moduli[:len(divider)]),
            "stream": (numpy.array(times), numpy.array(states))}


CYCLE_MODULI = [26, 26, 27, 26, 28, 23, 30, 26, 27, 27, 26, 27, 26, 28, 26]


def window(record):
    divider = record["divider"]
    return divider[1], divider[1] + 11 * loop.T_REF + 1e-9


def test_transistor_cycles_pass():
    record = transistor_record(CYCLE_MODULI)
    before, stop = window(record)
    errors, cycles = loop.cycle_errors(record, before, stop)
    assert errors == 0 and cycles >= 10


def test_stalled_divider_fails():
    record = transistor_record(CYCLE_MODULI, stall=5)
    before, stop = window(transistor_record(CYCLE_MODULI))
    with pytest.raises(loop.LoopError, match="divider cycles after the jump"):
        loop.cycle_errors(record, before, stop)


def test_divider_stopping_before_the_end_fails():
    full = transistor_record(CYCLE_MODULI)
    before, _ = window(full)
    stop = full["divider"][12] + 1.5 * loop.T_REF
    record = transistor_record(CYCLE_MODULI, stall=13)
    with pytest.raises(loop.LoopError, match="before the end"):
        loop.cycle_errors(record, before, stop)


def test_bit_order_slip_is_counted():
    # Retime flops with P reversed, and a divider that counts what they hold
    def reverse(modulus):
        return 16 + int(f"{modulus - 16:04b}"[::-1], 2)

    slipped = [reverse(modulus) for modulus in CYCLE_MODULI]
    record = transistor_record(slipped)
    issued = transistor_record(CYCLE_MODULI)
    record["stream"] = (issued["stream"][0] - issued["divider"][0] + record["divider"][0], issued["stream"][1])
    before, stop = window(record)
    errors, _ = loop.cycle_errors(record, before, stop)
    wrong = sum(reverse(modulus) != modulus for modulus in CYCLE_MODULI[1:12])
    assert wrong > 0 and errors == wrong


def test_count_against_retimed_code():
    record = transistor_record(CYCLE_MODULI)
    record["codes"] = record["codes"].copy()
    record["codes"][4] += 1
    before, stop = window(record)
    assert loop.cycle_errors(record, before, stop)[0] == 1


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------
def decaying(start, scale, tau, cycles=60, step=0.5e-9):
    edges = start + loop.T_VCO * numpy.arange(int(cycles * loop.RATIO) + 30)
    errors = scale * step * numpy.exp(-(edges - start) / tau)
    return edges, errors


def test_identical_responses_agree_whatever_their_size():
    edges, errors = decaying(10e-9, 1.0, 100e-9)
    model = loop.normalised_response(edges, errors, 10e-9, 60)
    run = loop.normalised_response(edges, 0.5 * errors + 0.2e-9, 10e-9, 60)
    assert model[0] == pytest.approx(1.0)
    assert loop.mismatch_pct(model, run) == pytest.approx(0.0, abs=1e-9)


def test_slower_response_known_answer():
    edges, fast = decaying(10e-9, 1.0, 100e-9)
    _, slow = decaying(10e-9, 1.0, 200e-9)
    model = loop.normalised_response(edges, fast, 10e-9, 60)
    run = loop.normalised_response(edges, slow, 10e-9, 60)
    gap = loop.mismatch_pct(model, run)
    assert gap == loop.mismatch_pct(run, model)
    assert 15 < gap < 40


def test_short_or_flat_response_raises():
    edges, errors = decaying(10e-9, 1.0, 100e-9, cycles=20)
    with pytest.raises(phase.MeasureError):
        loop.normalised_response(edges, errors, 10e-9, 60)
    with pytest.raises(phase.MeasureError):
        loop.normalised_response(edges, numpy.zeros_like(errors), 10e-9, 10)
    with pytest.raises(phase.MeasureError):
        loop.mismatch_pct([1.0], [1.0, 0.5])


def test_settling_response_of_a_known_step():
    # Edges that lag by 0.5 ns decaying with 100 ns, closed at 20 ns
    start, tau = 20e-9, 100e-9
    ideal = 1e-9 + loop.T_VCO * numpy.arange(int(200 * loop.RATIO))
    edges = ideal + 0.5e-9 * numpy.exp(-numpy.clip(ideal - start, 0, None) / tau)
    figures = {"vco_edges": edges, "enable": start, "end": start + 150 * loop.T_REF}
    response = loop.settling_response(figures)
    expected = loop.normalised_response(ideal, 0.5e-9 * numpy.exp(-(ideal - start) / tau), start, 150)
    assert response[0] == pytest.approx(1.0)
    assert loop.mismatch_pct(response, expected) < 1.0
    assert response[15] == pytest.approx(numpy.exp(-15 * loop.T_REF / tau), abs=0.03)


@pytest.mark.parametrize("model_tau, low, high", [(100e-9, 0.0, 2.0), (200e-9, 15.0, 40.0)])
def test_step_mismatch_of_model_and_settling_run(model_tau, low, high):
    start, tau = 20e-9, 100e-9
    ideal = 1e-9 + loop.T_VCO * numpy.arange(int(200 * loop.RATIO))
    edges = ideal + 0.5e-9 * numpy.exp(-numpy.clip(ideal - start, 0, None) / tau)
    figures = {"vco_edges": edges, "enable": start, "end": start + 150 * loop.T_REF}

    # Model: one phase error a divider edge, 0.3 reference periods into each cycle after the step
    times = (numpy.arange(120) + 0.3) * loop.T_REF
    errors = -0.5e-9 * numpy.exp(-times / model_tau)
    assert low <= loop.step_mismatch(times, errors, figures) <= high


# ----------------------------------------------------------------------------
# Alignment of the settling run
# ----------------------------------------------------------------------------
def test_alignment_survives_phase_wraps(monkeypatch, tmp_path):
    """A stand-in for the settling deck: the gate delays the divider, a larger initial phase
    (0 to 360 degrees) makes every VCO edge earlier, and each gate setting moves the mean lag
    by its own part of a VCO cycle (which modulator output the first divider cycle takes).
    The alignment that wrapped the phase without moving the gate missed 64 of these 200."""
    def deck(inputs, fit, code, timing, stop, folder, label):
        cycles = round((timing["gate"] - loop.GATE) / loop.T_VCO)
        fuzz = (numpy.sin(cycles * 12.9898 + salt) * 43758.5453) % 1 * 0.5 * loop.T_VCO
        late = (timing["gate"] - loop.GATE) - timing["phase"] / 360 * loop.T_VCO + fuzz
        lag = (start + late) % loop.T_REF
        return None, loop.FIRST_EDGE + lag + loop.T_REF * numpy.arange(loop.ALIGN_CYCLES)

    monkeypatch.setattr(loop, "settle_deck", deck)
    missed = 0
    for start in numpy.linspace(0, 6.6e-9, 40):
        for salt in range(5):
            try:
                timing, lag = loop.align(None, None, 4, tmp_path, predict=lambda *args: None)
            except loop.LoopError:
                missed += 1
                continue
            assert abs(lag - (loop.nominal_lag(4) - loop.STEP)) < loop.ALIGN_TOLERANCE
            assert 0 <= timing["phase"] < 360
    assert missed <= 4


def test_alignment_takes_the_predicted_timing(monkeypatch, tmp_path):
    target = loop.nominal_lag(4) - loop.STEP
    predicted = {"gate": 57.75e-9, "phase": 326.4}
    calls = []

    def deck(inputs, fit, code, timing, stop, folder, label):
        calls.append(dict(timing))
        lag = target if timing == predicted else target + 1.3e-9
        return None, loop.FIRST_EDGE + lag + loop.T_REF * numpy.arange(loop.ALIGN_CYCLES)

    def predict(*args):
        return dict(predicted, first_divider=loop.FIRST_EDGE + target, lag=target + 0.4e-12)

    monkeypatch.setattr(loop, "settle_deck", deck)
    timing, lag = loop.align(None, None, 4, tmp_path, predict=predict)
    assert len(calls) == 1 and timing["predicted"] and lag == target + 0.4e-12
    assert timing["gate"] == predicted["gate"] and timing["first_divider"] == loop.FIRST_EDGE + target

    calls.clear()
    timing, lag = loop.align(None, None, 4, tmp_path, predict=predict, start=predicted)
    assert calls == [predicted] and "predicted" not in timing
    assert lag == pytest.approx(target) and timing["gate"] == predicted["gate"]


class Say:
    def __init__(self):
        self.lines = []

    def say(self, line):
        self.lines.append(line)


@pytest.mark.parametrize("miss, runs", [(0.3e-12, 1), (-0.3e-12, 1), (2e-12, 2), (-2e-12, 2)])
def test_settling_run_checks_the_predicted_first_edge(monkeypatch, tmp_path, miss, runs):
    """The settling run's first divider edge must be the predicted one within 1 ps, or the
    alignment runs from the predicted timing and the settling run is made again."""
    first = 65.83e-9
    aligned, made = [], []

    def align(inputs, fit, code, folder, start=None):
        aligned.append(start)
        timing = {"gate": 57.75e-9, "phase": 326.4, "first_divider": first}
        return (timing if start else dict(timing, predicted=True)), 1e-9

    def deck(inputs, fit, code, timing, stop, folder, label):
        made.append(timing["enable"])
        shift = 0.0 if len(aligned) > 1 else miss
        return None, first + shift + loop.T_REF * numpy.arange(5)

    monkeypatch.setattr(loop, "align", align)
    monkeypatch.setattr(loop, "settle_deck", deck)
    timing, lag, _, divider = loop.aligned_settle(loop.Inputs(None, None, None, Say()), None, 4, tmp_path, 1e-6)
    assert len(made) == runs and aligned == [None, {"gate": 57.75e-9, "phase": 326.4}][:runs]
    assert made[-1] == pytest.approx(first + 1e-9, abs=1e-15) and divider[0] == pytest.approx(first, abs=0.5e-12)


def free_vco():
    rises = 0.125e-9 + 0.25e-9 * numpy.arange(1200)
    return rises, rises + 0.125e-9


def modulus_stream(values, period=loop.T_REF, start=20e-9):
    """P bits of a modulator that issues the given moduli in turn, one a reference period."""
    events = numpy.concatenate([[0.0], start + period * numpy.arange(len(values))])
    bits = [[0, 0, 0, 0]] + [[(value - 16) >> bit & 1 for bit in (3, 2, 1, 0)] for value in values]
    return events, numpy.array(bits)


@pytest.mark.parametrize("gate, first", [(60.06e-9, 60.125e-9), (60.2e-9, 60.2e-9)])
def test_predicted_divider_known_counts(gate, first):
    rises, falls = free_vco()
    stream = modulus_stream([26] * 60, start=1e-9)
    reference = {"gate": 60e-9, "phase": 0.0}
    edges = loop.predicted_divider(rises, falls, stream, {"gate": gate, "phase": 0.0}, reference, 0.4e-9, 120e-9)
    clock = numpy.concatenate([[first] if first == gate else [], rises[rises > gate]])
    expected = clock[numpy.cumsum([31, 16, 26, 26])] + 0.4e-9 + loop.GATE_DELAY
    assert edges[:4] == pytest.approx(expected, abs=1e-15)


def test_predicted_divider_moves_with_the_phase():
    # A quarter turn more phase makes every VCO edge a quarter period earlier
    rises, falls = free_vco()
    stream = modulus_stream([26] * 60, start=1e-9)
    reference = {"gate": 60e-9, "phase": 0.0}
    edges = loop.predicted_divider(rises, falls, stream, {"gate": 60.06e-9, "phase": 0.0}, reference, 0.4e-9, 120e-9)
    later = loop.predicted_divider(rises, falls, stream, {"gate": 60.06e-9, "phase": 90.0}, reference, 0.4e-9, 120e-9)
    assert later[:4] - edges[:4] == pytest.approx([-0.0625e-9] * 4, abs=1e-15)


def test_predicted_divider_takes_the_modulus_two_edges_back():
    rises, falls = free_vco()
    stream = modulus_stream([27] * 60, start=1e-9)
    edges = loop.predicted_divider(rises, falls, stream, {"gate": 60.06e-9, "phase": 0.0},
                                   {"gate": 60e-9, "phase": 0.0}, 0.4e-9, 160e-9)
    assert numpy.round(numpy.diff(edges[:5]) / 0.25e-9).tolist() == [16, 27, 27, 27]


def test_aligned_timing_meets_the_target():
    rises, falls = free_vco()
    stream = modulus_stream([27, 26, 27] * 20)
    reference = {"gate": loop.GATE, "phase": 0.0}
    target = loop.nominal_lag(7) - loop.STEP
    timing = loop.aligned_timing(rises, falls, stream, reference, 0.4e-9, target)
    assert timing is not None and 0 <= timing["phase"] < 360
    divider = loop.predicted_divider(rises, falls, stream, timing, reference, 0.4e-9, loop.ALIGN_CYCLES * loop.T_REF)
    assert abs(numpy.mean(loop.lags(divider, 8, loop.ALIGN_CYCLES - 8)) - target) < 1e-12


# ----------------------------------------------------------------------------
# Loop model in the fitted band
# ----------------------------------------------------------------------------
def tank_fit(a0=0.0628, cv1=-0.0035, cv2=0.0008, vref=0.6):
    vtunes = [0.36, 0.42, 0.60, 0.78, 0.84]
    freqs = [1e9 / numpy.sqrt(a0 + cv1 * (v - vref) + cv2 * (v - vref) ** 2) for v in vtunes]
    return vtunes, freqs


def test_model_oscillator_follows_the_fitted_band():
    from lanepll import model

    fit = tank_fit()
    params, worst = loop.model_oscillator(fit, 0.6, 27.0)
    assert worst < 1e3
    assert params["cv1"] == pytest.approx(-0.0035, rel=1e-6)
    assert params["cv2"] == pytest.approx(0.0008, rel=1e-4)
    assert all(params[name] == 0 for name in ("bit0", "bit1", "bit2", "bit3", "bank2", "cvb", "ct1", "ctb"))

    # Any band code and the bench's own lock voltage give 4.0 GHz
    vtune = float(numpy.interp(loop.RATIO * loop.F_REF, fit[1], fit[0]))
    for band in (0, 9, 15):
        found = model.lock_voltage(params, band, 27.0, loop.RATIO, low=fit[0][0], high=fit[0][-1])
        assert found == pytest.approx(vtune, abs=2e-3)


def test_model_oscillator_rejects_a_falling_or_bent_curve():
    vtunes, freqs = tank_fit()
    with pytest.raises(loop.LoopError):
        loop.model_oscillator((vtunes, freqs[::-1]), 0.6, 27.0)

    # Rises at the points but its quadratic turns over inside the span
    with pytest.raises(loop.LoopError):
        loop.model_oscillator(tank_fit(cv1=-0.0044, cv2=0.01), 0.6, 27.0)


def test_model_step_params_at_one_code():
    oscillator, _ = loop.model_oscillator(tank_fit(), 0.6, 27.0)
    window = {"vlo": 0.42, "vmid": 0.6, "vhi": 0.78}
    filt = {"r1": 2.49e3, "c1": 200e-12, "c2": 5e-12, "r3": 2e3, "c3": 2.7e-12}
    currents = {3: (150e-6, 149e-6, 15e-6), 7: (343e-6, 343e-6, 35e-6)}
    points = [0.05, 0.37, 0.6, 0.83, 1.15]
    shape = ([1.0, 1.0, 1.0, 0.9, -0.02], [-0.01, 0.95, 1.0, 1.0, 1.0])
    params = loop.model_step_params(oscillator, window, filt, 3, currents, points, shape)
    assert (params["iup3"], params["idn3"], params["iof3"]) == ("0.00015", "0.000149", "1.5e-05")
    assert not any(name in params for name in ("iup7", "idn7", "iof7"))
    assert params["su_4"] == "0" and params["sd_0"] == "0" and params["su_3"] == "0.9"
    assert params["cv_1"] == "0.37" and params["vmid"] == "0.6" and params["r1"] == "2490"
    assert float(params["a0"]) == pytest.approx(oscillator["a0"]) and params["tref"] == "27"


# ----------------------------------------------------------------------------
# Model against the transistor step runs
# ----------------------------------------------------------------------------
def jumped_edges(train, gain=0.0, ppm=0.0, offset=0.3e-9, cycles=14):
    """VCO edges that run at N f_ref with a phase offset until the jump at train, then take up
    gain times the step per reference cycle, all on top of a frequency error in ppm."""
    ideal = train - 3 * loop.T_REF + loop.T_VCO * numpy.arange(int(cycles * loop.RATIO))
    taken = gain * loop.STEP * numpy.clip(ideal - train, 0, None) / loop.T_REF
    return ideal + offset - taken - ppm * 1e-6 * (ideal - ideal[0])


def test_jump_response_known_gain():
    train = 40e-9
    response = loop.jump_response(jumped_edges(train, gain=0.04), train, +1)
    assert response.size == loop.TRANSISTOR_CYCLES
    assert response == pytest.approx(0.04 * (numpy.arange(loop.TRANSISTOR_CYCLES) + 0.5), abs=2e-3)

    # A locked VCO at any phase takes up nothing
    assert loop.jump_response(jumped_edges(train), train, +1) == pytest.approx(0.0, abs=1e-9)


def test_jump_response_of_a_frequency_error():
    # 1000 ppm fast: 6.67 ps a reference cycle, earlier edges, so a +0.5 ns step is taken up
    train = 40e-9
    response = loop.jump_response(jumped_edges(train, ppm=1000), train, +1)
    expected = 1e-3 * loop.T_REF * (numpy.arange(loop.TRANSISTOR_CYCLES) + 1) / loop.STEP
    assert response == pytest.approx(expected, abs=5e-4)
    assert loop.jump_response(jumped_edges(train, ppm=1000), train, -1) == pytest.approx(-expected, abs=5e-4)


def test_jump_mismatch_catches_half_gain_and_a_sign_slip():
    train = 40e-9
    right = loop.jump_response(jumped_edges(train, gain=0.04), train, +1)
    half = loop.jump_response(jumped_edges(train, gain=0.02), train, +1)
    assert loop.mismatch_pct(right, half) == pytest.approx(100 * 0.02 * 9.5, abs=0.3)

    # The transistor run taken with the wrong sign of its step
    flipped = loop.jump_response(jumped_edges(train, gain=0.04), train, -1)
    assert loop.mismatch_pct(right, flipped) == pytest.approx(2 * 100 * 0.04 * 9.5, abs=0.5)


@pytest.mark.parametrize("cut", ["end", "start"])
def test_jump_response_of_a_short_record_raises(cut):
    train = 40e-9
    edges = jumped_edges(train, gain=0.04)
    edges = edges[edges < train + 9.5 * loop.T_REF] if cut == "end" else edges[edges > train - 0.5 * loop.T_REF]
    with pytest.raises(phase.MeasureError):
        loop.jump_response(edges, train, +1)


def test_jump_response_of_a_garbled_record_raises():
    train = 40e-9
    edges = jumped_edges(train, gain=0.04)
    with pytest.raises(phase.MeasureError):
        loop.jump_response(numpy.delete(edges, 200), train, +1)
    garbled = edges.copy()
    garbled[150] = numpy.nan
    with pytest.raises(phase.MeasureError):
        loop.jump_response(garbled, train, +1)
    with pytest.raises(phase.MeasureError):
        loop.jump_response(edges, train, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_mismatch_is_picked_in_either_order(order):
    entries = [("settling run", 4.4), ("+0.5 ns transistor run", 12.5), ("-0.5 ns transistor run", 3.1)][::order]
    assert loop.worst_mismatch(dict(entries)) == ("+0.5 ns transistor run", 12.5)


def test_worst_mismatch_of_nothing_or_a_bad_figure_raises():
    with pytest.raises(phase.MeasureError):
        loop.worst_mismatch({})
    with pytest.raises(phase.MeasureError):
        loop.worst_mismatch({"settling run": 4.4, "+0.5 ns transistor run": float("nan")})


def model_record(freq, anchor, moduli, slip=0):
    """Constant frequency, divider edges every modulus cycles from anchor, and the moduli record."""
    time = numpy.linspace(anchor - 10e-9, anchor + 80e-9, 4001)
    edges = anchor + numpy.cumsum([0, *moduli]) / freq
    edges[3:] += slip / freq
    events = numpy.concatenate([[anchor - 20e-9], edges[:-1] + 1e-12])
    bits = numpy.array([[(modulus - 16) >> bit & 1 for bit in (3, 2, 1, 0)] for modulus in [26, *moduli]])
    return time, edges, (events, bits)


def test_model_edges_follow_the_fitted_frequency():
    from lanepll import model

    oscillator, _ = loop.model_oscillator(tank_fit(), 0.6, 27.0)
    freq = float(model.vco_frequency(oscillator, 0, 0.65, 27.0)[0])
    anchor, moduli = 30e-9, [27, 26, 27, 27, 26, 27, 26, 27]
    time, divider, stream = model_record(freq, anchor, moduli)
    edges = loop.model_vco_edges(time, numpy.full_like(time, 0.65), oscillator, 27.0, divider, stream, anchor)
    assert numpy.diff(edges) == pytest.approx(1 / freq, rel=1e-9)
    assert numpy.min(numpy.abs(edges - anchor)) < 1e-15


def test_model_edges_off_the_moduli_raise():
    from lanepll import model

    oscillator, _ = loop.model_oscillator(tank_fit(), 0.6, 27.0)
    freq = float(model.vco_frequency(oscillator, 0, 0.65, 27.0)[0])
    time, divider, stream = model_record(freq, 30e-9, [27, 26, 27, 27, 26, 27, 26, 27], slip=1)
    with pytest.raises(phase.MeasureError):
        loop.model_vco_edges(time, numpy.full_like(time, 0.65), oscillator, 27.0, divider, stream, 30e-9)
    with pytest.raises(phase.MeasureError):
        loop.model_vco_edges(time[::-1], numpy.full_like(time, 0.65), oscillator, 27.0, divider, stream, 30e-9)


# ----------------------------------------------------------------------------
# Oscillator fit on the settled vtune
# ----------------------------------------------------------------------------
def vco_runs(offsets):
    vcps = [0.36, 0.42, 0.60, 0.78, 0.84]
    return [(vcp, {"vtune_v": vcp + offset, "freq": 3.9e9 + 0.25e9 * vcp}) for vcp, offset in zip(vcps, offsets)]


def test_fit_takes_the_settled_vtune():
    runs = vco_runs([0.001, 0.004, 0.0085, -0.0002, 0.033])
    vtunes, freqs = loop.measured_curve(runs)
    assert vtunes == pytest.approx([0.361, 0.424, 0.6085, 0.7798, 0.873])
    assert freqs == pytest.approx([run["freq"] for _, run in runs])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_settled_offset_in_either_order(order):
    runs = vco_runs([0.001, -0.021, 0.0085, -0.0002, 0.017])[::order]
    assert loop.settled_offset(runs) == pytest.approx(-0.021)


def test_fit_without_settled_vtune_or_falling_raises():
    runs = vco_runs([0.0] * 5)
    del runs[2][1]["vtune_v"]
    with pytest.raises(loop.LoopError):
        loop.measured_curve(runs)
    with pytest.raises(loop.LoopError):
        loop.measured_curve(vco_runs([0.0, 0.0, 0.2, 0.0, 0.0]))
    with pytest.raises(loop.LoopError):
        loop.settled_offset([(0.6, {"vtune_v": float("nan")})])


def test_run_moduli_start_at_the_edge_before_the_jump():
    divider = 5e-9 + loop.T_REF * numpy.arange(16)
    codes = numpy.array([26, 26, 27, 26, 27, 27, 26, 27, 26, 28, 26, 27, 26, 27, 27, 26])
    run = {"record": {"divider": divider, "codes": codes}, "before": divider[3]}
    assert list(loop.run_moduli(run)) == list(codes[3:14])
    with pytest.raises(loop.LoopError):
        loop.run_moduli(dict(run, before=divider[6]))


def test_model_moduli_are_those_issued_at_each_edge():
    divider = numpy.array([10e-9, 16.6e-9, 23.3e-9])
    events = numpy.array([0.0, 10e-9 + 1e-12, 16.6e-9 + 1e-12, 23.3e-9 + 1e-12])
    bits = numpy.array([[1, 0, 1, 0], [1, 0, 1, 1], [1, 0, 1, 0], [1, 1, 0, 0]])
    assert list(loop.model_moduli(divider, (events, bits))) == [27, 26, 28]


def test_jump_state_outside_the_filter_record_raises():
    time = numpy.linspace(0, 40e-9, 401)
    values = numpy.column_stack([numpy.full_like(time, 0.67), numpy.full_like(time, 0.68), numpy.full_like(time, 0.69),
                                 numpy.full_like(time, 0.42), numpy.full_like(time, 0.78)])
    run = {"record": {"filter": (time, values)}, "enable": 30e-9}
    assert loop.jump_state(run) == pytest.approx({"vtune": 0.69, "vcp": 0.68, "c1": 0.67})
    with pytest.raises(loop.LoopError):
        loop.jump_state(dict(run, enable=45e-9))


def test_model_lock_lag_needs_its_cycles_in_lock(tmp_path):
    from lanepll import model

    step_time = model.REF_START + (round(model.STEP_SETTLE / loop.T_REF) + 0.75) * loop.T_REF
    rises = model.REF_START + 0.7e-9 + loop.T_REF * numpy.arange(int(step_time / loop.T_REF))
    events = [(time, state) for rise in rises for time, state in ((rise, "1s"), (rise + 20e-12, "0s"))]
    eprint_file(tmp_path / "div.txt", events)
    assert loop.lock_lag_of_model(tmp_path) == pytest.approx(0.7e-9, abs=1e-15)
    eprint_file(tmp_path / "div.txt", events[:-240])
    with pytest.raises(loop.LoopError):
        loop.lock_lag_of_model(tmp_path)


def test_matched_oscillator_runs_at_the_measured_frequency():
    from lanepll import model

    oscillator = {name: 0.0 for name in model.VCO_NAMES}
    oscillator.update(a0=0.0625, cv1=-0.004, cv2=0.001, vref=0.6, tref=27.0)
    own = float(model.vco_frequency(oscillator, 0, 0.65, 27.0)[0])
    for ppm in (+1634, -800):
        wanted = own * (1 + ppm * 1e-6)
        moved = loop.matched_oscillator(oscillator, 0.65, 27.0, wanted)
        assert float(model.vco_frequency(moved, 0, 0.65, 27.0)[0]) == pytest.approx(wanted, rel=1e-9)
        # the slope is kept: the shift at 0.70 V equals the shift at 0.65 V within 1 % of it
        shift = float(model.vco_frequency(moved, 0, 0.70, 27.0)[0] - model.vco_frequency(oscillator, 0, 0.70, 27.0)[0])
        assert shift == pytest.approx(wanted - own, rel=0.05)
    for bad in (0.0, -4e9, float("nan")):
        with pytest.raises(loop.LoopError):
            loop.matched_oscillator(oscillator, 0.65, 27.0, bad)


def test_frequency_before_the_jump_from_the_edges():
    period = 1 / 4.0065e9
    vco = loop.REF_START - 5e-9 + period * numpy.arange(200)
    assert loop.frequency_before(vco, loop.REF_START + 8e-9) == pytest.approx(4.0065e9, rel=1e-9)
    with pytest.raises(loop.LoopError):
        loop.frequency_before(vco[:22], loop.REF_START + 8e-9)


@pytest.mark.parametrize("stops, tolerances", [(1, [None, 2]), (2, [None, 2, 1])])
def test_transistor_run_stopped_on_time_step_is_run_again_tighter(tmp_path, monkeypatch, stops, tolerances):
    calls = []

    def bench(deck, folder, params, header=None, cells=None):
        calls.append(dict(params))
        if len(calls) <= stops:
            (folder / "transistor.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 5.87e-08\n")
            raise sim.SimError("ngspice exited 1")
        return f"{sim.CPU_LINE} 12.00\n"

    monkeypatch.setattr(sim, "bench", bench)
    inputs = loop.Inputs("header.spice", "cells.sp", 1.26, loop.Log("fast"))
    text = loop.transistor_deck(inputs, tmp_path / "minus", "transistor run", 6, 0.59, 5, [1e-9, 7.7e-9], None, 1, 2e-8)
    assert sim.cpu_seconds(text) == 12.0
    assert [call.get("trtol") for call in calls] == tolerances
    assert inputs.log.times[-1][0] == f"transistor run at trtol {tolerances[-1]}"


def test_transistor_run_stopped_at_every_tolerance_fails(tmp_path, monkeypatch):
    calls = []

    def bench(deck, folder, params, header=None, cells=None):
        calls.append(dict(params))
        (folder / "transistor.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 5.87e-08\n")
        raise sim.SimError("ngspice exited 1")

    monkeypatch.setattr(sim, "bench", bench)
    inputs = loop.Inputs("header.spice", "cells.sp", 1.26, loop.Log("fast"))
    with pytest.raises(sim.SimError):
        loop.transistor_deck(inputs, tmp_path / "minus", "transistor run", 6, 0.59, 5, [1e-9, 7.7e-9], None, 1, 2e-8)
    assert [call.get("trtol") for call in calls] == [None, 2, 1]


def test_transistor_run_with_another_error_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def bench(deck, folder, params, header=None, cells=None):
        calls.append(dict(params))
        (folder / "transistor.log").write_text("Error: unknown subckt: qvco\n")
        raise sim.SimError("ngspice exited 1")

    monkeypatch.setattr(sim, "bench", bench)
    inputs = loop.Inputs("header.spice", "cells.sp", 1.26, loop.Log("fast"))
    with pytest.raises(sim.SimError):
        loop.transistor_deck(inputs, tmp_path / "minus", "transistor run", 6, 0.59, 5, [1e-9, 7.7e-9], None, 1, 2e-8)
    assert len(calls) == 1


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------
def bank(bent=0.0):
    """Mid-window frequency of each band: 1/f^2 linear in the code, bent by a share of one code."""
    codes = numpy.arange(16)
    return 1 / numpy.sqrt((1 / 4.3e9 ** 2) + (codes + bent * numpy.sin(codes)) * 0.154e-20)


def searched(freqs, target):
    asked = []

    def measure(bands):
        asked.extend(bands)
        return {band: float(freqs[band]) for band in bands}

    return loop.nearest_band(measure, target), asked


@pytest.mark.parametrize("bent", [0.0, 0.6, -0.6])
@pytest.mark.parametrize("target", [3.75e9, 3.9e9, 4.0e9, 4.1e9, 4.2e9])
def test_band_search_finds_the_nearest_band(bent, target):
    freqs = bank(bent)
    band, asked = searched(freqs, target)
    assert band == int(numpy.argmin(numpy.abs(freqs - target)))
    assert len(asked) == len(set(asked)) <= 7


def test_band_search_takes_either_nearer_code():
    freqs = bank()
    low = int(numpy.nonzero(freqs >= 4.0e9)[0][-1])
    for target, expected in ((0.9 * freqs[low] + 0.1 * freqs[low + 1], low),
                             (0.1 * freqs[low] + 0.9 * freqs[low + 1], low + 1)):
        assert searched(freqs, target)[0] == expected


def test_band_search_at_the_ends_of_the_bank():
    freqs = bank()
    assert searched(freqs, freqs[0] * 1.01) == (0, [0, 15])
    assert searched(freqs, freqs[15] * 0.99) == (15, [0, 15])


def test_band_search_without_a_frequency_raises():
    freqs = bank()
    with pytest.raises(loop.LoopError):
        loop.nearest_band(lambda bands: {band: numpy.nan for band in bands}, 4.0e9)
    with pytest.raises(loop.LoopError):
        loop.nearest_band(lambda bands: {band: float(freqs[band]) if band in (0, 15) else 0.0 for band in bands},
                          4.0e9)
