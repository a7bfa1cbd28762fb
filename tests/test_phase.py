# ----------------------------------------------------------------------------
# test_phase.py: known-answer tests of the phase measurement
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy
import pytest

from lanepll import phase

CASES = Path(__file__).resolve().parent / "cases"

F_REF         = 150e6
RATIO         = 80 / 3
PERIOD        = 1 / (RATIO * F_REF)     # 250 ps
REF_PERIOD    = 1 / F_REF
BANDWIDTH     = 2e6
DIVIDER_DELAY = 60e-12
OFFSET        = 37e-12                  # keeps edges off the window boundaries


# ----------------------------------------------------------------------------
# Edge records
# ----------------------------------------------------------------------------

def ideal_edges(ref_cycles, profile=None, scale=1.0):
    """Rising edges at PERIOD/scale, with an optional phase error profile (s) of time."""
    count = int(ref_cycles * RATIO * scale) + 1
    edges = OFFSET + numpy.arange(count) * PERIOD / scale
    if profile is not None:
        edges = edges + profile(edges)
    return edges


def mash_moduli():
    # A missing pattern must fail here, never skip.
    lines = (CASES / "mash_pattern.txt").read_text().splitlines()
    moduli = numpy.array([int(line) for line in lines[1:]])
    assert moduli.size == 4000, f"mash_pattern.txt holds {moduli.size} moduli"
    assert moduli.min() >= 23 and moduli.max() <= 31
    assert abs(moduli[100:].mean() - RATIO) < 1e-3
    return moduli


def settled_edges(moduli):
    """VCO and divider edges of a locked loop carrying the modulator's pattern.

    The divider phase error is taken through two one-pole sections at the loop
    bandwidth, which leaves about 0.4 ps rms on the VCO (0.8 ps in the loop budget).
    """
    counts = numpy.concatenate(([0], numpy.cumsum(moduli)))
    divider_error = counts - RATIO * numpy.arange(counts.size)

    # Loop low-pass
    alpha = 1 - math.exp(-2 * math.pi * BANDWIDTH / F_REF)
    filtered = divider_error.astype(float)
    for _ in range(2):
        state, out = filtered[0], numpy.empty_like(filtered)
        for k, value in enumerate(filtered):
            state += alpha * (value - state)
            out[k] = state
        filtered = out

    # VCO edges where N f_ref t + error(t) crosses each whole cycle
    ref_times = numpy.arange(counts.size) * REF_PERIOD
    cycles = numpy.arange(counts[-1] + 4)
    edges = cycles * PERIOD
    for _ in range(4):
        edges = (cycles - numpy.interp(edges, ref_times, filtered)) * PERIOD

    return edges, edges[counts] + DIVIDER_DELAY, ref_times[-1]


# ----------------------------------------------------------------------------
# Settled loop with the modulator pattern
# ----------------------------------------------------------------------------

def test_settled_mash_record():
    moduli = mash_moduli()
    edges, divider, t_end = settled_edges(moduli)

    assert phase.phase_drift_ps(edges, F_REF, RATIO, t_end) < 0.5
    assert phase.freq_error_ppm(edges, F_REF, RATIO, t_end) < 1
    assert phase.count_errors(edges, divider, moduli) == 0

    # The divider edges still carry the full swing of the pattern (0.83 ns).
    error = phase.phase_error(divider, F_REF, 1.0)[100:]
    assert numpy.ptp(error) > 0.5e-9


def test_settled_mash_record_with_drift():
    moduli = mash_moduli()
    edges, _, t_end = settled_edges(moduli)
    step = numpy.where(edges >= t_end - 36 * REF_PERIOD, 10e-12, 0.0)

    assert phase.phase_change_ps(edges + step, F_REF, RATIO, t_end) == pytest.approx(10, abs=0.5)
    assert phase.phase_change_ps(edges - step, F_REF, RATIO, t_end) == pytest.approx(-10, abs=0.5)


# ----------------------------------------------------------------------------
# Known drift and frequency offset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_known_drift(sign):
    t_end = 110 * REF_PERIOD
    middle = t_end - 36 * REF_PERIOD
    edges = ideal_edges(120, lambda t: numpy.where(t >= middle, sign * 10e-12, 0.0))

    assert phase.phase_drift_ps(edges, F_REF, RATIO, t_end) == pytest.approx(10, abs=0.2)
    assert phase.phase_change_ps(edges, F_REF, RATIO, t_end) == pytest.approx(sign * 10, abs=0.2)


