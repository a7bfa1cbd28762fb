# ----------------------------------------------------------------------------
# test_div.py: divider ratio check, chain delay and frequency search
# ----------------------------------------------------------------------------
import numpy
import pytest

from lanepll import div, sim

FIN = 5.0e9
VDD = 1.2
POINTS = 20                     # samples an input period
SWITCHES, STOP = div.plan(FIN)


def driven_edges(moduli, offset=5):
    """Input edge indices of the fdiv rising edges of a divider given its cycle moduli."""
    return offset + numpy.concatenate(([0], numpy.cumsum(moduli)))


def good_moduli():
    # 16 until just after the first switch, 31 to just after the second, then 16
    return [16] * 4 + [31] * 6 + [16] * 6


def level(time, edges, high):
    """Square wave that toggles at each edge, starting low."""
    return high * (numpy.searchsorted(edges, time, side="right") % 2)


def record(moduli, delays=(40e-12, 30e-12, 60e-12, 80e-12), points=POINTS):
    """Input sine, both CML cell outputs, converter output and fdiv of a modelled chain."""
    period = 1 / FIN
    time = numpy.arange(int(STOP * FIN * points) + 2 * points) * period / points
    source = 0.5 * numpy.sin(2 * numpy.pi * FIN * time)
    first_edges = numpy.arange(1, time[-1] * FIN) * period + delays[0]
    first = level(time, first_edges, 0.6) - 0.3
    second = level(time, first_edges + delays[1], 0.6) - 0.3
    converter = level(time, first_edges + delays[1] + delays[2], VDD)
    rises = driven_edges(moduli) * period + sum(delays)
    falls = rises + 4 * period
    fdiv = level(time, numpy.sort(numpy.concatenate((rises, falls))), VDD)
    return time, numpy.column_stack((source, first, second, converter, fdiv))


def write(path, time, values):
    columns = []
    for column in values.T:
        columns += [time, column]
    numpy.savetxt(path, numpy.column_stack(columns), fmt="%.9e")
    return path


def input_edges():
    return numpy.arange(int(STOP * FIN) + 4) / FIN


# ----------------------------------------------------------------------------
# Ratio check
# ----------------------------------------------------------------------------
def test_plan_known_answer():
    assert SWITCHES[0] == (pytest.approx(48 / FIN), 31)
    assert SWITCHES[1] == (pytest.approx((48 + 186) / FIN), 16)
    assert STOP == pytest.approx((48 + 186 + 144) / FIN)


def test_correct_divider_passes():
    div_edges = driven_edges(good_moduli()) / FIN
    assert div.wrong_cycles(input_edges(), div_edges, SWITCHES, STOP) == []


@pytest.mark.parametrize("slip", [(6, 32), (6, 30), (13, 15), (13, 17)])
def test_wrong_modulus_in_either_segment_is_caught(slip):
    moduli = good_moduli()
    moduli[slip[0]] = slip[1]
    failed = div.wrong_cycles(input_edges(), driven_edges(moduli) / FIN, SWITCHES, STOP)
    assert len(failed) == 1
    assert slip[1] in failed[0][2]


def test_whole_segment_at_the_old_modulus_is_caught():
    moduli = [16] * 20
    failed = div.wrong_cycles(input_edges(), driven_edges(moduli) / FIN, SWITCHES, STOP)
    assert [modulus for _, modulus, _ in failed] == [31]


def test_divider_edge_after_the_last_input_edge_is_left_out():
    div_edges = driven_edges(good_moduli()) / FIN
    inputs = input_edges()
    inputs = inputs[inputs < div_edges[-1] - 0.5 / FIN]
    assert div.wrong_cycles(inputs, div_edges, SWITCHES, STOP) == []


def test_stalled_divider_fails():
    div_edges = driven_edges(good_moduli())[:6] / FIN
    failed = div.wrong_cycles(input_edges(), div_edges, SWITCHES, STOP)
    assert [(modulus, counts) for _, modulus, counts in failed] == [(31, []), (16, [])]


def test_no_divider_edge_fails():
    failed = div.wrong_cycles(input_edges(), numpy.empty(0), SWITCHES, STOP)
    assert len(failed) == 2


def test_record_of_a_good_chain_divides(tmp_path):
    path = write(tmp_path / "div.dat", *record(good_moduli()))
    assert div.divides(path, FIN, SWITCHES, STOP, VDD)


@pytest.mark.parametrize("slip", [(7, 32), (14, 15)])
def test_record_of_a_wrong_ratio_fails(tmp_path, slip):
    moduli = good_moduli()
    moduli[slip[0]] = slip[1]
    path = write(tmp_path / "div.dat", *record(moduli))
    assert not div.divides(path, FIN, SWITCHES, STOP, VDD)


def test_record_with_a_flat_fdiv_fails(tmp_path):
    time, values = record(good_moduli())
    values[:, -1] = 0.0
    path = write(tmp_path / "div.dat", time, values)
    assert not div.divides(path, FIN, SWITCHES, STOP, VDD)


def test_truncated_record_raises(tmp_path):
    path = write(tmp_path / "div.dat", *record(good_moduli()))
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rstrip("\n")[:-3])
    with pytest.raises(sim.SimError):
        div.divides(path, FIN, SWITCHES, STOP, VDD)


def test_record_cut_short_in_time_raises(tmp_path):
    time, values = record(good_moduli())
    keep = time < 0.6 * STOP
    path = write(tmp_path / "div.dat", time[keep], values[keep])
    with pytest.raises(sim.SimError):
        div.divides(path, FIN, SWITCHES, STOP, VDD)


