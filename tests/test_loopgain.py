# ----------------------------------------------------------------------------
# test_loopgain.py: loop-gain model against closed forms and the netlist
# ----------------------------------------------------------------------------
import math
import shutil

import numpy
import pytest

from lanepll import loopgain, sim

ICP = 200e-6
KVCO = 300e6


def second_order(r1=7e3, c1=80e-12):
    """Filter with C2, R3 and C3 so small that only R1 and C1 act below 100 MHz."""
    return loopgain.Filter(r1, c1, 1e-18, 1.0, 1e-18, 0.0)


# ----------------------------------------------------------------------------
# Second-order loop: closed forms
# ----------------------------------------------------------------------------
# G = K (R1 + 1/sC1)/s with K = Icp Kvco/N. |G| = 1 at w^2 = (K^2 R1^2 +
# sqrt(K^4 R1^4 + 4 K^2/C1^2))/2, and the margin is atan(wc R1 C1).
@pytest.mark.parametrize("r1, c1", [(7e3, 80e-12), (3e3, 200e-12), (12e3, 20e-12)])
def test_second_order_margin_and_crossover(r1, c1):
    gain = ICP * KVCO / loopgain.RATIO
    wc = math.sqrt((gain**2 * r1**2 + math.sqrt(gain**4 * r1**4 + 4 * gain**2 / c1**2)) / 2)
    margin, fc = loopgain.phase_margin(ICP, KVCO, second_order(r1, c1))
    assert fc == pytest.approx(wc / (2 * math.pi), rel=1e-3)
    assert margin == pytest.approx(math.degrees(math.atan(wc * r1 * c1)), abs=0.05)


# H = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2) with wn^2 = K/C1 and
# zeta = R1 C1 wn/2 peaks at x = w^2/wn^2 = (sqrt(1 + 2a) - 1)/a, a = 4 zeta^2.
@pytest.mark.parametrize("r1, c1", [(7e3, 80e-12), (2e3, 40e-12)])
def test_second_order_peaking(r1, c1):
    wn = math.sqrt(ICP * KVCO / loopgain.RATIO / c1)
    a = (r1 * c1 * wn) ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    peak = 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))
    assert loopgain.peaking(ICP, KVCO, second_order(r1, c1), points=20000) == pytest.approx(peak, abs=0.02)


def test_gain_doubling_moves_crossover_and_margin():
    filt = second_order()
    single, fc_single = loopgain.phase_margin(ICP, KVCO, filt)
    double, fc_double = loopgain.phase_margin(2 * ICP, KVCO, filt)
    assert fc_double / fc_single == pytest.approx(1.8, abs=0.25)
    assert double > single + 2


# ----------------------------------------------------------------------------
# Third pole
# ----------------------------------------------------------------------------
# A light R3 C3 leaves the crossover where it was and takes atan(wc R3 C3).
def test_third_pole_takes_its_phase_at_crossover():
    base = second_order()
    margin, fc = loopgain.phase_margin(ICP, KVCO, base)
    pole = loopgain.Filter(base.r1, base.c1, 1e-18, 10e3, 1e-15, 0.0)
    expected = margin - math.degrees(math.atan(2 * math.pi * fc * 10e3 * 1e-15))
    shifted, _ = loopgain.phase_margin(ICP, KVCO, pole)
    assert shifted == pytest.approx(expected, abs=0.1)



def test_varactor_load_adds_to_c3():
    own = loopgain.Filter(2.5e3, 200e-12, 5e-12, 2e3, 4e-12, 0.0)
    loaded = loopgain.Filter(2.5e3, 200e-12, 5e-12, 2e3, 1e-12, 3e-12)
    lighter = loopgain.Filter(2.5e3, 200e-12, 5e-12, 2e3, 1e-12, 0.0)
    assert loopgain.phase_margin(ICP, KVCO, loaded)[0] == pytest.approx(loopgain.phase_margin(ICP, KVCO, own)[0], abs=1e-9)
    assert loopgain.phase_margin(ICP, KVCO, loaded)[0] < loopgain.phase_margin(ICP, KVCO, lighter)[0] - 2