def test_drift_in_earlier_window_only():
    # A step older than both windows must not count, and one inside the earlier window
    # counts in proportion to the edges it moves.
    t_end = 110 * REF_PERIOD
    old = ideal_edges(120, lambda t: numpy.where(t >= t_end - 80 * REF_PERIOD, 10e-12, 0.0))
    assert phase.phase_drift_ps(old, F_REF, RATIO, t_end) < 1e-3

    half = ideal_edges(120, lambda t: numpy.where(t >= t_end - 54 * REF_PERIOD, 10e-12, 0.0))
    assert phase.phase_change_ps(half, F_REF, RATIO, t_end) == pytest.approx(5, abs=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_frequency_offset(sign):
    t_end = 110 * REF_PERIOD
    edges = ideal_edges(120, scale=1 + sign * 50e-6)

    assert phase.frequency_offset_ppm(edges, F_REF, RATIO, t_end) == pytest.approx(sign * 50, abs=1)
    assert phase.freq_error_ppm(edges, F_REF, RATIO, t_end) == pytest.approx(50, abs=1)

    # Higher frequency means earlier edges: 50 ppm over 36 reference cycles is 12 ps.
    assert phase.phase_change_ps(edges, F_REF, RATIO, t_end) == pytest.approx(-sign * 12, abs=0.2)


def test_frequency_window_ignores_older_offset():
    # 300 ppm until 80 reference cycles before the end, then exact
    t_end = 110 * REF_PERIOD
    knee = t_end - 80 * REF_PERIOD
    edges = ideal_edges(120, lambda t: -300e-6 * numpy.minimum(t, knee))
    assert phase.freq_error_ppm(edges, F_REF, RATIO, t_end) < 1e-3
    assert phase.frequency_offset_ppm(edges, F_REF, RATIO, t_end, cycles=100) > 20


# ----------------------------------------------------------------------------
# Swapped edges and signs
# ----------------------------------------------------------------------------

def test_swapped_edge_breaks_phase_error():
    # Falling edges of a VCO with a 48 % duty cycle, so that the intervals
    # land just inside 0.5 and 1.5 periods
    edges = ideal_edges(20)
    falling = 0.48 * PERIOD

    one = edges.copy()
    one[200] += falling
    with pytest.raises(ValueError, match="half a period"):
        phase.phase_error(one, F_REF, RATIO)

    one = edges.copy()
    one[200] -= PERIOD - falling
    with pytest.raises(ValueError, match="half a period"):
        phase.phase_error(one, F_REF, RATIO)

    # Falling edges from the middle of the record on
    tail = edges.copy()
    tail[300:] += falling
    with pytest.raises(ValueError, match="half a period"):
        phase.phase_error(tail, F_REF, RATIO)


def test_swapped_edge_breaks_counts():
    moduli = numpy.tile([26, 27, 27], 40)
    counts = numpy.concatenate(([0], numpy.cumsum(moduli)))
    edges = ideal_edges(125)
    divider = edges[counts] + DIVIDER_DELAY
    assert phase.count_errors(edges, divider, moduli) == 0

    # The edge that clocks divider edge 50 moves past it: one cycle short, one long.
    swapped = edges.copy()
    swapped[counts[50]] += PERIOD / 2
    index, found = phase.wrong_counts(swapped, divider, moduli)
    assert list(index) == [49, 50]
    assert list(found) == [moduli[49] - 1, moduli[50] + 1]


def test_lost_and_doubled_edges_raise():
    edges = ideal_edges(20)
    with pytest.raises(ValueError, match="lost edge"):
        phase.phase_error(numpy.delete(edges, 100), F_REF, RATIO)
    with pytest.raises(ValueError, match="doubled edge"):
        phase.phase_error(numpy.insert(edges, 100, edges[100] - 0.1 * PERIOD), F_REF, RATIO)
    with pytest.raises(ValueError, match="increasing"):
        phase.phase_error(edges[::-1], F_REF, RATIO)


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_step_sign(sign):
    # A 0.5 ns lag built up over 100 edges and held
    ramp = lambda t: sign * 0.5e-9 * numpy.clip((t - 100 * PERIOD) / (100 * PERIOD), 0, 1)
    error = phase.phase_error(ideal_edges(20, ramp), F_REF, RATIO)
    assert error[-1] == pytest.approx(sign * 0.5e-9, abs=1e-15)
    assert numpy.all(sign * error >= -1e-18)


def pump_current(sign):
    """Up (positive) pulses after a phase step, shrinking by 10 % a cycle, with 20 ps edges."""
    current, rise, time, value, charge = 200e-6, 20e-12, [0.0], [0.0], 0.0
    for k in range(30):
        start = (k + 0.5) * REF_PERIOD
        width = 0.5e-9 * 0.9 ** k
        time += [start, start + rise, start + rise + width, start + 2 * rise + width]
        value += [0.0, sign * current, sign * current, 0.0]
        charge += sign * current * (width + rise)
    time.append(31 * REF_PERIOD)
    value.append(0.0)
    return numpy.array(time), numpy.array(value), charge


@pytest.mark.parametrize("sign", [1, -1])
def test_net_charge_sign(sign):
    time, current, expected = pump_current(sign)
    charge = phase.net_charge(time, current, 0.0, 31 * REF_PERIOD)
    assert charge == pytest.approx(expected, rel=1e-9)
    assert phase.sign_error(charge, 1) is (sign < 0)
    assert phase.sign_error(charge, -1) is (sign > 0)


def test_net_charge_window():
    time, current, _ = pump_current(1)

    # Window edges inside a pulse top are interpolated: half of the first top.
    first_top = 0.5 * REF_PERIOD + 20e-12
    half = phase.net_charge(time, current, first_top, first_top + 0.25e-9)
    assert half == pytest.approx(200e-6 * 0.25e-9, rel=1e-9)

    assert phase.sign_error(0.0, 1) and phase.sign_error(0.0, -1)
    with pytest.raises(ValueError):
        phase.sign_error(1e-12, 0)
    with pytest.raises(ValueError):
        phase.net_charge(time, current, 0.0, 40 * REF_PERIOD)
    with pytest.raises(ValueError):
        phase.net_charge(time, current, 2e-9, 1e-9)
    with pytest.raises(ValueError):
        phase.net_charge(time, numpy.where(time > 1e-7, numpy.nan, current), 0.0, 2e-7)


# ----------------------------------------------------------------------------
# Divider counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(-1, 1), (1, -1)])
def test_planted_count_errors(first, second):
    moduli = mash_moduli()[:600]
    counts = numpy.concatenate(([0], numpy.cumsum(moduli)))
    edges = ideal_edges(610)
    divider = edges[counts] + DIVIDER_DELAY

    def plant(record, cycle, change):
        middle = counts[cycle] + moduli[cycle] // 2
        if change < 0:
            return numpy.delete(record, middle)
        return numpy.insert(record, middle + 1, record[middle] + PERIOD / 3)

    planted = plant(plant(edges, 400, second), 200, first)
    wrong = moduli.copy()
    wrong[300] -= 2

    assert phase.count_errors(planted, divider, wrong) == 3
    index, found = phase.wrong_counts(planted, divider, wrong)
    assert list(index) == [200, 300, 400]
    assert list(found) == [moduli[200] + first, moduli[300], moduli[400] + second]


def test_counts_need_the_retimed_modulus():
    moduli = mash_moduli()[:600]
    counts = numpy.concatenate(([0], numpy.cumsum(moduli)))
    edges = ideal_edges(610)
    divider = edges[counts] + DIVIDER_DELAY

    # Moduli taken one cycle early or late must not pass.
    assert phase.count_errors(edges, divider, numpy.roll(moduli, 1)) > 300
    assert phase.count_errors(edges, divider, numpy.roll(moduli, -1)) > 300


def test_count_inputs_raise():
    moduli = numpy.full(10, 27)
    edges = ideal_edges(12)
    divider = edges[numpy.arange(11) * 27] + DIVIDER_DELAY
    with pytest.raises(ValueError, match="moduli"):
        phase.count_errors(edges, divider, moduli[:-1])
    with pytest.raises(ValueError, match="cover"):
        phase.count_errors(edges[:200], divider, moduli)
    with pytest.raises(ValueError, match="cover"):
        phase.count_errors(edges[30:], divider, moduli)
    with pytest.raises(ValueError, match="increasing"):
        phase.count_errors(edges, divider[::-1], moduli)


# ----------------------------------------------------------------------------
# Short and garbled inputs
# ----------------------------------------------------------------------------

def write_wrdata(path, time, values):
    """Lines as ngspice wrdata writes them: a time and value pair for each vector."""
    with open(path, "w") as out:
        for t, row in zip(time, values):
            out.write("".join(f" {t:.8e} {v: .8e} " for v in row) + "\n")
    return path


@pytest.fixture
def wrdata(tmp_path):
    time = numpy.arange(200) * 5e-12
    values = numpy.column_stack([numpy.sin(2 * numpy.pi * 4e9 * time), numpy.cos(2 * numpy.pi * 4e9 * time)])
    return write_wrdata(tmp_path / "vco.txt", time, values), time, values


def test_read_waveform(wrdata):
    path, time, values = wrdata
    read_time, read_values = phase.read_waveform(path, 2)
    assert read_values.shape == (200, 2)
    assert numpy.allclose(read_time, time, rtol=1e-8, atol=0)
    assert numpy.allclose(read_values, values, rtol=0, atol=1e-8)


def test_read_waveform_bad_files(wrdata, tmp_path):
    path, _, _ = wrdata
    text = path.read_text()
    lines = text.splitlines(keepends=True)

    cases = {
        "mid_number.txt": text[:-6],                    # cut inside the last exponent
        "mid_line.txt": text[: len(text) - len(lines[-1]) // 2],
        "token.txt": "".join(lines[:50] + [lines[50].replace("e-", "x-", 1)] + lines[51:]),
        "nan.txt": "".join(lines[:50] + [" 2.5e-10 nan 2.5e-10 1.0 \n"] + lines[51:]),
        "blank.txt": "".join(lines[:50] + ["\n"] + lines[50:]),
        "empty.txt": "",
        "spaces.txt": "\n  \n",
        "one_line.txt": lines[0],
        "time.txt": "".join(lines[:50] + [lines[50].replace(lines[50].split()[0], "9e-9", 1)[:-1] + "\n"]
                            + lines[51:]),
    }
    for name, content in cases.items():
        (tmp_path / name).write_text(content)
        with pytest.raises(ValueError):
            phase.read_waveform(tmp_path / name, 2)

    with pytest.raises(ValueError):
        phase.read_waveform(path, 1)
    with pytest.raises(ValueError):
        phase.read_waveform(tmp_path / "absent.txt", 2)


def test_short_record_raises():
    t_end = 110 * REF_PERIOD
    edges = ideal_edges(120)

    late_start = edges[edges > t_end - 70 * REF_PERIOD]
    with pytest.raises(ValueError, match="starts"):
        phase.phase_drift_ps(late_start, F_REF, RATIO, t_end)
    with pytest.raises(ValueError, match="starts"):
        phase.freq_error_ppm(edges[edges > t_end - 74 * REF_PERIOD], F_REF, RATIO, t_end)

    early_end = edges[edges < t_end - 2 * PERIOD]
    with pytest.raises(ValueError, match="ends"):
        phase.phase_drift_ps(early_end, F_REF, RATIO, t_end)
    with pytest.raises(ValueError, match="ends"):
        phase.freq_error_ppm(early_end, F_REF, RATIO, t_end)

    with pytest.raises(ValueError, match="whole number"):
        phase.phase_drift_ps(edges, F_REF, RATIO, t_end, window=0)
    with pytest.raises(ValueError, match="whole number"):
        phase.freq_error_ppm(edges, F_REF, RATIO, t_end, cycles=37.5)

    with pytest.raises(ValueError):
        phase.phase_error(edges[:1], F_REF, RATIO)
    with pytest.raises(ValueError):
        phase.phase_error(numpy.where(edges > 1e-7, numpy.nan, edges), F_REF, RATIO)
    with pytest.raises(ValueError):
        phase.phase_error(edges, F_REF, 0)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0.0, 0.5])
