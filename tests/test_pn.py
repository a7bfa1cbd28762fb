# ----------------------------------------------------------------------------
# test_pn.py: ISF and phase-noise arithmetic of the pn bench
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from lanepll import pn, sim

BOLTZMANN = 1.380649e-23


# ----------------------------------------------------------------------------
# LC tank with one noisy resistor
# ----------------------------------------------------------------------------
# A parallel tank (L, C, R) whose loss an ideal, noiseless negative resistance
# cancels, with the amplitude A held by its limiting alone. With v = A sin(x),
# x = 0 at the rising crossing, the quadrature state is w = A cos(x). A charge
# q onto C moves v by q/C and leaves w, so x = atan2(v, w) moves by
# (q / (C A)) cos(x), while the amplitude error decays without moving the
# phase. Hence q_max = C A, Gamma(x) = cos(x) and Gamma_rms^2 = 1/2. The
# resistor's current noise has the single-sided density 4kT/R, and the phase
# follows dphi/dt = Gamma i_n / q_max. Averaged over the cycle, white noise
# gives the single-sided phase density Gamma_rms^2 (4kT/R) / (q_max^2 dw^2),
# and L(dw) is half of it:
#
#     L(dw) = kT / (R C^2 A^2 dw^2)
#
# which is Leeson's form with F = 1, the amplitude half of the noise dropped.
TANK_L = 1.2e-9
FREQUENCY = 4.0e9
RESISTANCE = 300.0
AMPLITUDE = 1.0
TEMPERATURE = 300.0
CAPACITANCE = 1 / ((2 * math.pi * FREQUENCY) ** 2 * TANK_L)


def closed_form(offset):
    return BOLTZMANN * TEMPERATURE / (RESISTANCE * CAPACITANCE ** 2 * AMPLITUDE ** 2 * (2 * math.pi * offset) ** 2)


def tank_runs(charge, kicks=20, apart=8, start=2e-9):
    """Rising crossings of the unkicked and kicked tank and the kick times: kick k lands at
    phase 2 pi k / kicks and advances every later crossing by its phase step."""
    period = 1 / FREQUENCY
    reference = numpy.arange(int((start + kicks * (apart + 1) * period) / period) + 2) * period
    times = start + numpy.arange(kicks) * (apart + 1 / kicks) * period
    kicked = reference.copy()
    for time in times:
        step = charge / (CAPACITANCE * AMPLITUDE) * math.cos(2 * math.pi * (time % period) / period)
        kicked[reference > time] -= step / (2 * math.pi) * period
    return kicked, reference, times


def test_tank_isf_from_kicks_is_cosine():
    kicked, reference, times = tank_runs(25e-15)
    phases, steps = pn.kick_response(kicked, reference, times, 1 / FREQUENCY)
    gamma = steps / 25e-15 * CAPACITANCE * AMPLITUDE
    assert numpy.allclose(gamma, numpy.cos(phases), atol=1e-9)
    assert pn.gamma_rms(phases, gamma) == pytest.approx(math.sqrt(0.5), rel=0.01)


@pytest.mark.parametrize("offset", [1e6, 3e6])
def test_tank_phase_noise_matches_closed_form(offset):
    kicked, reference, times = tank_runs(25e-15)
    phases, steps = pn.kick_response(kicked, reference, times, 1 / FREQUENCY)
    instants = 2 * math.pi * numpy.arange(16) / 16
    sensitivity = pn.periodic(phases, steps / 25e-15, instants)
    density = numpy.full(16, 4 * BOLTZMANN * TEMPERATURE / RESISTANCE)
    found = pn.carrier_noise(sensitivity, density, offset)
    assert abs(pn.dbc(found) - pn.dbc(closed_form(offset))) < 1.0


def test_tank_with_equal_densities_has_no_offset_term():
    kicked, reference, times = tank_runs(25e-15)
    phases, steps = pn.kick_response(kicked, reference, times, 1 / FREQUENCY)
    instants = 2 * math.pi * numpy.arange(16) / 16
    sensitivity = pn.periodic(phases, steps / 25e-15, instants)
    density = numpy.full(16, 4 * BOLTZMANN * TEMPERATURE / RESISTANCE)
    both = pn.source_noise(sensitivity, density, density, 1e6)
    assert both == pytest.approx(pn.carrier_noise(sensitivity, density, 1e6), rel=1e-9)


def test_flicker_rides_on_the_mean_of_the_isf():
    instants = 2 * math.pi * numpy.arange(16) / 16
    sensitivity = 1e10 * (0.2 + numpy.cos(instants))
    white = numpy.full(16, 1e-23)
    low = numpy.full(16, 4e-23)
    extra = pn.source_noise(sensitivity, white, low, 1e6) - pn.carrier_noise(sensitivity, white, 1e6)
    assert extra == pytest.approx(3e-23 * (0.2e10) ** 2 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-6)


def test_charge_swing_of_the_tank():
    assert pn.charge_swing(FREQUENCY, AMPLITUDE, TANK_L) == pytest.approx(CAPACITANCE * AMPLITUDE, rel=1e-12)


def test_coil_inductance_of_the_project_coil():
    assert pn.coil_inductance() == pytest.approx(1.2e-9, rel=1e-6)