def test_garbled_record_raises(tmp_path):
    path = write(tmp_path / "div.dat", *record(good_moduli()))
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(sim.SimError):
        div.divides(path, FIN, SWITCHES, STOP, VDD)


def test_repeated_time_point_is_read_once(tmp_path):
    time, values = record(good_moduli())
    time, values = numpy.insert(time, 500, time[500]), numpy.insert(values, 500, values[500], axis=0)
    path = write(tmp_path / "div.dat", time, values)
    assert div.divides(path, FIN, SWITCHES, STOP, VDD)


def test_time_running_backwards_raises(tmp_path):
    time, values = record(good_moduli())
    time[500] = time[498]
    path = write(tmp_path / "div.dat", time, values)
    with pytest.raises(sim.SimError):
        div.divides(path, FIN, SWITCHES, STOP, VDD)


def test_missing_record_raises(tmp_path):
    with pytest.raises(sim.SimError):
        div.divides(tmp_path / "div.dat", FIN, SWITCHES, STOP, VDD)


# ----------------------------------------------------------------------------
# Chain delay
# ----------------------------------------------------------------------------
def test_delay_known_answer():
    time, values = record([16] * 12, points=200)
    delays = div.chain_delay(time, values, VDD)
    assert delays == pytest.approx(numpy.full(delays.size, 210e-12), abs=1.5e-12)


def test_delay_with_one_cml_cell():
    time, values = record([16] * 12, delays=(40e-12, 0.0, 60e-12, 80e-12), points=200)
    delays = div.chain_delay(time, numpy.delete(values, 2, axis=1), VDD)
    assert delays.mean() == pytest.approx(180e-12, abs=1.5e-12)


def test_delay_is_not_a_period_off_or_taken_from_a_falling_input():
    # 150 ps total: a wrong input edge would give 50 or 250 ps at 5 GHz
    time, values = record([16] * 12, delays=(30e-12, 20e-12, 40e-12, 60e-12), points=200)
    delays = div.chain_delay(time, values, VDD)
    assert delays.mean() == pytest.approx(150e-12, abs=1.5e-12)


def test_delay_of_too_few_columns_raises():
    time, values = record([16] * 12)
    with pytest.raises(sim.SimError):
        div.chain_delay(time, values[:, [0, 3, 4]], VDD)


def test_delay_of_a_flat_output_raises():
    time, values = record([16] * 12)
    values[:, -1] = 0.0
    with pytest.raises(sim.SimError):
        div.chain_delay(time, values, VDD)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
class Divider:
    def __init__(self, limit):
        self.limit, self.runs, self.rounds = limit, [], []

    def __call__(self, frequencies):
        self.runs.extend(frequencies)
        self.rounds.append(list(frequencies))
        return [fin <= self.limit for fin in frequencies]


def search(limit, steps=6):
    divider = Divider(limit)
    return div.Search(divider).search(4.0e9, 6.0e9, steps=steps), divider


def plain_bisection(limit, low, high, steps):
    top = high
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if middle <= limit:
            low = middle
        else:
            high = middle
    return (top, None) if high == top and top <= limit else (low, high)


@pytest.mark.parametrize("limit", [4.63e9, 5.37e9])
def test_search_known_answer(limit):
    (low, high), divider = search(limit)
    assert low <= limit < high
    assert high - low == pytest.approx(2.0e9 / 64)
    assert len(divider.rounds) == 3
    assert len(divider.runs) == 9


@pytest.mark.parametrize("steps", [1, 2, 3, 4, 5, 6])
def test_search_equals_a_plain_bisection(steps):
    for limit in numpy.linspace(4.01e9, 5.99e9, 37):
        (found, _) = search(limit, steps)
        assert found == plain_bisection(limit, 4.0e9, 6.0e9, steps)


def test_search_rounds_run_side_by_side():
    (_, _), divider = search(5.37e9, steps=5)
    assert [len(batch) for batch in divider.rounds] == [3, 3, 1]


def test_search_at_the_bottom_runs_it_in_the_last_round():
    (_, _), divider = search(3.99e9, steps=5)
    assert [len(batch) for batch in divider.rounds[:3]] == [3, 3, 2]
    assert 4.0e9 in divider.rounds[2]


def test_search_below_the_bracket_takes_the_octave_below():
    (low, high), divider = search(3.1e9)
    assert low <= 3.1e9 < high
    assert high - low == pytest.approx(2.0e9 / 64)
    assert len(divider.rounds) == 6


def test_search_just_below_the_bracket_does_not_rerun_its_bottom():
    (low, high), divider = search(3.99e9)
    assert (low, high) == (pytest.approx(4.0e9 - 2.0e9 / 64), 4.0e9)
    assert divider.runs.count(4.0e9) == 1


def test_search_that_fails_an_octave_down_raises():
    with pytest.raises(div.DividerError):
        search(1.5e9)


def test_search_top_that_passes_returns_top():
    (found, divider) = search(7.0e9)
    assert found == (6.0e9, None)
    assert 6.0e9 in divider.rounds[-1]
    assert len(divider.rounds) == 3


def test_search_near_bottom_checks_the_bottom_once():
    (low, high), divider = search(4.01e9)
    assert (low, high) == (4.0e9, pytest.approx(4.0e9 + 2.0e9 / 64))
    assert divider.runs.count(4.0e9) == 1
    assert len(divider.runs) == 10
