# ----------------------------------------------------------------------------
# test_coldstart.py: point choice and verdicts of the cold-start bench
# ----------------------------------------------------------------------------
import numpy
import pytest

from lanepll import coldstart, model

WINDOW = {"vlo": 0.42, "vmid": 0.6, "vhi": 0.78}
TANK = {"a0": 0.0625, "bit0": 0.0011, "bit1": 0.0023, "bit2": 0.0045, "bit3": 0.0092, "bank2": -6e-6,
        "cv1": -0.012, "cv2": 0.004, "cvb": 1e-4, "ct1": 0.0, "ct2": 0.0, "ctv": 0.0, "ctb": 0.0,
        "vref": 0.6, "tref": 27.0}


def vmid_runs(bands, params=TANK):
    return [(band, float(model.vco_frequency(params, band, 0.6, 27.0)[0])) for band in bands]


# ----------------------------------------------------------------------------
# Point choice
# ----------------------------------------------------------------------------
def test_vmid_estimate_of_a_smooth_bank():
    smooth = dict(TANK, bit0=0.0012, bit1=0.0024, bit2=0.0048, bit3=0.0096)
    estimate = coldstart.vmid_estimate(vmid_runs((0, 8, 15), smooth))
    exact = model.vco_frequency(smooth, numpy.arange(16), 0.6, 27.0)
    assert estimate == pytest.approx(exact, abs=2e6)
    assert estimate[0] > estimate[15]


def test_vmid_estimate_needs_three_falling_bands():
    with pytest.raises(model.ModelError):
        coldstart.vmid_estimate(vmid_runs((0, 15)))
    rising = [(0, 3.9e9), (8, 4.0e9), (15, 4.1e9)]
    with pytest.raises(model.ModelError):
        coldstart.vmid_estimate(rising)


def test_lock_bands_nearest_and_the_neighbour_on_the_target_side():
    frequencies = 4.3e9 - 50e6 * numpy.arange(16)
    found = coldstart.lock_bands(frequencies, {"above": 4.01e9, "below": 3.99e9, "top": 5e9})
    assert found["above"] == (6, 5)     # band 6 at 4.0 GHz under the target: band 5 lies higher
    assert found["below"] == (6, 7)
    assert found["top"] == (0, None)


def test_point_jobs_and_tuned_bands():
    jobs = coldstart.point_jobs(WINDOW, 27.0, tuned={4}, searched={5, 4})
    assert [(band, temp) for band, _, temp in jobs] == [(4, 27.0)] * 3 + [(5, 27.0)]
    assert [vcp for _, vcp, _ in jobs] == pytest.approx([0.37, 0.6, 0.83, 0.6])
    assert coldstart.tuned_bands(jobs, WINDOW) == [4]
    assert coldstart.tuned_bands([(4, 0.37, 27.0), (5, 0.83, 27.0)], WINDOW) == []


# ----------------------------------------------------------------------------
# Records and verdicts
# ----------------------------------------------------------------------------
def test_visited_bands_in_order_with_split_bit_changes():
    band = [(0.0, 0), (1e-6, 8), (2e-6, 12), (3e-6, 8), (3e-6, 10), (4e-6, 9), (5e-6, 10)]
    assert coldstart.visited_bands(band, 50e-6) == [0, 8, 12, 10, 9]
    assert coldstart.visited_bands(band, 2.5e-6) == [0, 8, 12]


def start(lock_us=24.3, band=6, icp=7, cal_fail=0, drops=(), freq_ppm=1.0):
    run = {"lock_us": lock_us, "band": band, "icp": icp, "cal_fail": cal_fail, "drops": list(drops),
           "first_band": band}
    return run if lock_us is None else dict(run, freq_ppm=freq_ppm)


def test_worst_start_takes_the_latest_lock_in_either_order():
    first, second = dict(start(22.0), good=True), dict(start(24.5), good=True)
    assert coldstart.worst_start([first, second], []) == 24.5
    assert coldstart.worst_start([second, first], []) == 24.5
    assert coldstart.worst_start([first], [second]) == 24.5
    assert coldstart.worst_start([second], [first]) == 24.5
    assert coldstart.worst_start([first, dict(start(None), good=False)], [second]) is None
    assert coldstart.worst_start([first], [dict(second, good=False)]) is None
    assert coldstart.worst_start([], []) is None


def test_judge_start_verdicts_and_faults():
    table = [7] * 16
    assert coldstart.judge_start(start(), table, [0, 6, 15]) == (True, [])
    assert coldstart.judge_start(start(lock_us=None), table, [6])[0] is False
    assert coldstart.judge_start(start(drops=[30e-6]), table, [6])[0] is False
    good, faults = coldstart.judge_start(start(icp=5), table, [6])
    assert "pump code 5" in faults[0]
    good, faults = coldstart.judge_start(start(band=9), table, [6])
    assert "no tuning points" in faults[0]
    good, faults = coldstart.judge_start(start(freq_ppm=-25.0), table, [6])
    assert not good and "ppm" in faults[0]


def test_judge_start_of_an_end_code_start():
    table = [7] * 16
    assert coldstart.judge_start(start(band=15), table, [0, 15], end_band=15) == (True, [])
    assert coldstart.judge_start(start(band=14), table, [0, 14, 15], end_band=15)[0] is False
    assert coldstart.judge_start(start(band=15, cal_fail=1), table, [0, 15], end_band=15)[0] is False
    good, faults = coldstart.judge_start(start(band=15, freq_ppm=30.0), table, [0, 15], end_band=15)
    assert not good and faults == []
