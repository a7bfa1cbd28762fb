# ----------------------------------------------------------------------------
# test_loop.py: edge records, lags, charge and sign of the loop bench
# ----------------------------------------------------------------------------
import numpy
import pytest

from lanepll import loop, phase


def eprint_file(path, events):
    lines = ["", "**** Results Data ****", "", "Time or Step", "node", "", ""]
    lines += [f"{time:.10e}    {state}" for time, state in events]
    path.write_text("\n".join(lines) + "\n")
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
    expected = 80e-12 * 0.01 + 2e-12 * 0.02
    assert loop.pump_charge(record, 10e-9, 20e-9) == pytest.approx(expected)
    assert loop.pump_charge(record, 20e-9, 10e-9) == pytest.approx(-expected)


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
@pytest.mark.parametrize("gain, code", [(250e6, 4), (500e6, 2), (330e6, 3), (125e6, 7), (60e6, 7), (2e9, 1)])
def test_pump_code_keeps_loop_gain(gain, code):
    assert loop.pump_code(gain) == code


def test_kvco_of_fit_and_lock_offset():
    fit = ([0.3, 0.4, 0.6, 0.8, 0.9], [3.9e9, 3.93e9, 4.0e9, 4.07e9, 4.1e9])
    assert loop.kvco(fit) == pytest.approx(350e6)
    assert loop.nominal_lag(4) == pytest.approx(0.1 / 150e6)
    assert loop.nominal_lag(2) == pytest.approx(2 * loop.nominal_lag(4))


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
