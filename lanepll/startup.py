# ----------------------------------------------------------------------------
# startup.py: QVCO start-up bench, I must lead Q from every start
# ----------------------------------------------------------------------------
# Two identical cores with one crossed coupling can run with Q 90 degrees
# behind I or 90 degrees ahead of it. Every start must end in a sustained
# oscillation with Q behind I, and a Q-first start must first have been
# driven into the wrong order.
import re
import sys
from pathlib import Path

import numpy

from lanepll import phase, sim, vco

DECK = "startup"
MEASURE = 3e-9       # end window for the final phase and swing, at the fine step
FINE = 1.1e-12       # 200 steps a cycle at 4.5 GHz
MIN_SWING = 0.5      # differential peak-to-peak at the end
MIN_HOLD = 0.96      # least ratio of the swing in the last half of MEASURE to the half before
MAX_DRIFT = 0.5      # largest change of the lag (deg) between the halves of MEASURE
DRIVEN = 3e-9        # window before the drive fades, for the phase it forced
FADE = 0.5e-9        # the window ends this long before tdrive
DRIVEN_LAG = (-135.0, -45.0)

# Run lengths of each kind of start: one whose order has not settled by the end of
# the first is run again to the second, which is judged as it ends. Q-first starts
# came within a degree of 90 by 16 to 20 ns at tt, 10 to 14 ns after the drive's
# release (signoff sim of 48 ns runs, schematic with the extracted bank).
LENGTHS = {"ramp": (12e-9, 48e-9), "qfirst": (24e-9, 48e-9)}

STEP_SOURCE = sim.ROOT / "bench" / "step_bound.va"
STEP_OSDI = sim.ROOT / "build" / "model" / "step_bound.osdi"

# Weights of vlo, vmid and vhi in vcp
WINDOW = {"lo": (1, 0, 0), "mid": (0, 1, 0), "hi": (0, 0, 1)}

# name, start, band code, tuning point, mismatch seed (None: nominal models)
CASES = [
    ("ramp_b00_mid_s1", "ramp", 0, "mid", 1),
    ("ramp_b15_lo_s2", "ramp", 15, "lo", 2),
    ("ramp_b07_lo_s3", "ramp", 7, "lo", 3),
    ("ramp_b08_hi_s4", "ramp", 8, "hi", 4),
    ("qfirst_b00_lo_s5", "qfirst", 0, "lo", 5),
    ("qfirst_b00_hi_s6", "qfirst", 0, "hi", 6),
    ("qfirst_b15_lo_s7", "qfirst", 15, "lo", 7),
    ("qfirst_b15_hi_s8", "qfirst", 15, "hi", 8),
    ("qfirst_b00_mid_nom", "qfirst", 0, "mid", None),
    ("qfirst_b15_mid_nom", "qfirst", 15, "mid", None),
]


