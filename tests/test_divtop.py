# ----------------------------------------------------------------------------
# test_divtop.py: divider counts of the short bench
# ----------------------------------------------------------------------------
import numpy
import pytest

from lanepll import divtop, sim

FIN = 5.0e9
VDD = 1.2
POINTS = 20                     # samples an input period
FIRST_EDGE = 13                 # input periods to the first fdiv rise
FALL = 4                        # input periods from an fdiv rise to its fall
SWITCHES, STOP = divtop.plan(FIN)


def good_moduli():
    # the fall after the fifth edge retimes the code, which sets the cycle from the sixth
    return [16] * 5 + [31] * 3


def record(moduli):
    """Input sine, three flat chain columns and fdiv of a modelled chain."""
    period = 1 / FIN
    time = numpy.arange(int(STOP * FIN * POINTS) + 2 * POINTS) * period / POINTS
    source = 0.5 * numpy.sin(2 * numpy.pi * FIN * time)
    rises = (FIRST_EDGE + numpy.concatenate(([0], numpy.cumsum(moduli)))) * period + 0.3 * period
    edges = numpy.sort(numpy.concatenate((rises, rises + FALL * period)))
    fdiv = VDD * (numpy.searchsorted(edges, time, side="right") % 2)
    flat = numpy.zeros_like(time)
    return time, numpy.column_stack((source, flat, flat, flat, fdiv))


def write(path, time, values):
    columns = []
    for column in values.T:
        columns += [time, column]
    numpy.savetxt(path, numpy.column_stack(columns), fmt="%.9e")
    return path


def test_plan_known_answer():
    assert SWITCHES == [(0.0, 16), (pytest.approx(72 / FIN), 31)]
    assert STOP == pytest.approx((72 + 93) / FIN)


def test_clean_record_counts_both_moduli(tmp_path):
    segments, wrong = divtop.counts(write(tmp_path / "div.dat", *record(good_moduli())), FIN, VDD)
    assert [(modulus, counts) for _, modulus, counts in segments] == [(16, [16, 16]), (31, [31, 31])]
    assert wrong == 0


def test_missed_swallow_counts_every_cycle(tmp_path):
    segments, wrong = divtop.counts(write(tmp_path / "div.dat", *record([16] * 5 + [30] * 3)), FIN, VDD)
    assert [counts for _, _, counts in segments] == [[16, 16], [30, 30]]
    assert wrong == 2


def test_extra_period_at_16_is_counted(tmp_path):
    moduli = good_moduli()
    moduli[2] = 17
    _, wrong = divtop.counts(write(tmp_path / "div.dat", *record(moduli)), FIN, VDD)
    assert wrong == 1


def test_missed_edge_fails(tmp_path):
    time, values = record(good_moduli())
    period = 1 / FIN
    rise = (FIRST_EDGE + 5 * 16 + 31 + 0.3) * period
    values[(time >= rise) & (time < rise + FALL * period), -1] = 0.0
    segments, wrong = divtop.counts(write(tmp_path / "div.dat", time, values), FIN, VDD)
    assert [counts for _, _, counts in segments] == [[16, 16], [62]]
    assert wrong == 2


def test_retimed_cycle_is_checked(tmp_path):
    moduli = good_moduli()
    moduli[5] = 16
    segments, wrong = divtop.counts(write(tmp_path / "div.dat", *record(moduli)), FIN, VDD)
    assert [counts for _, _, counts in segments] == [[16, 16], [16, 31]]
    assert wrong == 1


def test_first_cycle_from_the_operating_point_is_not_checked(tmp_path):
    moduli = good_moduli()
    moduli[0] = 15
    _, wrong = divtop.counts(write(tmp_path / "div.dat", *record(moduli)), FIN, VDD)
    assert wrong == 0


def test_stalled_divider_counts_the_missing_cycles(tmp_path):
    time, values = record(good_moduli())
    values[:, -1] = 0.0
    _, wrong = divtop.counts(write(tmp_path / "div.dat", time, values), FIN, VDD)
    assert wrong == 2 * divtop.CHECKED_CYCLES


def test_truncated_record_raises(tmp_path):
    path = write(tmp_path / "div.dat", *record(good_moduli()))
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rstrip("\n")[:-3])
    with pytest.raises(sim.SimError):
        divtop.counts(path, FIN, VDD)


def test_record_cut_short_in_time_raises(tmp_path):
    time, values = record(good_moduli())
    keep = time < 0.8 * STOP
    with pytest.raises(sim.SimError):
        divtop.counts(write(tmp_path / "div.dat", time[keep], values[keep]), FIN, VDD)


def test_missing_record_raises(tmp_path):
    with pytest.raises(sim.SimError):
        divtop.counts(tmp_path / "div.dat", FIN, VDD)
