# ----------------------------------------------------------------------------
# test_coldstart.py: point choice and verdicts of the cold-start bench
# ----------------------------------------------------------------------------
import numpy
import pytest

from lanepll import coldstart, model

WINDOW = {"vlo": 0.42, "vmid": 0.6, "vhi": 0.78}
TANK = {"a0": 0.0575, "bit0": 0.0011, "bit1": 0.0023, "bit2": 0.0045, "bit3": 0.0092, "bank2": -6e-6,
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


def test_vmid_bands_add_the_neighbour_of_the_closest_call():
    frequencies = 4.3e9 - 50e6 * numpy.arange(16)
    # 4.02 GHz: band 6 (4.0 GHz) by 1.1 counts over band 5; 3.96 GHz: band 7 by 3.3 counts over band 6
    chosen, bands = coldstart.vmid_bands(frequencies, {"a": 4.02e9, "b": 3.96e9})
    assert chosen == {"a": (6, 5), "b": (7, 6)}
    assert bands == [5, 6, 7, 8]
    assert coldstart.call_margin(frequencies, 4.02e9, 6, 5) == pytest.approx(10e6 / model.COUNT_HZ)
    chosen, bands = coldstart.vmid_bands(frequencies, {"a": 4.01e9, "c": 4.2e9})
    assert bands == [2, 5, 6, coldstart.FIRST_CODE]


def test_point_jobs():
    jobs = coldstart.point_jobs(WINDOW, 27.0, [4, 15])
    assert [band for band, _, _ in jobs] == [0, 0, 0, 4, 15, 15, 15]
    assert [vcp for _, vcp, _ in jobs] == pytest.approx([0.37, 0.6, 0.83, 0.6, 0.37, 0.6, 0.83])
    assert {temp for _, _, temp in jobs} == {27.0}


class Oscillator:
    """Block runs of a known tank: vtune settles 20 mV above vcp."""

    def __init__(self, params=TANK):
        self.params, self.done = params, {}

    def run(self, point):
        band, vcp, temp = point
        return {"vtune_v": vcp + 0.02, "freq": float(model.vco_frequency(self.params, band, vcp + 0.02, temp)[0])}

    def measure(self, points):
        self.done.update((point, self.run(point)) for point in points)


def test_point_rounds_run_the_nearest_bands_and_fit_every_term():
    oscillator = Oscillator()
    oscillator.measure(coldstart.point_jobs(WINDOW, 27.0, [coldstart.FIRST_CODE]))
    targets = {name: ratio * model.F_REF for name, ratio in model.RATIOS.items()}
    chosen = coldstart.point_rounds(oscillator.done, WINDOW, 27.0, targets, oscillator.measure)
    exact = model.vco_frequency(TANK, numpy.arange(16), 0.6, 27.0)
    nearest = {name: int(numpy.argmin(numpy.abs(exact - target))) for name, target in targets.items()}
    assert {name: band for name, (band, _) in chosen.items()} == nearest
    bands = {band for band, _, _ in oscillator.done}
    assert set(nearest.values()) <= bands
    # Band 8 is nearest to 3.9 GHz as well, so a second neighbour makes up the fit's points
    assert len(bands - {0, 8, 15, *nearest.values()}) == 2
    assert len(oscillator.done) == len(coldstart.FIT_NAMES) + 2
    fit, worst = model.fit_vco(coldstart.samples_of(oscillator.done), 0.6, 27.0, names=coldstart.FIT_NAMES)
    assert worst < 1e3


def test_point_rounds_fail_where_the_points_leave_a_term_open():
    # A bank whose bands 1 to 14 never come nearest keeps the fit short of bands
    oscillator = Oscillator()
    oscillator.measure(coldstart.point_jobs(WINDOW, 27.0, [coldstart.FIRST_CODE]))
    top = float(model.vco_frequency(TANK, 0, 0.6, 27.0)[0])
    with pytest.raises(model.ModelError, match="open|rounds"):
        coldstart.point_rounds(oscillator.done, WINDOW, 27.0, {"a": top + 1e9}, oscillator.measure)


def test_band_estimate_from_the_vmid_runs_until_the_fit_holds():
    oscillator = Oscillator()
    oscillator.measure(coldstart.point_jobs(WINDOW, 27.0, [coldstart.FIRST_CODE]))
    estimate, fitted = coldstart.band_estimate(oscillator.done, WINDOW, 27.0)
    assert not fitted and len(estimate) == 16
    oscillator.measure(coldstart.point_jobs(WINDOW, 27.0, [2, 3, 4, 6, 8]))
    estimate, fitted = coldstart.band_estimate(oscillator.done, WINDOW, 27.0)
    assert fitted
    assert estimate == pytest.approx(model.vco_frequency(TANK, numpy.arange(16), 0.6, 27.0), abs=1e3)


# ----------------------------------------------------------------------------
# Records and verdicts
# ----------------------------------------------------------------------------
def test_searched_bands_of_a_record(tmp_path):
    (tmp_path / "band.txt").write_text("0 0 0 0 0\n1e-6 1 0 0 0\n2e-6 1 1 0 0\n3e-6 1 0 1 0\n")
    assert coldstart.searched_bands(tmp_path) == [0, 8, 12, 10]


def test_searched_bands_of_a_record_that_cannot_be_read(tmp_path):
    with pytest.raises(model.ModelError, match="not written"):
        coldstart.searched_bands(tmp_path)
    (tmp_path / "band.txt").write_text("0 0 0 0 0\n1e-6 1 x 0 0\n")
    with pytest.raises(model.ModelError, match="unknown state"):
        coldstart.searched_bands(tmp_path)
    (tmp_path / "band.txt").write_text("0 0 0 0\n")
    with pytest.raises(model.ModelError, match="expected 4 states"):
        coldstart.searched_bands(tmp_path)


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
    assert "no oscillator point" in faults[0]
    good, faults = coldstart.judge_start(start(freq_ppm=-25.0), table, [6])
    assert not good and "ppm" in faults[0]


def test_judge_start_of_an_end_code_start():
    table = [7] * 16
    assert coldstart.judge_start(start(band=15), table, [0, 15], end_band=15) == (True, [])
    assert coldstart.judge_start(start(band=14), table, [0, 14, 15], end_band=15)[0] is False
    assert coldstart.judge_start(start(band=15, cal_fail=1), table, [0, 15], end_band=15)[0] is False
    good, faults = coldstart.judge_start(start(band=15, freq_ppm=30.0), table, [0, 15], end_band=15)
    assert not good and faults == []