# ----------------------------------------------------------------------------
# Models with mismatch
# ----------------------------------------------------------------------------
def mismatch_header(header, seed, folder):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text = Path(header).read_text()
    text, count = re.subn(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+\w+?)(_mismatch)?\s*$",
                          r"\1_mismatch", text, flags=re.M)
    if count != 4:
        raise sim.SimError(f"{header}: expected 4 model sections to give mismatch, found {count}")
    # signoff's header sets the seed on one line with other options, and
    # ngspice keeps the first seed it reads, so the value is replaced in place.
    text, count = re.subn(r"^(\.option\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text, flags=re.M | re.I)
    if count == 0:
        text += f".option seed={seed}\n"
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def edge_lags(time, tank, start, stop):
    """Lag of Q behind I in degrees at each rising I edge of a window, and the frequency."""
    keep = (time >= start) & (time <= stop)
    time, tank = time[keep], tank[keep]
    i = tank[:, 0] - tank[:, 1]
    q = tank[:, 2] - tank[:, 3]
    freq = vco.frequency(time, i)
    rising_i, rising_q = phase.crossings(time, i, 0.0), phase.crossings(time, q, 0.0)
    lags = []
    for edge in rising_i[1:-1]:
        later = rising_q[rising_q >= edge]
        if len(later):
            degrees = (later[0] - edge) * freq * 360
            lags.append(degrees if degrees <= 180 else degrees - 360)
    if len(lags) < 8:
        raise sim.SimError(f"only {len(lags)} I edges with a Q edge after them")
    return numpy.array(lags), freq


def lag(time, tank, start, stop):
    """Mean lag of Q behind I in degrees over a window, its spread, and the frequency."""
    lags, freq = edge_lags(time, tank, start, stop)
    return float(numpy.mean(lags)), float(numpy.std(lags)), freq


def drift(time, tank, stop):
    """Change of the lag from the first half of the end window to the second, in degrees."""
    lags, _ = edge_lags(time, tank, stop - MEASURE, stop)
    half = len(lags) // 2
    return float(numpy.mean(lags[half:]) - numpy.mean(lags[:half]))


def q_lag(time, tank, stop):
    """Lag of Q behind I at the end of a run that must still hold its swing."""
    keep = time >= stop - MEASURE
    half = time >= stop - MEASURE / 2
    for label, (plus, minus) in (("I", (0, 1)), ("Q", (2, 3))):
        signal = tank[:, plus] - tank[:, minus]
        swing, before = numpy.ptp(signal[half]), numpy.ptp(signal[keep & ~half])
        if swing < MIN_SWING:
            raise sim.SimError(f"{label} swing {swing:.3f} V at the end, under {MIN_SWING} V")
        if swing < MIN_HOLD * before:
            raise sim.SimError(f"{label} swing falling: {before:.3f} V then {swing:.3f} V")
    return lag(time, tank, stop - MEASURE, stop)


def driven_lag(time, tank, release):
    """Lag of Q behind I while the Q-first drive still holds the tanks; about -90 degrees."""
    found = lag(time, tank, release - FADE - DRIVEN, release - FADE)
    if not DRIVEN_LAG[0] <= found[0] <= DRIVEN_LAG[1]:
        raise sim.SimError(f"not Q-first before release: Q lags I by {found[0]:.1f} deg")
    return found


def start_time(time, tank, stop):
    """End of the last nanosecond in which the I swing was under half its final value."""
    i = tank[:, 0] - tank[:, 1]
    final = numpy.ptp(i[time >= stop - MEASURE / 2])
    began = 0.0
    for begin in numpy.arange(0, stop - 1e-9, 1e-9):
        window = (time >= begin) & (time < begin + 1e-9)
        if numpy.ptp(i[window]) < final / 2:
            began = begin + 1e-9
    return began


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def drive_frequencies(header, cells, folder):
    """Frequency of each band and tuning point that a Q-first case drives, from the vco deck
    at this corner with the same loads."""
    points = sorted({(band, point) for _, start, band, point, _ in CASES if start == "qfirst"})

    def measure(job):
        band, point = job
        low, middle, high = WINDOW[point]
        weights = {"lo": low + middle / 2, "hi": high + middle / 2, "dv": 0}
        return vco.run(header, cells, Path(folder) / f"freq_b{band:02d}_{point}", band, weights, sized=True)["freq"]

    return dict(zip(points, sim.parallel(measure, points)))


def step_library():
    """The step bound's OSDI library that the deck loads, compiled when missing or older
    than its source."""
    from lanepll import model
    try:
        return model.compile_oscillator(STEP_SOURCE, STEP_OSDI)
    except model.ModelError as failure:
        raise sim.SimError(str(failure)) from None


def start(header, cells, folder, case, drives):
    name, kind, band, point, seed = case
    base = Path(folder) / name
    base.mkdir(parents=True, exist_ok=True)
    models = mismatch_header(header, seed, base) if seed is not None else header
    low, middle, high = WINDOW[point]
    params = {"band": band, "lo": low, "mid": middle, "hi": high, "qfirst": int(kind == "qfirst"),
              "fine": f"{FINE:.3g}"}
    if kind == "qfirst":
        params["fdrive"] = f"{drives[(band, point)]:.6g}"
    lengths = LENGTHS[kind]
    for length in lengths:
        work = base if length == lengths[0] else base / f"t{round(length * 1e9)}ns"
        timing = {"tstop": f"{length:.3g}", "tfine": f"{length - MEASURE:.3g}"}
        try:
            text = sim.bench(DECK, work, {**params, **timing}, header=models, cells=cells)
            values = sim.measures(text)
            if "tdrive" not in values or "tstop" not in values:
                raise sim.SimError("no tdrive or tstop in the log")
            time, tank = vco.distinct(*sim.wrdata(work / "tank.dat", 4))
            driven = driven_lag(time, tank, values["tdrive"]) if kind == "qfirst" else None
        except (sim.SimError, phase.MeasureError) as failure:
            raise sim.SimError(f"{name}: {failure}") from None

        # A start still under way at the first length goes on to the next
        last = length == lengths[-1]
        try:
            final = q_lag(time, tank, values["tstop"])
            if not last and abs(drift(time, tank, values["tstop"])) > MAX_DRIFT:
                continue
        except (sim.SimError, phase.MeasureError) as failure:
            if last:
                raise sim.SimError(f"{name}: {failure}") from None
            continue
        return name, final, driven, start_time(time, tank, values["tstop"]), values["tstop"]


def attempt(header, cells, folder, case, drives):
    """One start; a failure comes back as its message so that every start is reported."""
    try:
        return start(header, cells, folder, case, drives)
    except sim.SimError as failure:
        return str(failure)


def main():
    header, netlist = sim.inputs()
    corner, _, _ = sim.corner()
    folder = sim.workdir(DECK)
    cells = sim.with_levels(netlist, folder, ("qvco",))
    only = sys.argv[1:]
    cases = [case for case in CASES if not only or case[0] in only]
    step_library()
    drives = drive_frequencies(header, cells, folder / "drive")
    for (band, point), freq in sorted(drives.items()):
        print(f"note: {corner} band {band} at {point}: {freq / 1e9:.4f} GHz drive", file=sys.stderr)

    results = sim.parallel(lambda case: attempt(header, cells, folder, case, drives), cases)
    failed = [result for result in results if isinstance(result, str)]
    for result in results:
        if isinstance(result, str):
            print(f"note: {corner} {result}", file=sys.stderr)
            continue
        name, (lag_deg, spread, freq), driven, began, stop = result
        before = f", {driven[0]:.1f} deg while driven at {driven[2] / 1e9:.4f} GHz" if driven else ""
        print(f"note: {corner} {name}: Q lags I by {lag_deg:.2f} deg (spread {spread:.2f}) at {freq / 1e9:.4f} GHz"
              f"{before}, swing last under half its final value at {began * 1e9:.0f} ns, run of {stop * 1e9:.0f} ns",
              file=sys.stderr)
    print(f"note: {corner} CPU time of its ngspice runs: {sim.children_cpu():.0f} s (user + system)",
          file=sys.stderr)
    if failed:
        raise sim.SimError(f"{len(failed)} of {len(cases)} starts failed")
    print(f"q_lag_min_deg = {min(result[1][0] for result in results):.2f}")


if __name__ == "__main__":
    sim.entry(main)