def test_sine_crossings(level):
    frequency, start_phase = 4e9, 0.3
    time = 1.7e-12 + numpy.arange(50 * 40) / (50 * frequency)
    value = numpy.sin(2 * numpy.pi * frequency * time + start_phase)

    # Rising at asin(level), falling half a period past its mirror
    angle = math.asin(level)
    cycle = numpy.arange(-1, 42)
    rising = (cycle + (angle - start_phase) / (2 * math.pi)) / frequency
    falling = (cycle + (math.pi - angle - start_phase) / (2 * math.pi)) / frequency
    rising = rising[(rising > time[0]) & (rising < time[-1])]
    falling = falling[(falling > time[0]) & (falling < time[-1])]

    found = phase.crossings(time, value, level)
    assert found.size == rising.size == 40
    assert numpy.max(numpy.abs(found - rising)) < 0.1e-12

    found = phase.crossings(time, value, level, rising=False)
    assert found.size == falling.size
    assert numpy.max(numpy.abs(found - falling)) < 0.1e-12


def test_crossings_bad_records():
    time = numpy.arange(100) * 5e-12
    value = numpy.sin(2 * numpy.pi * 4e9 * time)
    with pytest.raises(ValueError, match="at least"):
        phase.crossings(time[:1], value[:1], 0.0)
    with pytest.raises(ValueError, match="NaN"):
        phase.crossings(time, numpy.where(time > 2e-10, numpy.nan, value), 0.0)
    with pytest.raises(ValueError, match="increasing"):
        phase.crossings(numpy.where(numpy.arange(100) == 40, time[20], time), value, 0.0)
    with pytest.raises(ValueError):
        phase.crossings(time, value[:-1], 0.0)
    with pytest.raises(ValueError, match="no rising crossing"):
        phase.crossings(time, value, 2.0)