def test_tuning_noise_halves_with_kvco():
    assert pn.tuning_noise(300e6, 1e-17, 1e6) == pytest.approx(4 * pn.tuning_noise(150e6, 1e-17, 1e6))


# ----------------------------------------------------------------------------
# Worst target
# ----------------------------------------------------------------------------
def test_worst_target_in_both_orders():
    assert pn.worst({3.9e9: -118.0, 4.1e9: -114.5}) == (4.1e9, -114.5)
    assert pn.worst({4.1e9: -114.5, 3.9e9: -118.0}) == (4.1e9, -114.5)
    assert pn.worst({3.9e9: -113.0, 4.1e9: -114.5}) == (3.9e9, -113.0)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
NOISE_LOG = """noise analysis itank_carrier
onoise_spectrum = 5.0000000000e-12
onoise_n.xvco.xcorei.xm1.nsg13_lv_nmos = 4.0000000000e-12
onoise_n.xvco.xcorei.xm1.nsg13_lv_nmos_idid = 3.9000000000e-12
onoise_r.xvco.xcoili.rhalfa = 3.0000000000e-12
noise analysis end
"""


def test_noise_log_parses_totals_and_groups():
    sections = pn.noise_sections(NOISE_LOG, names=("itank_carrier",))
    totals, _ = pn.device_totals(sections["itank_carrier"])
    assert set(totals) == {"n.xvco.xcorei.xm1.nsg13_lv_nmos", "r.xvco.xcoili.rhalfa"}
    assert pn.group_of("n.xvco.xcorei.xm1.nsg13_lv_nmos") == "switching pairs"
    assert pn.group_of("r.xvco.xcoili.rhalfa") == "tank coils"


def test_missing_noise_analysis_fails():
    with pytest.raises(sim.SimError):
        pn.noise_sections(NOISE_LOG)


def test_sources_that_miss_the_total_fail():
    garbled = NOISE_LOG.replace("onoise_r.xvco.xcoili.rhalfa = 3.0000000000e-12\n", "")
    sections = pn.noise_sections(garbled, names=("itank_carrier",))
    with pytest.raises(sim.SimError):
        pn.device_totals(sections["itank_carrier"])


def test_unknown_noise_source_fails():
    with pytest.raises(sim.SimError):
        pn.group_of("r.xsomething.r1")


def test_negative_density_fails():
    with pytest.raises(sim.SimError):
        pn.noise_sections(NOISE_LOG.replace("3.0000000000e-12", "-3.0e-12"), names=("itank_carrier",))


def test_tank_isf_at_the_bench_spacing():
    kicked, reference, times = tank_runs(25e-15, apart=pn.CYCLES_APART)
    phases, steps = pn.kick_response(kicked, reference, times, 1 / FREQUENCY)
    assert numpy.allclose(steps / 25e-15 * CAPACITANCE * AMPLITUDE, numpy.cos(phases), atol=1e-9)


# ----------------------------------------------------------------------------
# Kick schedule and the kicked target
# ----------------------------------------------------------------------------
POINT = {"period": 1 / FREQUENCY, "length": 6e-9}


def test_kicks_walk_once_over_the_cycle():
    starts, spacing, stop = pn.kick_schedule(POINT, 1)
    steps = numpy.round((starts - starts[0]) / POINT["period"] * pn.KICKS) % pn.KICKS
    assert len(starts) == pn.KICKS
    assert sorted(steps) == list(range(pn.KICKS))
    assert starts[0] == pytest.approx(POINT["length"] - pn.RECORD)
    assert stop - starts[-1] >= pn.CYCLES_APART * POINT["period"]


def test_check_kicks_its_share_of_the_phases():
    starts, _, _ = pn.kick_schedule(POINT, pn.CHECK_EVERY)
    steps = numpy.round((starts - starts[0]) / POINT["period"] * pn.KICKS) % pn.KICKS
    assert sorted(steps) == list(range(0, pn.KICKS, pn.CHECK_EVERY))


def test_kicked_runs_keep_the_phase_step_count():
    assert POINT["period"] / float(pn.phase_step(POINT)) == pytest.approx(pn.STEPS, rel=1e-5)


def test_carried_isf_scales_with_q_max():
    values = numpy.array([1.0, -0.5])
    assert numpy.allclose(pn.carried_sensitivity(values, 2e-12, 4e-12), [0.5, -0.25])
    assert numpy.allclose(pn.carried_sensitivity(values, 4e-12, 2e-12), [2.0, -1.0])
    with pytest.raises(sim.SimError):
        pn.carried_sensitivity(values, 2e-12, 0.0)


def test_kicked_run_with_lost_crossings_fails():
    kicked, reference, times = tank_runs(25e-15)
    with pytest.raises(sim.SimError):
        pn.kick_response(kicked[:len(kicked) // 2], reference, times, 1 / FREQUENCY)


def test_kicks_closer_than_the_settling_fail():
    kicked, reference, times = tank_runs(25e-15, apart=3)
    with pytest.raises(sim.SimError):
        pn.kick_response(kicked, reference, times, 1 / FREQUENCY)


def test_nan_density_fails():
    with pytest.raises(sim.SimError):
        pn.carrier_noise(numpy.ones(4), numpy.array([1.0, numpy.nan, 1.0, 1.0]), 1e6)


def test_zero_noise_has_no_db_figure():
    with pytest.raises(sim.SimError):
        pn.dbc(0.0)