def test_vtune_transfer_rolls_off_above_third_pole():
    filt = loopgain.Filter(7e3, 80e-12, 2e-12, 10e3, 1e-12, 1e-12)
    pole = 1 / (2 * math.pi * 10e3 * 2e-12)
    assert abs(loopgain.third_pole(filt, 2j * math.pi * pole)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


# ----------------------------------------------------------------------------
# Code rule and lock offset
# ----------------------------------------------------------------------------
def test_pump_code_falls_as_gain_rises():
    codes = [loopgain.pump_code(kvco) for kvco in numpy.linspace(150e6, 450e6, 31)]
    assert codes == sorted(codes, reverse=True)
    assert codes[0] == 7 and codes[-1] == 0


# DESIGN_GAIN over 75 uA is 1893 MHz/V a step: 4.2 steps at 450, 6.3 at 300,
# 8.0 at 237 and 12.6 at 150 MHz/V
@pytest.mark.parametrize("kvco, code", [(450e6, 0), (300e6, 2), (237e6, 4), (150e6, 7), (1e9, 0), (100e6, 7)])
def test_pump_code_known_answers(kvco, code):
    assert loopgain.pump_code(kvco) == code


def test_nominal_current_has_a_base_of_four_steps():
    assert loopgain.nominal_current(0) == pytest.approx(4 * loopgain.PUMP_STEP)
    assert loopgain.nominal_current(7) == pytest.approx(11 * loopgain.PUMP_STEP)


def test_pump_code_keeps_gain_product_within_half_a_step():
    # Between the end codes' own gains the product stays within half of the largest step (5/4)
    steps = loopgain.BASE_STEPS + numpy.array([0, 7])
    kvcos = loopgain.DESIGN_GAIN / (steps * loopgain.PUMP_STEP)
    for kvco in numpy.linspace(kvcos[1], kvcos[0], 61):
        product = loopgain.nominal_current(loopgain.pump_code(kvco)) * kvco
        assert abs(math.log(product / loopgain.DESIGN_GAIN)) <= 0.5 * math.log(1.25) + 1e-9


def test_pump_code_rejects_bad_gain():
    for bad in (0.0, -300e6, float("nan")):
        with pytest.raises(loopgain.LoopGainError):
            loopgain.pump_code(bad)


def test_pump_current_rises_with_code_at_every_corner():
    for corner in ("tt", "slow", "fast"):
        currents = [loopgain.pump_current(code, corner) for code in loopgain.CODES]
        assert currents == sorted(currents), corner
        assert currents[4] == pytest.approx(loopgain.nominal_current(4), rel=0.3), corner


def test_pump_current_interpolates_between_measured_codes(monkeypatch):
    monkeypatch.setitem(loopgain.PUMP_CURRENT, "tt", {0: 300.0, 4: 600.0, 7: 810.0})
    assert loopgain.pump_current(2) == pytest.approx(450e-6, rel=1e-9)
    assert loopgain.pump_current(6) == pytest.approx(740e-6, rel=1e-9)
    assert loopgain.pump_current(7) == pytest.approx(810e-6, rel=1e-9)
    with pytest.raises(loopgain.LoopGainError):
        loopgain.pump_current(8)
    monkeypatch.setitem(loopgain.PUMP_CURRENT, "tt", {2: 450.0, 7: 810.0})
    with pytest.raises(loopgain.LoopGainError):
        loopgain.pump_current(1)


def test_lock_offset_is_offset_ratio_of_a_period():
    for code in loopgain.CODES:
        assert loopgain.lock_offset(code) == pytest.approx(0.1 / 150e6, rel=1e-9)
    with pytest.raises(loopgain.LoopGainError):
        loopgain.lock_offset(-1)
    with pytest.raises(loopgain.LoopGainError):
        loopgain.lock_offset(8)


def test_margins_take_the_worse_varactor_load():
    filt = loopgain.filter_values()
    light = loopgain.Filter(filt.r1, filt.c1, filt.c2, filt.r3, filt.c3, min(loopgain.VARACTOR_LOAD) + loopgain.wire_load("vtune"))
    heavy = loopgain.Filter(filt.r1, filt.c1, filt.c2, filt.r3, filt.c3, max(loopgain.VARACTOR_LOAD) + loopgain.wire_load("vtune"))
    code = loopgain.pump_code(KVCO)
    margin, peak = loopgain.margins(KVCO, code)
    icp = loopgain.pump_current(code)
    assert margin == pytest.approx(min(loopgain.phase_margin(icp, KVCO, light)[0],
                                       loopgain.phase_margin(icp, KVCO, heavy)[0]), abs=1e-9)
    assert peak == pytest.approx(max(loopgain.peaking(icp, KVCO, light), loopgain.peaking(icp, KVCO, heavy)), abs=1e-9)


def test_loop_figures_span_both_loads():
    figures = loopgain.loop_figures(KVCO, 2)
    assert figures["crossover"][0] < figures["crossover"][1] < figures["bandwidth"][0] < figures["bandwidth"][1]
    margin, peak = loopgain.margins(KVCO, 2)
    assert (figures["margin"], figures["peaking"]) == (margin, peak)
    doubled = loopgain.loop_figures(KVCO, 2, icp=2 * figures["icp"])
    assert doubled["crossover"][0] / figures["crossover"][0] == pytest.approx(2, rel=0.25)


def test_window_misses_known_rows():
    row = lambda low, high, margin: {"crossover": (low, high), "margin": margin}
    rows = [row(1.6e6, 2.4e6, 58), row(1.4e6, 1.6e6, 60), row(2.0e6, 2.6e6, 60), row(1.8e6, 2.0e6, 54.9)]
    assert loopgain.window_misses(rows) == rows[1:]
    assert loopgain.window_misses(rows[:1]) == []


def test_band_table_holds_the_window_at_every_corner():
    rows = loopgain.band_table()
    assert len(rows) == 48
    assert loopgain.window_misses(rows) == []
    for corner in ("tt", "slow", "fast"):
        codes = [row["code"] for row in rows if row["corner"] == corner]
        assert codes == sorted(codes), corner


def test_band_table_misses_with_the_old_pump(monkeypatch):
    # The pump of three binary legs at its bias block's current: the top code in most bands
    monkeypatch.setattr(loopgain, "BASE_STEPS", 0)
    monkeypatch.setattr(loopgain, "CODES", range(1, 8))
    monkeypatch.setattr(loopgain, "PUMP_STEP", 50e-6)
    monkeypatch.setattr(loopgain, "DESIGN_GAIN", 1e5)
    monkeypatch.setattr(loopgain, "PUMP_CURRENT", {"tt": {1: 50.6, 7: 344.5}, "slow": {1: 62.4, 7: 424.2},
                                                   "fast": {1: 46.5, 7: 316.0}})
    misses = loopgain.window_misses(loopgain.band_table())
    assert {row["corner"] for row in misses} == {"tt", "fast"}


# ----------------------------------------------------------------------------
# Netlist parsing
# ----------------------------------------------------------------------------
FILTER = """.subckt lpf vcp vtune preset vmid vss
xr1  vcp  c1    vss rppd w=2u l=54u
xc1a c1   vss   cap_cmim w=73u l=73u
xc1b c1   vss   cap_cmim w=73u l=73u
xc2  vcp  vss   cap_cmim w=36.5u l=36.5u
xr3  vcp  vtune vss rppd w=1u l=38.6u
xc3  vtune vss  cap_cmim w=25.8u l=25.8u
xsw1 vcp  preset vmid vss sg13_lv_nmos w=5u l=0.13u ng=2
.ends lpf
"""


def test_filter_roles_from_netlist(tmp_path):
    path = tmp_path / "lpf.sp"
    path.write_text(FILTER)
    filt = loopgain.filter_values(netlist=path, load=0.0)
    assert filt.c1 == pytest.approx(2 * 1.5e-15 * 73**2, rel=1e-6)
    assert filt.c2 == pytest.approx(1.5e-15 * 36.5**2, rel=1e-6)
    assert filt.r1 == pytest.approx(7.0e3, rel=0.02)
    assert filt.r3 == pytest.approx(10.0e3, rel=0.02)
    assert filt.r3 / filt.r1 == pytest.approx((38.6 / 1.006) / (54 / 2.006), rel=0.01)


def test_filter_corner_moves_values(tmp_path):
    path = tmp_path / "lpf.sp"
    path.write_text(FILTER)
    typical = loopgain.filter_values(netlist=path)
    slow = loopgain.filter_values("wcs", "wcs", 125, netlist=path)
    fast = loopgain.filter_values("bcs", "bcs", -40, netlist=path)
    assert slow.r1 > typical.r1 > fast.r1
    assert slow.c1 > typical.c1 > fast.c1


@pytest.mark.parametrize("broken", [
    FILTER.replace("xr3  vcp  vtune", "xr3  c1   vtune"),
    FILTER.replace("xc2  vcp  vss   cap_cmim w=36.5u l=36.5u\n", ""),
    FILTER.replace("w=2u l=54u", "w=2q l=54u"),
])
def test_filter_garbled_netlist_raises(tmp_path, broken):
    path = tmp_path / "lpf.sp"
    path.write_text(broken)
    with pytest.raises(loopgain.LoopGainError):
        loopgain.filter_values(netlist=path)


def test_filter_missing_netlist_raises(tmp_path):
    with pytest.raises(OSError):
        loopgain.filter_values(netlist=tmp_path / "none.sp")


# ----------------------------------------------------------------------------
# Against the simulated netlist (lpf bench at tt)
# ----------------------------------------------------------------------------
def lpf_bench(tmp_path, vtset):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    headers = sim.hand_headers(tmp_path, "tt")
    text = sim.bench("lpf", tmp_path, {"vtset": vtset}, header=headers / "models.spice", cells=headers / "cells.sp")
    return sim.measures(text)


def test_filter_values_match_simulated_filter(tmp_path):
    figures = lpf_bench(tmp_path, 0.6)
    filt = loopgain.filter_values(load=0.0)
    for name in ("1e5", "1e6", "2e6", "5e6", "2e7"):
        s = 2j * math.pi * float(name)
        zvcp = loopgain.impedance(filt, s)
        zvtune = zvcp * loopgain.third_pole(filt, s)
        simulated = complex(figures[f"zre_{name}"], figures[f"zim_{name}"])
        assert abs(zvcp - simulated) / abs(simulated) < 0.01, name
        simulated = complex(figures[f"tre_{name}"], figures[f"tim_{name}"])
        assert abs(zvtune - simulated) / abs(simulated) < 0.01, name


@pytest.mark.parametrize("vtset, load", [(0.78, min(loopgain.VARACTOR_LOAD)), (0.42, max(loopgain.VARACTOR_LOAD))])
def test_varactor_load_matches_simulated_qvco(tmp_path, vtset, load):
    assert lpf_bench(tmp_path, vtset)["c_vtune_pf"] * 1e-12 == pytest.approx(load, rel=0.05)


def test_wire_load_read_from_top_level(tmp_path):
    assert loopgain.wire_load("vtune") == pytest.approx(40e-15)
    path = tmp_path / "top.sp"
    path.write_text(".subckt top a vtune vss\nxw16 vtune vss cparasitic c=0.12p\n.ends top\n")
    assert loopgain.wire_load("vtune", path) == pytest.approx(0.12e-12)
    with pytest.raises(loopgain.LoopGainError):
        loopgain.wire_load("vcp", path)


def test_wire_load_named_by_parameter(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt top vtune vcp vss\nxw1 vtune vss cparasitic c={cw_vtune}\n"
                   "xw2 vcp vss cparasitic c={cw_missing}\n.ends top\n")
    wires = tmp_path / "wires.sp"
    wires.write_text(".param cw_vtune = 55f      $ filter to the varactors\n")
    assert loopgain.wire_load("vtune", top, wires) == pytest.approx(55e-15)
    with pytest.raises(loopgain.LoopGainError):
        loopgain.wire_load("vcp", top, wires)
    wires.write_text(".param cw_vtune 55f\n")
    with pytest.raises(loopgain.LoopGainError):
        loopgain.wire_load("vtune", top, wires)