# ----------------------------------------------------------------------------
# Event records
# ----------------------------------------------------------------------------

EPRINT_TAIL = "\n\n\n**** Messages ****\n\n\n**** Statistics ****\n\nTransient analysis load calls:  100\n\n"


def write_eprint(path, nodes, events):
    """An eprint file as ngspice writes it: header, one line an event, then its message sections."""
    lines = ["", "**** Results Data ****", "", "Time or Step", *nodes, "", ""]
    lines += [f"{time:.9e}" + "".join(f"    {state}" for state in states) for time, states in events]
    path.write_text("\n".join(lines) + EPRINT_TAIL)
    return path


BUS_EVENTS = [(0.0, ["0s", "0s", "0s", "0s"]), (3.4e-9, ["1s", "0s", "1s", "0s"]),
              (10.1e-9, ["1s", "1s", "0s", "0s"]), (16.8e-9, ["Uu", "1s", "0s", "1s"]),
              (23.4e-9, ["1s", "0s", "0s", "1s"])]


def test_read_events_bus(tmp_path):
    path = write_eprint(tmp_path / "p.txt", ["dp3", "dp2", "dp1", "dp0"], BUS_EVENTS)
    times, states = phase.read_events(path, 4)
    assert times == pytest.approx([0.0, 3.4e-9, 10.1e-9, 16.8e-9, 23.4e-9])
    assert states[1].tolist() == [1, 0, 1, 0]
    assert states[3, 0] == -1

    # MSB first; the value in force just before each instant
    values = phase.bus_values(times, states, [1e-9, 3.4e-9, 3.5e-9, 12e-9, 20e-9, 30e-9])
    assert values.tolist() == [0, 0, 10, 12, -1, 9]
    with pytest.raises(phase.MeasureError):
        phase.bus_values(times, states, [0.0])


