# ----------------------------------------------------------------------------
# test_div.py: divider ratio check, chain delay and frequency search
# ----------------------------------------------------------------------------
import numpy
import pytest

from lanepll import div, sim

FIN = 5.0e9
VDD = 1.2
POINTS = 20                     # samples an input period
FALL = 4                        # input periods from an fdiv rise to its fall
SWITCHES, STOP = div.plan(FIN)


def driven_edges(moduli, offset=13):
    """Input edge indices of the fdiv rising edges of a divider given its cycle moduli."""
    return offset + numpy.concatenate(([0], numpy.cumsum(moduli)))


def good_moduli():
    # the code that the fall after the seventh edge retimes sets the cycle from the eighth
    return [16] * 7 + [31] * 5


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
    falls = rises + FALL * period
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


def wrong(moduli, inputs=None, switches=SWITCHES, stop=STOP):
    rises = driven_edges(moduli) / FIN
    return div.wrong_cycles(input_edges() if inputs is None else inputs, rises, rises + FALL / FIN, switches, stop)


# ----------------------------------------------------------------------------
# Ratio check
# ----------------------------------------------------------------------------
def test_plan_known_answer():
    assert SWITCHES[0] == (0.0, 16)
    assert SWITCHES[1] == (pytest.approx(104 / FIN), 31)
    assert STOP == pytest.approx((104 + 155) / FIN)


def test_correct_divider_passes():
    assert wrong(good_moduli()) == []


def test_counts_known_answer():
    rises = driven_edges(good_moduli()) / FIN
    segments = div.segment_counts(input_edges(), rises, rises + FALL / FIN, SWITCHES, STOP)
    assert [(modulus, counts) for _, modulus, counts in segments] == [(16, [16, 16, 16]), (31, [31, 31, 31])]
    assert div.count_errors(segments) == 0


@pytest.mark.parametrize("slip", [(3, 17), (4, 15), (8, 30), (10, 32)])
def test_wrong_modulus_in_either_segment_is_caught(slip):
    moduli = good_moduli()
    moduli[slip[0]] = slip[1]
    failed = wrong(moduli)
    assert len(failed) == 1
    assert slip[1] in failed[0][2]


def test_edges_on_either_side_of_a_source_crossing_count_whole_periods():
    # an fdiv edge 1 ps before or after a source crossing
    rises = driven_edges(good_moduli()) / FIN + numpy.where(numpy.arange(13) % 2, 1e-12, -1e-12)
    segments = div.segment_counts(input_edges(), rises, rises + FALL / FIN, SWITCHES, STOP)
    assert [counts for _, _, counts in segments] == [[16, 16, 16], [31, 31, 31]]


def test_retimed_cycle_is_not_checked():
    # the cycle after the retiming fall may still hold the old modulus
    moduli = good_moduli()
    moduli[7] = 16
    assert wrong(moduli) == []


def test_whole_segment_at_the_old_modulus_is_caught():
    failed = wrong([16] * 20)
    assert [modulus for _, modulus, _ in failed] == [31]


def test_missed_swallow_is_caught():
    failed = wrong([16] * 7 + [30] * 5)
    assert [(modulus, counts) for _, modulus, counts in failed] == [(31, [30, 30, 30])]


def test_missed_divider_edge_is_caught():
    rises = numpy.delete(driven_edges(good_moduli()), 9) / FIN
    segments = div.segment_counts(input_edges(), rises, rises + FALL / FIN, SWITCHES, STOP)
    assert [counts for _, _, counts in segments] == [[16, 16, 16], [62, 31]]
    assert div.count_errors(segments) == 2


def test_divider_edge_after_the_last_input_edge_is_left_out():
    rises = driven_edges(good_moduli()) / FIN
    inputs = input_edges()
    inputs = inputs[inputs < rises[-1] - 0.5 / FIN]
    assert wrong(good_moduli(), inputs=inputs) == []


def test_stalled_divider_fails():
    failed = wrong(good_moduli()[:5])
    assert [(modulus, counts) for _, modulus, counts in failed] == [(31, [])]


def test_no_divider_edge_fails():
    failed = div.wrong_cycles(input_edges(), numpy.empty(0), numpy.empty(0), SWITCHES, STOP)
    assert [(modulus, counts) for _, modulus, counts in failed] == [(16, []), (31, [])]
    segments = div.segment_counts(input_edges(), numpy.empty(0), numpy.empty(0), SWITCHES, STOP)
    assert div.count_errors(segments) == 2 * div.CHECKED_CYCLES


def test_record_of_a_good_chain_divides(tmp_path):
    path = write(tmp_path / "div.dat", *record(good_moduli()))
    assert div.divides(path, FIN, SWITCHES, STOP, VDD)


@pytest.mark.parametrize("slip", [(3, 17), (9, 30)])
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

    def __call__(self, steps):
        self.runs.extend(steps)
        self.rounds.append(list(steps))
        return [step <= self.limit for step in steps]


def search(limit, start=10):
    divider = Divider(limit)
    return div.grid_search(divider, start), divider


@pytest.mark.parametrize("limit", range(div.BOTTOM, div.TOP + 1))
def test_search_finds_every_step_from_every_start(limit):
    for start in (div.BOTTOM, -1, 0, 10, div.TOP):
        (low, high), divider = search(limit, start)
        assert (low, high) == (limit, None if limit == div.TOP else limit + 1)
        assert len(divider.runs) == len(set(divider.runs))
        assert all(div.BOTTOM <= step <= div.TOP for step in divider.runs)


def test_search_at_the_expected_step_takes_one_round_of_two():
    (found, divider) = search(10, start=10)
    assert found == (10, 11)
    assert divider.rounds == [[10, 11]]


def test_search_at_the_top_takes_one_run():
    (found, divider) = search(div.TOP + 3, start=div.TOP)
    assert found == (div.TOP, None)
    assert divider.rounds == [[div.TOP]]


@pytest.mark.parametrize("limit, rounds", [(12, 2), (7, 2), (-2, 4)])
def test_search_off_the_expected_step_in_few_rounds(limit, rounds):
    (found, divider) = search(limit, start=10)
    assert found[0] == limit
    assert len(divider.rounds) <= rounds
    assert max(len(batch) for batch in divider.rounds) <= 3


def test_search_that_fails_at_the_bottom_raises():
    with pytest.raises(div.DividerError):
        search(div.BOTTOM - 1)


def test_search_grid_spans_half_to_1_4_f_vco_max():
    assert 1 + div.STEP * div.TOP == pytest.approx(1.4)
    assert 1 + div.STEP * div.BOTTOM == pytest.approx(0.5)
    assert set(div.EXPECTED) == {"tt", "slow", "fast"}