def test_event_edges_known_answer():
    times = numpy.array([0.0, 1e-9, 2e-9, 2.5e-9, 3e-9, 4e-9])
    levels = numpy.array([0, 1, 0, -1, 1, 0])
    assert phase.event_edges(times, levels) == pytest.approx([1e-9, 3e-9])
    assert phase.event_edges(times, levels, rising=False) == pytest.approx([2e-9, 4e-9])


def test_read_events_bad_files(tmp_path):
    good = write_eprint(tmp_path / "good.txt", ["dp3", "dp2", "dp1", "dp0"], BUS_EVENTS).read_text()
    body_end = good.index("\n\n\n**** Messages")
    cases = {
        "cut_in_line.txt": good[:body_end - 7],
        "cut_after_line.txt": good[:body_end + 1],
        "no_newline.txt": good.rstrip("\n"),
        "garbled_state.txt": good.replace("1s    0s    0s    1s", "1s    0s    7q    1s"),
        "short_line.txt": good.replace("    1s    0s    0s    1s", "    1s    0s    0s"),
        "bad_time.txt": good.replace("2.340000000e-08", "2.34x00000e-08"),
        "backwards.txt": good.replace("2.340000000e-08", "1.000000000e-09"),
        "no_header.txt": good.replace("Time or Step", "Time"),
        "empty.txt": "",
    }
    for name, content in cases.items():
        (tmp_path / name).write_text(content)
        with pytest.raises(phase.MeasureError):
            phase.read_events(tmp_path / name, 4)

    # A record of other nodes than asked for, and a missing one
    with pytest.raises(phase.MeasureError):
        phase.read_events(tmp_path / "good.txt", 1)
    with pytest.raises(phase.MeasureError):
        phase.read_events(tmp_path / "absent.txt", 4)
