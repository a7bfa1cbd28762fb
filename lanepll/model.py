# ----------------------------------------------------------------------------
# model.py: phase-domain loop model, its block fits and its runs
# ----------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy

from lanepll import cosim, loopgain, sim

F_REF = 150e6
T_REF = 1 / F_REF
FRACTION_BITS = 24

# Logic library and N of each run
RATIOS = {name: integer + fraction / 2 ** FRACTION_BITS for name, (integer, fraction) in cosim.LOGIC_N.items()}

# Fit points
TEMPERATURES = (-40.0, 27.0, 125.0)
EDGE = 0.05
CURVE_BANDS = (0, 15)
TEMPERATURE_BANDS = (0, 7, 15)
BANDS = range(16)
CODES = range(0, 8)
SHAPE_CODE = 7

# Runs
REF_START = T_REF / 2
RESET_TIME = 10e-9
COLD_STOP = 50e-6
RAMP_START = 45e-6
RAMP_LENGTH = 2e-3
RAMP_TAIL = 20e-6
OPEN_STOP = 60e-6
SETTLE = 5e-6
STEP = 0.5e-9
STEP_SETTLE = 3e-6
STEP_RECORD = 3e-6

# End-code cold starts: the oscillator's constant moved so that the end band's
# vmid frequency lies END_BEYOND past the target, inside the band's reach and
# inside the search's end tolerance (4 counts of 512 cycles at modulus 31,
# 36 MHz), as in the logic bench's end-code cases
END_CASES = {"end15_n26": ("n26", 15), "end0_n27p33": ("n27p33", 0)}
END_BEYOND = 25e6

# End-code lock detection: locked in band 1 at 4.1 GHz, the oscillator drifts
# down through the tracker's step onto band 0 and on past band 0's reach, as in
# the logic bench's case. The model's temperature input reaches only the
# oscillator, so one linear temperature term makes the drift.
DRIFT_RATIO = "n27p33"
DRIFT_BAND = 1
DRIFT_BELOW = 12.5e6            # band 1's vmid frequency under the target at the start
DRIFT_DROP = 150e6              # fall of every band's frequency over the drift
DRIFT_START = 30e-6
DRIFT_LENGTH = 150e-6
DRIFT_TAIL = 5e-6
DRIFT_SPAN = 150.0              # temperature units of the drift's ramp
HOLD = 2e-6                     # tracker's hold-off after a step (300 reference cycles)

# Varactor gate bias from bias_en rising (bench/biasstart.cir)
GATE_POINTS = 32                # points of the deck's gate error source
GATE_DISCHARGED = 0.05          # largest gate voltage at the record's start
GATE_SETTLED = 2e-3             # settling band around the record's final value
GATE_FLAT = 0.2e-3              # largest change over the record's last quarter
GATE_FIT = 2e-3                 # largest departure of the points from the record
BIAS_SLACK = 1e-12              # on the time of the model's bias_en
BIAS_EDGES = 3                  # reference edges from reset release: two synchroniser stages and RESET to BIAS
LOGIC_DELAY = 3e-9              # d_cosim output delay of bench/model.cir

# Ramps: start and end temperature of each. The oscillator slows as it warms,
# so the rising ramp pushes vtune up to vhi and steps to lower codes, and the
# falling one steps to higher codes. N = 26.0 takes the rising ramp, which is
# the step from vhi of finding R10, in a band of low Kvco near the top of the
# bank, and N = 27.33 the falling one; both then step towards the middle of
# the bank, clear of the end codes.
RAMP_TEMPERATURES = {"n26": (-40.0, 125.0), "n26p67": (-40.0, 125.0), "n27p33": (125.0, -40.0)}
EDGE_RAMPS = ("n26", "n27p33")
COUNT_HZ = 31 * F_REF / 512     # one count of the search's fine pass at the oscillator
SEARCH_MARGIN = 1.5             # counts between the target and the midpoint of two bands
REACH_SHARE = 0.25              # band steps past the window edge at the ramp's end

# Comparator mismatch
MISMATCH_SEEDS = range(1, 17)
MISMATCH_SPAN = 24e-3
MISMATCH_CYCLES = 48
SIGMAS = 3

# Open-loop proof and closed-loop frequency. A MASH 1-1-1 issues the integer
# part of N plus -3 to +4 and one of second order only -1 to +2, so five
# distinct moduli in that range show that all three stages acted. At
# N = 26 2/3, where the open loop runs, the search's 31 and the retime's
# reset value 16 lie outside it.
COUNT_TOLERANCE = 0.05
OPEN_MODULI = 5
MASH_RANGE = (-3, 4)
OPEN_OFFSET = 10e6              # 1.3 counts of the fine search, inside its end tolerance of 4
DRIFT_LIMIT_PPM = 1.0
FREQUENCY_LIMIT_PPM = 20.0

VA_SOURCE = sim.ROOT / "bench" / "vco_phase.va"
OSDI = sim.ROOT / "build" / "model" / "vco_phase.osdi"
COUNT_SOURCE = sim.ROOT / "bench" / "vco_count.va"
COUNT_OSDI = sim.ROOT / "build" / "model" / "vco_count.osdi"
COSIM = Path(os.environ.get("LANEPLL_COSIM", sim.ROOT / "build" / "cosim"))
LOGIC_RTL = Path(os.environ.get("LANEPLL_LOGIC_RTL", sim.ROOT / "rtl"))

# d_cosim reports these and carries on, so the log is searched for them.
COSIM_FAILURE = re.compile(r"event is in the past|impossible delay|input count|cannot load|"
                           r"d_cosim.*(error|fail)", re.I)


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Event records
# ----------------------------------------------------------------------------
def transitions(path, width=1):
    """(time, value) changes of an eprint record of width bits, MSB first; unknown states raise."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} was not written")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not re.match(r"^[0-9.]+(e[-+]?\d+)?$", words[0], re.I):
            continue
        if len(words) != width + 1:
            raise ModelError(f"{path}: expected {width} states in {line!r}")
        value = 0
        for word in words[1:]:
            state = word[:1]
            if state not in "01":
                raise ModelError(f"{path}: unknown state {word!r} at {words[0]}")
            value = 2 * value + int(state)
        found.append((float(words[0]), value))
    if not found:
        raise ModelError(f"{path}: no states")
    times = numpy.array([entry[0] for entry in found])
    if numpy.any(numpy.diff(times) < 0):
        raise ModelError(f"{path}: times go backwards")
    return found


def rising(record):
    """Times at which a one-bit record goes from 0 to 1."""
    return numpy.array([time for (time, value), (_, before) in zip(record[1:], record[:-1])
                        if value == 1 and before == 0])


def value_at(record, time):
    """Value of a record just after a time."""
    times = numpy.array([entry[0] for entry in record])
    index = numpy.searchsorted(times, time, side="right") - 1
    if index < 0:
        raise ModelError(f"no state recorded before {time:.4e} s")
    return record[index][1]


# ----------------------------------------------------------------------------
# Measurements of the runs
# ----------------------------------------------------------------------------
def lock_time(lock, release):
    """Time from reset release to the first lock flag, or None when the flag never rises."""
    edges = rising(lock)
    edges = edges[edges > release]
    return float(edges[0] - release) if edges.size else None


def lock_drops(lock, lol, release):
    """Times after the first lock flag at which lock fell or lol rose."""
    first = lock_time(lock, release)
    if first is None:
        return []
    start = release + first
    falls = [time for (time, value), (_, before) in zip(lock[1:], lock[:-1]) if value == 0 and before == 1]
    drops = [time for time in falls if time > start] + [time for time in rising(lol) if time > start]
    return sorted(drops)


def flags(lol, lock, start, stop):
    """Loss-of-lock flags and relocks between start and stop."""
    lost = rising(lol)
    relocks = rising(lock)
    inside = lambda edges: int(numpy.count_nonzero((edges > start) & (edges <= stop)))
    return inside(lost) + inside(relocks)


def detector_errors(divider, start, ref_start=REF_START, period=T_REF):
    """Divider edge minus its reference edge, from the first divider edge after start.

    Divider edge k is paired with the reference edge nearest the first one and
    then with every following reference edge in turn, so a lost or added cycle
    shows as an error that grows by a whole period."""
    divider = numpy.asarray(divider, float)
    divider = divider[divider > start]
    if divider.size < 2:
        raise ModelError("fewer than two divider edges after the start")
    first = round((divider[0] - ref_start) / period)
    references = ref_start + period * (first + numpy.arange(divider.size))
    return divider - references


def slips(errors, period=T_REF):
    """Excursions of the detector error beyond one reference period."""
    errors = numpy.asarray(errors, float)
    if errors.size == 0:
        raise ModelError("no detector errors")
    count, offset = 0, 0.0
    for error in errors:
        if abs(error - offset) > period:
            count += 1
            offset += period * round((error - offset) / period)
    return count


def cycle_counts(divider, moduli, frequency):
    """Worst departure of each divider cycle's VCO cycles from its modulus, and the drift of the
    whole record in ppm, for a fixed oscillator frequency."""
    divider = numpy.asarray(divider, float)
    if divider.size < 3:
        raise ModelError("fewer than three divider edges")
    counts = numpy.diff(divider) * frequency
    issued = numpy.array([16 + value_at(moduli, edge + 10e-12) for edge in divider[:-1]])
    worst = float(numpy.max(numpy.abs(counts - issued)))
    drift = (float(numpy.sum(counts)) - float(numpy.sum(issued))) / float(numpy.sum(issued)) * 1e6
    return worst, drift, issued


def mean_frequency_ppm(divider, moduli, ratio, start, stop, f_ref=F_REF):
    """Mean VCO frequency between the first and last divider edges inside start..stop, against
    ratio times the reference. The cycles are the moduli issued, which the open-loop check proves."""
    divider = numpy.asarray(divider, float)
    inside = divider[(divider >= start) & (divider <= stop)]
    if inside.size < 3:
        raise ModelError("fewer than three divider edges in the frequency window")
    cycles = sum(16 + value_at(moduli, edge + 10e-12) for edge in inside[:-1])
    frequency = cycles / (inside[-1] - inside[0])
    return (frequency / (ratio * f_ref) - 1) * 1e6


def points_per_cycle(text, stop, period=T_REF):
    """Accepted time points of a run a reference cycle, from the count that rusage prints and
    the run's length."""
    found = re.findall(r"^\s*Accepted timepoints\s*=\s*(\d+)", text, re.M)
    if len(found) != 1:
        raise ModelError(f"expected one count of accepted time points in the log, found {len(found)}")
    if not stop > 0:
        raise ModelError(f"run length {stop!r} is not positive")
    return int(found[0]) / (stop / period)


def band_moves(band, start, stop):
    """(time, band) of each band change inside start..stop. The four bits of one change can come
    as separate lines at one time, so only the last line at each time counts."""
    moves = []
    before = value_at(band, start)
    for index, (time, value) in enumerate(band):
        if not start < time <= stop:
            continue
        if index + 1 < len(band) and band[index + 1][0] - time < 1e-15:
            continue
        if value != before:
            moves.append((time, value))
            before = value
    return moves


def step_faults(steps, start_band, expected=0):
    """Faults of a ramp's bank steps: any step back (a step followed by one the other way), and, for
    a ramp meant to step towards expected (-1 lower codes, +1 higher), no step or one the other way."""
    faults = []
    moves, before = [], start_band
    for time, band in steps:
        moves.append((time, int(numpy.sign(band - before)), before, band))
        before = band
    for (time, direction, old, new), (later, after, _, newer) in zip(moves, moves[1:]):
        if after != direction:
            faults.append(f"step back: band {old} to {new} at {time * 1e6:.2f} us, then to {newer} at "
                          f"{later * 1e6:.2f} us")
    if expected:
        if not moves:
            faults.append("no band step")
        for time, direction, old, new in moves:
            if direction != expected:
                faults.append(f"step from band {old} to {new} at {time * 1e6:.2f} us, against the drift")
    return faults


def ramp_judge(records, start, stop, expected=0, band=None):
    """Faults and figures of a ramp: lock before the ramp, the searched band (when the lock was placed
    in one), the bank steps up to the first loss of lock (the sequencer's retry searches again), the
    flags, slips and worst detector error."""
    start_band, end_band = value_at(records["band"], start), value_at(records["band"], stop)
    locked = lock_time(records["lock"], RESET_TIME)
    if locked is None or RESET_TIME + locked > start:
        return ["no lock before the ramp"], {"bands": (start_band, end_band), "steps": []}
    faults = []
    if band is not None and start_band != band:
        faults.append(f"the search ended on band {start_band}, not on band {band} where the lock was placed")
    lost = rising(records["lol"])
    lost = lost[(lost > start) & (lost <= stop)]
    steps = band_moves(records["band"], start, lost[0] if lost.size else stop)
    faults += step_faults(steps, start_band, expected)
    errors = detector_errors(records["divider"], start)
    return faults, {"bands": (start_band, end_band), "steps": steps,
                    "lol": flags(records["lol"], records["lock"], start, stop), "slips": slips(errors),
                    "worst_ns": float(numpy.max(numpy.abs(errors))) * 1e9}


def mismatch_spread(samples):
    """Sample standard deviation of each comparator's offset over the mismatch runs."""
    if len(samples) < 2:
        raise ModelError(f"{len(samples)} comparator mismatch samples are too few for a spread")
    spread = {}
    for side in ("hi", "lo"):
        values = numpy.array([sample[side] for sample in samples], float)
        if not numpy.all(numpy.isfinite(values)):
            raise ModelError(f"a {side} comparator offset is not a number")
        spread[side] = float(numpy.std(values, ddof=1))
        if spread[side] == 0:
            raise ModelError(f"every mismatch run gave the {side} comparator the same offset, so the kit's "
                             f"mismatch or the seeds did not reach them")
    return spread


def opposed_offsets(nominal, sigma, count=SIGMAS):
    """Offsets of the hi and lo comparators at count sigma from nominal, with opposed signs, in the
    pairing that leaves the narrower window. After a step from vhi the loop lands below vmid and
    overshoots towards vlo: an early hi decision lands it lower and an early lo decision meets it
    sooner, so the narrow window is the harsher case for a step back."""
    for side in ("hi", "lo"):
        if not (numpy.isfinite(nominal[side]) and numpy.isfinite(sigma[side]) and sigma[side] >= 0):
            raise ModelError(f"offset {nominal[side]!r} or spread {sigma[side]!r} of the {side} comparator "
                             f"is not usable")
    pairings = [{"hi": nominal["hi"] + signs[0] * count * sigma["hi"],
                 "lo": nominal["lo"] + signs[1] * count * sigma["lo"]} for signs in ((1, -1), (-1, 1))]
    return min(pairings, key=lambda pair: pair["hi"] - pair["lo"])


def vco_phase_error(divider, moduli, ratio, f_ref=F_REF):
    """VCO phase error in seconds at each divider edge against the ideal ratio*f_ref phase, with
    zero mean over the first tenth of the record (positive: the VCO lags)."""
    divider = numpy.asarray(divider, float)
    if divider.size < 10:
        raise ModelError("fewer than ten divider edges")
    cycles = numpy.concatenate([[0], numpy.cumsum([16 + value_at(moduli, edge + 10e-12) for edge in divider[:-1]])])
    error = (divider - divider[0]) - cycles / (ratio * f_ref)
    return divider, error - numpy.mean(error[: max(2, divider.size // 10)])


# ----------------------------------------------------------------------------
# Varactor gate bias
# ----------------------------------------------------------------------------
def gate_record(path):
    """Time, mean of the four varactor gates and vbias of the bias-start deck's wrdata record
    (gate I a, I b, Q a, Q b, vbias), with time zero at bias_en rising. The record may start before
    that edge; every gate must be discharged at its start, and the part from time zero is returned,
    opened by a point interpolated at zero."""
    try:
        time, values = sim.wrdata(path, 5)
    except sim.SimError as failure:
        raise ModelError(str(failure)) from None
    if time[0] > 1e-15:
        raise ModelError(f"{path}: the record starts at {time[0]:.4g} s, after bias_en rising")
    if numpy.any(numpy.diff(time) <= 0):
        raise ModelError(f"{path}: times do not rise")
    if numpy.max(numpy.abs(values[0, :4])) > GATE_DISCHARGED:
        raise ModelError(f"{path}: a gate starts at {numpy.max(numpy.abs(values[0, :4])):.3f} V, not discharged")
    after = time > 1e-15
    if numpy.count_nonzero(after) < 1:
        raise ModelError(f"{path}: the record ends before bias_en rising")
    start = numpy.array([[numpy.interp(0.0, time, values[:, column]) for column in range(5)]])
    time = numpy.concatenate([[0.0], time[after]])
    values = numpy.concatenate([start, values[after]])
    return time, numpy.mean(values[:, :4], axis=1), values[:, 4]


def gate_error(time, gate, settled, band=GATE_SETTLED, flat=GATE_FLAT):
    """Gate minus its operating point (settled), the time from which the gate stays within band of
    its own final value, and that final value's offset from the operating point. While preset holds
    the gates on vbias through the hold switches they sit a few mV above the operating point, where
    the varactors' gate current flows through the 2 Mohm resistors. A record that still moves by
    flat or more over its last quarter has no final value, which fails."""
    time, gate = numpy.asarray(time, float), numpy.asarray(gate, float)
    last = time >= time[-1] - (time[-1] - time[0]) / 4
    if numpy.count_nonzero(last) < 2:
        raise ModelError("the gate record has too few points in its last quarter")
    drift = float(numpy.max(numpy.abs(gate[last] - gate[-1])))
    if drift >= flat:
        raise ModelError(f"the gate record still moves by {drift * 1e3:.2f} mV over its last quarter")
    error = gate - settled
    outside = numpy.flatnonzero(numpy.abs(gate - gate[-1]) > band)
    settle = float(time[outside[-1] + 1]) if outside.size else float(time[0])
    return error, settle, float(gate[-1] - settled)


def gate_points(time, error, count=GATE_POINTS):
    """count points of the record whose straight lines follow it closest, found by splitting the
    worst line in turn, and the worst departure of the lines from the record."""
    time, error = numpy.asarray(time, float), numpy.asarray(error, float)
    if time.size < 2:
        raise ModelError("the gate record holds fewer than two points")
    chosen = [0, time.size - 1]
    while len(chosen) < min(count, time.size):
        line = numpy.interp(time, time[chosen], error[chosen])
        worst = int(numpy.argmax(numpy.abs(line - error)))
        if worst in chosen:
            break
        chosen = sorted(chosen + [worst])
    # Fill up with points at the end, each a little later, so the deck's
    # source always gets count rising times.
    times, values = list(time[chosen]), list(error[chosen])
    while len(times) < count:
        times.append(times[-1] + (time[-1] - time[0]) / count)
        values.append(values[-1])
    departure = float(numpy.max(numpy.abs(numpy.interp(time, times, values) - error)))
    return numpy.array(times), numpy.array(values), departure


def bias_enable_time(reset_time=RESET_TIME, ref_start=REF_START, period=T_REF):
    """Time at which the model's logic raises bias_en: the BIAS_EDGES-th rising reference edge after
    reset release, and the logic's output delay. The release reaches the logic 2 ps after
    reset_time, after the reference edge that falls with it."""
    first = numpy.floor((reset_time + 2e-12 - ref_start) / period) + 1
    return ref_start + (first + BIAS_EDGES - 1) * period + LOGIC_DELAY


def gate_params(times, values, origin, low, high):
    """Parameters of the gate error source of bench/model.cir, with time zero of the record at
    origin, and the tuning span that bounds its push."""
    params = {f"gt_{index}": f"{origin + time:.12g}" for index, time in enumerate(times)}
    params.update({f"ge_{index}": f"{value:.6g}" for index, value in enumerate(values)})
    params.update(vlow=f"{low:.6g}", vhigh=f"{high:.6g}")
    return params


def placed_gates(params):
    """params with the gate error's times moved so that time zero of its record falls on the bias_en
    of the run's own reset release."""
    if "gt_0" not in params:
        return params
    number = lambda name, default: loopgain.spice_number(str(params[name])) if name in params else default
    origin = bias_enable_time(number("reset_time", RESET_TIME), number("ref_start", REF_START))
    shift = origin - float(params["gt_0"])
    if abs(shift) <= BIAS_SLACK:
        return params
    return dict(params, **{f"gt_{index}": f"{float(params[f'gt_{index}']) + shift:.12g}" for index in range(GATE_POINTS)})


def check_bias_alignment(bias, origin, slack=BIAS_SLACK):
    """The model's bias_en must rise once, at origin (time zero of the gate record), and stay high."""
    edges = rising(bias)
    if edges.size != 1 or abs(edges[0] - origin) > slack:
        found = ", ".join(f"{edge * 1e9:.4f}" for edge in edges) or "none"
        raise ModelError(f"bias_en rose at {found} ns, where the gate record starts at {origin * 1e9:.4f} ns")
    if any(value == 0 for time, value in bias if time > edges[0]):
        raise ModelError("bias_en fell after it rose, where the gate record holds it high")


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------
def vco_columns(band, vtune, temp, vref, tref):
    dv, dt = vtune - vref, temp - tref
    return [1.0, *(float((band >> bit) & 1) for bit in range(4)), band * band,
            dv, dv * dv, band * dv, dt, dt * dt, dt * dv, band * dt]


VCO_NAMES = ("a0", "bit0", "bit1", "bit2", "bit3", "bank2", "cv1", "cv2", "cvb", "ct1", "ct2", "ctv", "ctb")


def fit_vco(points, vref, tref, names=VCO_NAMES):
    """Fit of 1/f^2 (ns^2), which is L times the tank capacitance: a constant, one step a bank bit and
    a square term of the code (the steps shrink towards code 15), a quadratic varactor C-V whose
    slope changes with the code, and temperature terms. points: (band, vtune, temp, freq in Hz).
    names: the terms fitted, every other term zero. Returns the parameters and the worst error in Hz
    over the points."""
    unknown = [name for name in names if name not in VCO_NAMES]
    if unknown or not names:
        raise ModelError(f"no oscillator terms {', '.join(unknown) or 'given'}")
    if len(points) < len(names) + 2:
        raise ModelError(f"{len(points)} oscillator points are too few for the fit")
    columns = [VCO_NAMES.index(name) for name in names]
    rows = numpy.array([vco_columns(band, vtune, temp, vref, tref) for band, vtune, temp, _ in points])[:, columns]
    freqs = numpy.array([freq for *_, freq in points], float)
    if not numpy.all(numpy.isfinite(freqs)) or numpy.any(freqs <= 0):
        raise ModelError("an oscillator frequency is not a positive number")
    target = 1 / (freqs / 1e9) ** 2
    solution, _, rank, _ = numpy.linalg.lstsq(rows, target, rcond=None)
    if rank < len(names):
        raise ModelError(f"the oscillator points fix {rank} of the {len(names)} terms of the fit")
    params = dict.fromkeys(VCO_NAMES, 0.0)
    params.update(zip(names, (float(value) for value in solution)))
    params.update(vref=vref, tref=tref)
    worst = float(numpy.max(numpy.abs(vco_frequency(params, [p[0] for p in points], [p[1] for p in points],
                                                    [p[2] for p in points]) - freqs)))
    return params, worst


def vco_frequency(params, band, vtune, temp):
    """Frequency in Hz of the fit, as the Verilog-A oscillator computes it."""
    band, vtune, temp = (numpy.atleast_1d(numpy.asarray(value, float)) for value in (band, vtune, temp))
    rows = numpy.array([vco_columns(int(b), v, t, params["vref"], params["tref"])
                        for b, v, t in numpy.broadcast(band, vtune, temp)])
    inverse = rows @ numpy.array([params[name] for name in VCO_NAMES])
    return 1e9 / numpy.sqrt(numpy.maximum(inverse, 1e-3))


def pump_table(fit, window, temp):
    """Pump-code table a product would write at the corner: for each band, the loop-gain rule's code
    for the fit's Kvco across the window (vlo to vhi), as the loop bench takes it."""
    return [loopgain.pump_code(band_gain(fit, band, window, temp)) for band in BANDS]


def fit_filter(values, f_low, f_high):
    """R1, C1, C2, R3 and C3 (varactor load included) from the admittances of the filter deck."""
    needed = ("ya_low_re", "ya_low_im", "r3_low_re", "ya_high_re", "ya_high_im", "yb_high_re", "yb_high_im")
    missing = [name for name in needed if name not in values]
    if missing:
        raise ModelError(f"filter deck printed no {', '.join(missing)}")
    if values["r3_low_re"] <= 0 or values["ya_low_im"] <= 0 or values["yb_high_im"] <= 0:
        raise ModelError("filter admittances have the wrong sign")
    w_low, w_high = 2 * numpy.pi * f_low, 2 * numpy.pi * f_high
    r3 = 1 / values["r3_low_re"]
    total = values["ya_low_im"] / w_low
    y_high = complex(values["ya_high_re"], values["ya_high_im"]) - 1 / r3

    # R1 from the real part with C1 taken as the whole; C2 from what the
    # R1-C1 branch leaves of the imaginary part; then again with that C1.
    c1, c2, r1 = total, 0.0, float("nan")
    for _ in range(20):
        reactance = 1 / (w_high * c1)
        discriminant = 1 - 4 * (y_high.real * reactance) ** 2
        if y_high.real <= 0 or discriminant < 0:
            raise ModelError("the filter's R1 branch does not fit its admittance")
        r1 = (1 + numpy.sqrt(discriminant)) / (2 * y_high.real)
        c2 = (y_high.imag - reactance / (r1 ** 2 + reactance ** 2)) / w_high
        c1 = total - c2
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise ModelError(f"filter fit gave R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    c3 = values["yb_high_im"] / w_high
    return {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}


def pump_currents(voltage, up, down, idle, vmid):
    """Up and down currents and the offset sink at vmid, from the currents of the held-up,
    held-down and idle pumps (positive into the filter)."""
    voltage = numpy.asarray(voltage, float)
    if voltage.size < 3 or not voltage[0] <= vmid <= voltage[-1]:
        raise ModelError("the pump sweep does not span vmid")
    at = lambda values: float(numpy.interp(vmid, voltage, numpy.asarray(values, float)))
    i_up = at(up) - at(idle)
    i_down = at(idle) - at(down)
    offset = -at(idle)
    if i_up <= 0 or i_down <= 0:
        raise ModelError(f"pump currents have the wrong sign (up {i_up:.3g} A, down {i_down:.3g} A)")
    return i_up, i_down, offset


def pump_shape(voltage, up, down, idle, points, vmid):
    """Up and down currents at the given voltages as shares of their values at vmid (compliance)."""
    voltage = numpy.asarray(voltage, float)
    up_net = numpy.asarray(up, float) - numpy.asarray(idle, float)
    down_net = numpy.asarray(idle, float) - numpy.asarray(down, float)
    up_mid, down_mid = numpy.interp(vmid, voltage, up_net), numpy.interp(vmid, voltage, down_net)
    return ([float(numpy.interp(point, voltage, up_net) / up_mid) for point in points],
            [float(numpy.interp(point, voltage, down_net) / down_mid) for point in points])


def comparator_offset(t_decision, tramp, span, cycles, period=T_REF, edge=150e-12):
    """Input offset and decision delay of a comparator from its first decision on the ramp: the
    ramp's value at the clock edge before the decision, and the time from that edge."""
    if t_decision is None or not numpy.isfinite(t_decision) or t_decision <= tramp:
        raise ModelError("the comparator did not decide on the ramp")
    edges = period / 2 + edge / 2 + period * numpy.arange(int((t_decision + period) / period) + 1)
    sample = edges[edges < t_decision][-1]
    ramp = -span + 2 * span * (sample - tramp) / (cycles * period)
    return float(ramp), float(t_decision - sample)


# ----------------------------------------------------------------------------
# Loop gains
# ----------------------------------------------------------------------------
def loop_figures(icp, kvco, ratio, filt):
    """Open-loop unity-gain frequency, closed-loop -3 dB bandwidth (Hz), phase margin (deg) and
    peaking (dB) of the linear loop with the measured filter (varactor load in C3)."""
    values = loopgain.Filter(filt["r1"], filt["c1"], filt["c2"], filt["r3"], filt["c3"])
    try:
        margin, unity = loopgain.phase_margin(icp, kvco, values, ratio)
        return {"unity": unity, "bandwidth": loopgain.bandwidth(icp, kvco, values, ratio), "margin": margin,
                "peaking": loopgain.peaking(icp, kvco, values, ratio)}
    except loopgain.LoopGainError as failure:
        raise ModelError(f"loop gain: {failure}") from None


def band_gain(fit, band, window, temp):
    """Kvco in Hz/V of one band across the window (vlo to vhi), as the pump-code table takes it."""
    low, high = vco_frequency(fit, [band, band], [window["vlo"], window["vhi"]], [temp, temp])
    return float((high - low) / (window["vhi"] - window["vlo"]))


def band_loops(fit, window, temp, table, currents, filt, ratio):
    """Linear loop of every band with the code the table gives it and that code's measured
    current (mean of up and down)."""
    loops = {}
    for band in BANDS:
        code = table[band]
        if code not in currents:
            raise ModelError(f"no measured pump current for code {code} of band {band}")
        i_up, i_down, _ = currents[code]
        kvco = band_gain(fit, band, window, temp)
        loops[band] = {"code": code, "kvco": kvco, **loop_figures(0.5 * (i_up + i_down), kvco, ratio, filt)}
    return loops


def worst_loops(loops):
    """Over the bands: the lowest and highest unity-gain frequency and bandwidth, the least
    margin and the most peaking, each with its band."""
    if not loops:
        raise ModelError("no band loops")
    pick = lambda key, choose: choose(loops.items(), key=lambda item: item[1][key])
    found = {}
    for key in ("unity", "bandwidth"):
        found[f"{key}_low"] = pick(key, min)
        found[f"{key}_high"] = pick(key, max)
    found["margin"] = pick("margin", min)
    found["peaking"] = pick("peaking", max)
    return {name: (band, loop) for name, (band, loop) in found.items()}


# ----------------------------------------------------------------------------
# Block runs at the corner
# ----------------------------------------------------------------------------
def header_at(header, temp, folder):
    """The corner's header at another temperature."""
    text = Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
    if count != 1:
        raise ModelError(f"{header}: expected one .temp line, found {count}")
    path = Path(folder) / f"header_{temp:+.0f}.spice"
    path.write_text(text)
    return path


def filter_run(header, cells, folder):
    text = sim.bench("model_filter", folder / "filter", {}, header=header, cells=cells)
    values = sim.measures(text)
    for name in ("vlo_v", "vmid_v", "vhi_v", "gate_v"):
        if name not in values:
            raise ModelError(f"filter deck printed no {name}")
    return values


def bias_and_filter(header, cells, folder, values=None):
    values = values or filter_run(header, cells, folder)
    window = {"vlo": values["vlo_v"], "vmid": values["vmid_v"], "vhi": values["vhi_v"]}
    return window, fit_filter(values, 1e3, 20e6)


def bias_start(header, cells, folder, settled):
    """Gate error of the varactors after bias_en rises (bench/biasstart.cir), against the gates'
    operating point with the bias on, as the oscillator fit saw it."""
    work = folder / "biasstart"
    text = sim.bench("biasstart", work, {}, header=header, cells=cells)
    time, gate, _ = gate_record(work / "gates.txt")
    error, settle, held = gate_error(time, gate, settled)
    return {"time": time, "error": error, "settle": settle, "held": held, "cpu": sim.cpu_seconds(text)}


def pump_run(header, cells, folder, code):
    work = folder / f"pump{code}"
    sim.bench("model_pump", work, {"code": code}, header=header, cells=cells)
    voltage, currents = sim.wrdata(work / "pump.txt", 3)
    return voltage, currents


def pump_figures(runs, window, vdd):
    """Currents of every code at vmid, and the compliance shape of the largest code."""
    currents = {}
    points = [0.05, window["vlo"] - EDGE, window["vmid"], window["vhi"] + EDGE, vdd - 0.05]
    shape = None
    for code, (voltage, values) in runs.items():
        currents[code] = pump_currents(voltage, values[:, 0], values[:, 1], values[:, 2], window["vmid"])
        if code == SHAPE_CODE:
            shape = pump_shape(voltage, values[:, 0], values[:, 1], values[:, 2], points, window["vmid"])
    if shape is None:
        raise ModelError(f"no pump run at code {SHAPE_CODE}")
    return currents, points, shape


def comparators(header, cells, folder, vdd):
    """Offset, decision delay and polarity of each window comparator. The polarity is measured,
    not assumed: +1 when the output rises as the input passes the threshold upwards."""
    text = sim.bench("model_comp", folder / "comp", {}, header=header, cells=cells)
    return comparator_figures(text, vdd)


def comparator_sample(header, cells, folder, vdd, seed):
    """Offsets of both comparators with the kit's mismatch at one seed, on the wide ramp."""
    from lanepll import startup

    work = folder / f"comp_seed{seed}"
    work.mkdir(parents=True, exist_ok=True)
    try:
        models = startup.mismatch_header(header, seed, work)
    except sim.SimError as failure:
        raise ModelError(str(failure)) from None
    text = sim.bench("model_comp", work, {"span": f"{MISMATCH_SPAN:.6g}", "cycles": MISMATCH_CYCLES},
                     header=models, cells=cells)
    found = comparator_figures(text, vdd)
    return {side: found[side][0] for side in ("hi", "lo")}


def comparator_figures(text, vdd):
    values = sim.measures(text)
    try:
        tramp, span, cycles = values["ramp_start"], values["ramp_span"], values["ramp_cycles"]
    except KeyError as missing:
        raise ModelError(f"comparator deck printed no {missing}") from None
    found = {}
    for side in ("hi", "lo"):
        before, after = values.get(f"{side}_before"), values.get(f"{side}_after")
        if before is None or after is None:
            raise ModelError(f"comparator deck printed no levels of the {side} comparator")
        polarity = comparator_polarity(before, after, vdd)
        offset, delay = comparator_offset(values.get(f"t_{side}"), tramp, span, cycles)
        found[side] = (offset, delay, polarity)
    return found


def comparator_polarity(before, after, vdd):
    """+1 for an output that goes from low to high on a rising input, -1 the other way round."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if before < low and after > high:
        return 1
    if before > high and after < low:
        return -1
    raise ModelError(f"the comparator did not switch cleanly on its ramp ({before:.3f} V to {after:.3f} V)")


def oscillator_points(window, corner_temp):
    """(band, vcp, temp) of every fit point: every band at both window edges plus 50 mV and a few
    bands at vmid at the corner temperature, and a few bands at both edges at the other two."""
    low, mid, high = window["vlo"] - EDGE, window["vmid"], window["vhi"] + EDGE
    jobs = [(band, vcp, corner_temp) for band in BANDS for vcp in (low, high)]
    jobs += [(band, mid, corner_temp) for band in CURVE_BANDS]
    others = [temp for temp in TEMPERATURES if abs(temp - corner_temp) > 1]
    jobs += [(band, vcp, temp) for temp in others for band in TEMPERATURE_BANDS for vcp in (low, high)]
    return jobs


def oscillator_run(headers, levels, folder, job, vdd):
    from lanepll import vco

    band, vcp, temp = job
    work = folder / f"t{temp:+.0f}"
    work.mkdir(parents=True, exist_ok=True)
    return vco.point(headers[temp], levels, work, band, vcp, vdd)


def fit_span(samples, temp):
    """Lowest and highest settled vtune of the fit's points at one temperature."""
    tunes = [vtune for _, vtune, point_temp, _ in samples if abs(point_temp - temp) <= 1]
    if not tunes:
        raise ModelError(f"no oscillator point at {temp:g} C")
    return min(tunes), max(tunes)


def worst_offset(offsets):
    """The offset of largest size, sign kept."""
    offsets = numpy.asarray(offsets, float)
    if offsets.size == 0 or not numpy.all(numpy.isfinite(offsets)):
        raise ModelError("no settled vtune to compare with its vcp")
    return float(offsets[numpy.argmax(numpy.abs(offsets))])


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def compile_oscillator(source=VA_SOURCE, target=OSDI):
    """The oscillator's OSDI library, compiled when missing or older than its source."""
    if target.exists() and target.stat().st_mtime >= source.stat().st_mtime:
        return target
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    target.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed on {source}: {done.stderr.strip() or done.stdout.strip()}")
    return target


def logic_library(name, folder=LOGIC_RTL, output=COSIM, table=None):
    """The logic library of one N and pump-code table (None: the registers' reset table), built when
    missing or older than any source."""
    libraries = cosim.logic_libraries(folder, table)
    key = cosim.logic_name(name, table)
    top, sources, parameters = libraries[key]
    if not Path(sources[-1]).exists():
        raise ModelError(f"no logic top {sources[-1]}")
    library = output / f"{key}.so"
    newest = max(Path(source).stat().st_mtime for source in sources)
    if library.exists() and library.stat().st_mtime >= newest:
        return library
    output.mkdir(parents=True, exist_ok=True)
    try:
        return cosim.build(key, top, sources, parameters, output)
    except cosim.BuildError as failure:
        raise ModelError(str(failure)) from None


def block_params(fit, window, filt, currents, shape_points, shape):
    """Oscillator, window, filter, pump currents of the given codes and the pump's compliance
    shape, as parameters of the model decks."""
    params = {name: f"{value:.10g}" for name, value in fit.items()}
    params.update({name: f"{value:.6g}" for name, value in filt.items()})
    params.update({name: f"{value:.6g}" for name, value in window.items()})
    for code, (i_up, i_down, offset) in currents.items():
        params[f"iup{code}"] = f"{i_up:.6g}"
        params[f"idn{code}"] = f"{i_down:.6g}"
        params[f"iof{code}"] = f"{offset:.6g}"
    up, down = shape
    for index, (point, share_up, share_down) in enumerate(zip(shape_points, up, down)):
        params[f"cv_{index}"] = f"{point:.6g}"
        params[f"su_{index}"] = f"{max(share_up, 0.0):.6g}"
        params[f"sd_{index}"] = f"{max(share_down, 0.0):.6g}"
    params["tper"] = f"{T_REF:.12g}"
    return params


def model_params(fit, window, filt, currents, shape_points, shape, offsets):
    """Parameters of bench/model.cir."""
    params = block_params(fit, window, filt, currents, shape_points, shape)
    params["off_hi"] = f"{offsets['hi'][0]:.6g}"
    params["off_lo"] = f"{offsets['lo'][0]:.6g}"
    params["comp_delay"] = f"{max(offsets['hi'][1], offsets['lo'][1]):.6g}"
    params["pol_hi"] = str(offsets["hi"][2])
    params["pol_lo"] = str(offsets["lo"][2])
    params["v_start"] = params["vmid"]
    params["ref_start"] = f"{REF_START:.12g}"
    return params


def run_model(name, folder, params, header, cells, library=None):
    """One run of bench/model.cir with the logic of one N; returns its records and CPU time."""
    folder.mkdir(parents=True, exist_ok=True)
    for link, target in (("logic.so", library or logic_library(name)),
                         ("vco_count.osdi", compile_oscillator(COUNT_SOURCE, COUNT_OSDI))):
        path = folder / link
        path.unlink(missing_ok=True)
        path.symlink_to(target)
    params = placed_gates(params)
    text = sim.bench("model", folder, params, header=header, cells=cells)
    if bad := COSIM_FAILURE.search(text):
        raise ModelError(f"{folder}: d_cosim reported '{bad.group(0)}'")
    records = {"divider": rising(transitions(folder / "div.txt")),
               "moduli": transitions(folder / "moduli.txt", 4),
               "lock": transitions(folder / "lock.txt"),
               "lol": transitions(folder / "lol.txt"),
               "cal": transitions(folder / "cal.txt"),
               "band": transitions(folder / "band.txt", 4),
               "icp": transitions(folder / "icp.txt", 3),
               "bias": transitions(folder / "bias.txt"),
               "cpu": sim.cpu_seconds(text),
               "points": points_per_cycle(text, loopgain.spice_number(str(params["tstop"])))}
    if "gt_0" in params:
        check_bias_alignment(records["bias"], float(params["gt_0"]))
    return records


def open_loop(folder, params, header, cells, ratio_name="n26p67", library=None):
    """The fit's constant alone, so the oscillator runs at a fixed frequency whatever vtune, band and
    temperature do: every divider cycle must then hold exactly its modulus. The constant is set
    OPEN_OFFSET above the run's own target, inside the band search's end tolerance, so that the
    search ends and the modulator issues its moduli. The offset also keeps the frequency off the
    deck's default of 4 GHz, so a constant that never reached the oscillator fails the counts."""
    frequency = RATIOS[ratio_name] * F_REF + OPEN_OFFSET
    fixed = dict(params, **{name: "0" for name in VCO_NAMES[1:]}, a0=f"{(1e9 / frequency) ** 2:.12g}")
    fixed["tstop"] = f"{OPEN_STOP:.6g}"
    records = run_model(ratio_name, folder, fixed, header, cells, library)
    worst, drift, issued = cycle_counts(records["divider"], records["moduli"], frequency)
    return {"worst": worst, "drift": drift, "cycles": len(issued), "moduli": sorted(set(issued.tolist())),
            "frequency": frequency, "cpu": records["cpu"]}


def modulator_moduli(moduli, ratio):
    """The distinct moduli that a MASH 1-1-1 can issue at ratio."""
    low, high = (int(numpy.floor(ratio)) + step for step in MASH_RANGE)
    return sorted({value for value in moduli if low <= value <= high})


def open_loop_faults(result, ratio, tolerance=COUNT_TOLERANCE, drift_limit=DRIFT_LIMIT_PPM, moduli=OPEN_MODULI):
    """Faults of the open-loop run: a cycle off its modulus, a drifting record, or too few distinct
    moduli to show that the modulator acted."""
    faults = []
    issued = modulator_moduli(result["moduli"], ratio)
    if result["worst"] > tolerance:
        faults.append(f"a divider cycle departs {result['worst']:.3g} cycles from its modulus")
    if abs(result["drift"]) > drift_limit:
        faults.append(f"the record drifts {result['drift']:+.3f} ppm")
    if len(issued) < moduli:
        faults.append(f"{len(issued)} distinct moduli of the modulator, fewer than {moduli}")
    return faults


def cold_start(name, folder, params, header, cells, temp, library=None, stop=COLD_STOP):
    run = dict(params, temp_start=temp, temp_stop=temp, tstop=f"{stop:.6g}", reset_time=f"{RESET_TIME:.6g}")
    records = run_model(name, folder, run, header, cells, library)
    locked = lock_time(records["lock"], RESET_TIME)
    result = {"lock_us": None if locked is None else locked * 1e6, "cpu": records["cpu"],
              "band": value_at(records["band"], stop), "icp": value_at(records["icp"], stop),
              "cal_fail": value_at(records["cal"], stop),
              "drops": lock_drops(records["lock"], records["lol"], RESET_TIME),
              "first_band": None if locked is None else value_at(records["band"], RESET_TIME + locked)}
    if locked is not None:
        start = RESET_TIME + locked + SETTLE
        result["freq_ppm"] = mean_frequency_ppm(records["divider"], records["moduli"], RATIOS[name], start, stop)
    return result


def end_code_params(params, fit, band, ratio, vmid, temp):
    """params with the oscillator's constant moved so that the band's vmid frequency lies END_BEYOND
    past the target (below it for band 0, above it for band 15), every band moving with it."""
    target = ratio * F_REF
    wanted = target - END_BEYOND if band == 0 else target + END_BEYOND
    now = float(vco_frequency(fit, band, vmid, temp)[0])
    a0 = fit["a0"] + (1e9 / wanted) ** 2 - (1e9 / now) ** 2
    return dict(params, a0=f"{a0:.10g}"), wanted


def drift_params(params, fit, ratio, vmid):
    """Parameters of the end-code lock-detection run: band 1's vmid frequency DRIFT_BELOW under the
    target at the start, and one linear temperature term in place of the fit's four, which takes it
    DRIFT_DROP lower at the end of the ramp; every band moves with it."""
    tref = fit["tref"]
    flat = dict(fit, ct1=0.0, ct2=0.0, ctv=0.0, ctb=0.0)
    start = ratio * F_REF - DRIFT_BELOW
    now = float(vco_frequency(flat, DRIFT_BAND, vmid, tref)[0])
    a0 = fit["a0"] + (1e9 / start) ** 2 - (1e9 / now) ** 2
    ct1 = ((1e9 / (start - DRIFT_DROP)) ** 2 - (1e9 / start) ** 2) / DRIFT_SPAN
    stop = DRIFT_START + DRIFT_LENGTH + DRIFT_TAIL
    return dict(params, a0=f"{a0:.10g}", ct1=f"{ct1:.10g}", ct2="0", ctv="0", ctb="0",
                temp_start=f"{tref:.6g}", temp_stop=f"{tref + DRIFT_SPAN:.6g}",
                ramp_start=f"{DRIFT_START:.6g}", ramp_stop=f"{DRIFT_START + DRIFT_LENGTH:.6g}",
                tstop=f"{stop:.6g}", reset_time=f"{RESET_TIME:.6g}")


def edge_ramp_params(params, fit, ratio, window, offsets, temps):
    """Parameters of a ramp meant to step the bank, and the figures of its set-up.

    The band is the one whose vmid frequency lies nearest the target at the start temperature.
    The drift's sign over the ramp (from the fit at vmid) gives the neighbour the tracker must step
    to. The constant a0 is moved so that the target lies between the band's vmid frequency and the
    neighbour's, SEARCH_MARGIN counts of the fine search from their midpoint, so that the search
    still picks the band and the lock sits as near the edge as the search allows. Where the fitted
    drift cannot take the band at the window edge (offset included) REACH_SHARE of a band step past
    the target by the end, a linear temperature term that is zero at the start makes up the rest."""
    start, end = temps
    vmid, target = window["vmid"], ratio * F_REF
    at = lambda values, band, vtune, temp: float(vco_frequency(values, band, vtune, temp)[0])
    band = min(BANDS, key=lambda code: abs(at(fit, code, vmid, start) - target))
    drift = at(fit, band, vmid, end) - at(fit, band, vmid, start)
    expected = 1 if drift > 0 else -1
    neighbour = band + expected
    if neighbour not in BANDS:
        raise ModelError(f"band {band} has no neighbour to step to at N = {ratio:.4f}")
    if band_gain(fit, band, window, start) <= 0:
        raise ModelError(f"the fit's Kvco in band {band} is not positive")

    # Lock placement
    moved = dict(fit)
    for _ in range(8):
        here, there = at(moved, band, vmid, start), at(moved, neighbour, vmid, start)
        step = abs(there - here)
        if step / 2 <= SEARCH_MARGIN * COUNT_HZ:
            raise ModelError(f"band step {step / 1e6:.1f} MHz leaves no room for the search's margin")
        wanted = target - numpy.sign(there - here) * (step / 2 - SEARCH_MARGIN * COUNT_HZ)
        moved["a0"] += (1e9 / wanted) ** 2 - (1e9 / here) ** 2
    here = at(moved, band, vmid, start)

    # Drift made up where the fit's own falls short
    edge = window["vhi"] + offsets["hi"] if expected < 0 else window["vlo"] + offsets["lo"]
    reach = at(moved, band, edge, end)
    wanted_end = target + expected * REACH_SHARE * step
    added = 0.0
    if expected * (reach - wanted_end) < 0:
        added = ((1e9 / wanted_end) ** 2 - (1e9 / reach) ** 2) / (end - start)
    final = dict(moved, ct1=moved["ct1"] + added, a0=moved["a0"] - added * (start - moved["tref"]))
    figures = {"band": band, "expected": expected, "start_hz": here, "share": abs(target - here) / step,
               "margin_counts": (step / 2 - abs(target - here)) / COUNT_HZ, "drift_hz": drift,
               "added_hz": at(final, band, vmid, end) - at(moved, band, vmid, end),
               "past_hz": expected * (at(final, band, edge, end) - target)}
    run = dict(params, a0=f"{final['a0']:.10g}", ct1=f"{final['ct1']:.10g}")
    return run, figures


def drift_judge(records):
    """Faults of the end-code lock-detection run: it must lock before the drift, step once, from
    band 1 onto band 0, with no loss of lock then, and flag exactly one loss more than the tracker's
    hold-off after that step (band 0 run out), with no relock. The sequencer's retry after the loss
    searches the bands again, so only the steps before the loss are judged. Returns the list of
    faults and a summary."""
    stop = DRIFT_START + DRIFT_LENGTH + DRIFT_TAIL
    faults = []
    locked = lock_time(records["lock"], RESET_TIME)
    if locked is None or RESET_TIME + locked > DRIFT_START:
        return ["no lock before the drift"], {}
    lost = rising(records["lol"])
    lost = lost[(lost > DRIFT_START) & (lost <= stop)]
    until = lost[0] if lost.size else stop
    steps = band_moves(records["band"], DRIFT_START, until)
    start_band = value_at(records["band"], DRIFT_START)
    relocks = rising(records["lock"])
    relocks = relocks[(relocks > DRIFT_START) & (relocks <= stop)]
    if start_band != DRIFT_BAND:
        faults.append(f"band {start_band} at the drift's start, not {DRIFT_BAND}")
    if [band for _, band in steps] != [0]:
        faults.append(f"band steps {[band for _, band in steps]} before the loss, not one step onto band 0")
    if lost.size != 1:
        faults.append(f"{lost.size} losses of lock, not one")
    elif steps and lost[0] < steps[0][0] + HOLD:
        faults.append(f"the loss came {(lost[0] - steps[0][0]) * 1e6:.2f} us after the step onto band 0, "
                      f"inside the tracker's hold-off")
    if relocks.size:
        faults.append(f"{relocks.size} relocks")

    # Past the loss band 0 is out of reach, so slips there are the loss itself
    divider = numpy.asarray(records["divider"], float)
    errors = detector_errors(divider[divider <= until], DRIFT_START)
    summary = {"lock_us": locked * 1e6, "steps": steps, "lost": lost.tolist(), "relocks": relocks.size,
               "slips": slips(errors), "worst_ns": float(numpy.max(numpy.abs(errors))) * 1e9}
    return faults, summary


def end_code_drift(folder, params, fit, vmid, header, cells, library=None):
    run = drift_params(params, fit, RATIOS[DRIFT_RATIO], vmid)
    records = run_model(DRIFT_RATIO, folder, run, header, cells, library)
    faults, summary = drift_judge(records)
    return {"faults": faults, "cpu": records["cpu"], **summary}


def ramp(name, folder, params, header, cells, length=None, library=None, temps=(-40.0, 125.0), expected=0,
         band=None):
    """A cold start at the first temperature, then a ramp to the second. expected and band: the step
    direction the ramp must take and the band its lock was placed in (0 and None: neither judged)."""
    length = RAMP_LENGTH if length is None else length
    stop = RAMP_START + length + RAMP_TAIL
    run = dict(params, temp_start=f"{temps[0]:g}", temp_stop=f"{temps[1]:g}", ramp_start=f"{RAMP_START:.6g}",
               ramp_stop=f"{RAMP_START + length:.6g}", tstop=f"{stop:.6g}", reset_time=f"{RESET_TIME:.6g}")
    records = run_model(name, folder, run, header, cells, library)
    faults, summary = ramp_judge(records, RAMP_START, stop, expected, band)
    return {"locked": "lol" in summary, "faults": faults, "cpu": records["cpu"], "points": records["points"],
            **summary}


def lock_voltage(fit, band, temp, ratio, f_ref=F_REF, low=0.0, high=1.5):
    """Tuning voltage at which the fit gives ratio times the reference, by bisection."""
    target = ratio * f_ref
    f_low, f_high = (vco_frequency(fit, band, value, temp)[0] for value in (low, high))
    if not min(f_low, f_high) <= target <= max(f_low, f_high):
        raise ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz between {low} and {high} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (vco_frequency(fit, band, middle, temp)[0] < target) == (f_low < target):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def modulator_library(output=COSIM):
    """The modulator alone (loop_logic), built when missing or older than its sources."""
    top, sources, parameters = cosim.LIBRARIES["loop_logic"]
    library = output / "loop_logic.so"
    newest = max((sim.ROOT / source).stat().st_mtime for source in sources)
    if library.exists() and library.stat().st_mtime >= newest:
        return library
    output.mkdir(parents=True, exist_ok=True)
    try:
        return cosim.build("loop_logic", top, sources, parameters, output)
    except cosim.BuildError as failure:
        raise ModelError(str(failure)) from None


def step_response(folder, params, fit, band, code, temp, header, cells, step=STEP, span=(0.0, 1.5)):
    """Model run from lock at a fixed band and pump code, N = 26 2/3, with the reference moved by
    step. The lock voltage is sought inside span. Returns the divider-edge times after the step
    (s, from the step) and the VCO phase error at each (s, against the ideal N f_ref phase, zero
    mean over the cycles before the step)."""
    ratio = RATIOS["n26p67"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for link, target in (("logic.so", modulator_library()), ("vco_phase.osdi", compile_oscillator())):
        path = folder / link
        path.unlink(missing_ok=True)
        path.symlink_to(target)

    # The step moves the reference while both trains are low, three quarters
    # into a period.
    cycles = round(STEP_SETTLE / T_REF)
    step_time = REF_START + (cycles + 0.75) * T_REF
    stop = step_time + STEP_RECORD
    vtune = lock_voltage(fit, band, temp, ratio, low=span[0], high=span[1])
    run = dict(params, band=band, pump_code=code, temp_start=temp, temp_stop=temp, v_start=f"{vtune:.6f}",
               ref_step=f"{step:.6g}", step_time=f"{step_time:.9g}", tstop=f"{stop:.9g}",
               reset_time=f"{RESET_TIME:.6g}", x_start="-26")
    text = sim.bench("model_step", folder, run, header=header, cells=cells)
    if bad := COSIM_FAILURE.search(text):
        raise ModelError(f"{folder}: d_cosim reported '{bad.group(0)}'")
    return step_record(folder, step_time, ratio)


def step_record(folder, step_time, ratio=RATIOS["n26p67"]):
    """Divider-edge times after the step and the VCO phase error at each, from a step run's records."""
    divider = rising(transitions(Path(folder) / "div.txt"))
    moduli = transitions(Path(folder) / "moduli.txt", 4)
    keep = divider > step_time - 0.5e-6
    times, error = vco_phase_error(divider[keep], moduli, ratio)
    before = times < step_time
    error = error - numpy.mean(error[before])
    return times[~before] - step_time, error[~before]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def fit_corner(header, netlist, folder, vdd, corner_temp):
    """Block runs at the corner and the fits that the model takes. The bias and filter run comes
    first, since the others take the window from it; the rest share one pool. Each oscillator
    frequency is filed against the vtune that its run settled to, not the vcp it asked for."""
    cells = sim.with_levels(netlist, folder)
    values = filter_run(header, cells, folder)
    window, filt = bias_and_filter(header, cells, folder, values)

    oscillator_folder = folder / "vco"
    oscillator_folder.mkdir(parents=True, exist_ok=True)
    levels = sim.with_levels(netlist, oscillator_folder, ("qvco",))
    headers = {temp: (header if abs(temp - corner_temp) <= 1 else header_at(header, temp, oscillator_folder))
               for temp in TEMPERATURES}
    points = oscillator_points(window, corner_temp)
    jobs = ([("bias", None), ("comparators", None)] + [("pump", code) for code in CODES]
            + [("vco", point) for point in points])

    def one(job):
        kind, what = job
        if kind == "bias":
            return bias_start(header, cells, folder, values["gate_v"])
        if kind == "comparators":
            return comparators(header, cells, folder, vdd)
        if kind == "pump":
            return pump_run(header, cells, folder, what)
        return oscillator_run(headers, levels, oscillator_folder, what, vdd)

    results = sim.parallel(one, jobs)
    gates, offsets = results[:2]
    currents, shape_points, shape = pump_figures(dict(zip(CODES, results[2:2 + len(CODES)])), window, vdd)
    first = 2 + len(CODES)
    runs = results[first:first + len(points)]
    samples = [(band, run["vtune_v"], temp, run["freq"]) for (band, _, temp), run in zip(points, runs)]
    offsets_tune = [run["vtune_v"] - vcp for (_, vcp, _), run in zip(points, runs)]
    fit, worst = fit_vco(samples, window["vmid"], corner_temp)
    return {"cells": cells, "window": window, "filter": filt, "offsets": offsets, "currents": currents,
            "points": shape_points, "shape": shape, "fit": fit, "fit_error": worst, "samples": samples,
            "tune_offset": worst_offset(offsets_tune), "gates": gates, "gate_bias": values["gate_v"]}


def corner_params(header, netlist, folder, vdd, corner_temp):
    """Block runs, fits and the parameters of the model decks at one corner. Every model run
    carries the gate error of the bias start, aligned to its own bias_en."""
    blocks = fit_corner(header, netlist, folder, vdd, corner_temp)
    return blocks, blocks_params(blocks, corner_temp)


def blocks_params(blocks, corner_temp):
    """Parameters of the model decks from the block figures and fits of one corner, with the gate
    error of the bias start."""
    params = model_params(blocks["fit"], blocks["window"], blocks["filter"], blocks["currents"],
                          blocks["points"], blocks["shape"], blocks["offsets"])
    gates = blocks["gates"]
    times, values, departure = gate_points(gates["time"], gates["error"])
    if departure > GATE_FIT:
        raise ModelError(f"the {GATE_POINTS} points of the gate error depart {departure * 1e3:.2f} mV from its "
                         f"record, over {GATE_FIT * 1e3:.0f} mV")
    gates["departure"] = departure
    params.update(gate_params(times, values, bias_enable_time(), *fit_span(blocks["samples"], corner_temp)))
    return params


def main():
    started = clock.time()
    header, netlist = sim.inputs()
    corner, vdd, corner_temp = sim.corner()
    folder = sim.workdir("model")

    # The logic libraries first, so that a missing logic top fails the bench
    # before the block runs.
    for name in RATIOS:
        logic_library(name)
    compile_oscillator()
    compile_oscillator(COUNT_SOURCE, COUNT_OSDI)
    blocks, params = corner_params(header, netlist, folder, vdd, corner_temp)
    cells = blocks["cells"]
    block_cpu = sim.children_cpu()

    # The pump-code table from the loop-gain rule at the corner, built into
    # the logic in place of the registers' reset table, in the corner's own
    # folder (two corners may find the same table)
    table = pump_table(blocks["fit"], blocks["window"], corner_temp)
    libraries = dict(zip(RATIOS, sim.parallel(lambda name: logic_library(name, output=folder / "logic", table=table),
                                              list(RATIOS))))

    # Ramps: comparators at opposed 3 sigma, and the locks of the edge ramps
    # placed next to the window edge that their drift moves towards
    def ramp_setups(mismatch):
        nominal = {side: blocks["offsets"][side][0] for side in ("hi", "lo")}
        sigma = mismatch_spread(mismatch)
        offsets = opposed_offsets(nominal, sigma)
        base = dict(params, off_hi=f"{offsets['hi']:.6g}", off_lo=f"{offsets['lo']:.6g}")
        found = {}
        for name, ratio in RATIOS.items():
            temps = RAMP_TEMPERATURES[name]
            if name in EDGE_RAMPS:
                found[name] = (*edge_ramp_params(base, blocks["fit"], ratio, blocks["window"], offsets, temps), temps)
            else:
                found[name] = (base, None, temps)
        return sigma, offsets, found

    setups = {}

    def one(job):
        kind, name = job
        work = folder / f"{kind}_{name}"
        if kind == "ramp":
            run, placed, temps = setups[name]
            return job, ramp(name, work, run, header, cells, library=libraries[name], temps=temps,
                             expected=placed["expected"] if placed else 0, band=placed["band"] if placed else None)
        if kind == "drift":
            return job, end_code_drift(work, params, blocks["fit"], blocks["window"]["vmid"], header, cells,
                                       libraries[DRIFT_RATIO])
        if kind == "cold":
            return job, cold_start(name, work, params, header, cells, corner_temp, libraries[name])
        if kind == "end":
            ratio_name, band = END_CASES[name]
            moved, _ = end_code_params(params, blocks["fit"], band, RATIOS[ratio_name], blocks["window"]["vmid"],
                                       corner_temp)
            return job, cold_start(ratio_name, work, moved, header, cells, corner_temp, libraries[ratio_name])
        return job, open_loop(work, params, header, cells, name, libraries[name])

    # The open loop first, since the other figures rest on it, beside the cold
    # starts and the two end-code starts. The ramps run only once the three
    # cold starts have locked, so that a loop that never locks fails the bench
    # without 2 ms runs.
    results = dict(sim.parallel(one, [("open", "n26p67")] + [("cold", name) for name in RATIOS]
                                + [("end", name) for name in END_CASES]))
    opened = results[("open", "n26p67")]
    print(f"note: open loop at a fixed {opened['frequency'] / 1e9:.4f} GHz, {opened['cycles']} divider cycles of "
          f"{len(opened['moduli'])} moduli ({' '.join(str(value) for value in opened['moduli'])}): worst count error "
          f"{opened['worst']:.2e} cycles, drift {opened['drift']:+.3f} ppm, "
          f"{len(modulator_moduli(opened['moduli'], RATIOS['n26p67']))} moduli of the modulator's range "
          f"(CPU {opened['cpu']:.0f} s)")
    if faults := open_loop_faults(opened, RATIOS["n26p67"]):
        raise ModelError(f"the open-loop check failed: {'; '.join(faults)}")
    ramps_run = all(results[("cold", name)]["lock_us"] is not None for name in RATIOS)

    # The ramps alone take the comparators' spread, so its runs wait for the
    # cold starts as well
    mismatch = []
    if ramps_run:
        used = sim.children_cpu()
        mismatch = sim.parallel(lambda seed: comparator_sample(header, cells, folder, vdd, seed), list(MISMATCH_SEEDS))
        block_cpu += sim.children_cpu() - used
        sigma, ramp_offsets, found = ramp_setups(mismatch)
        setups.update(found)
        results.update(sim.parallel(one, [("ramp", name) for name in RATIOS] + [("drift", "end0")]))

    window, filt, fit, gates = blocks["window"], blocks["filter"], blocks["fit"], blocks["gates"]
    print(f"note: window {window['vlo']:.4f} / {window['vmid']:.4f} / {window['vhi']:.4f} V (bias block); "
          f"filter R1 {filt['r1'] / 1e3:.3f} kohm, C1 {filt['c1'] * 1e12:.2f} pF, C2 {filt['c2'] * 1e12:.3f} pF, "
          f"R3 {filt['r3'] / 1e3:.3f} kohm, C3 with varactors {filt['c3'] * 1e12:.3f} pF")
    print(f"note: oscillator fit over {len(blocks['samples'])} block runs on their settled vtune, worst error "
          f"{blocks['fit_error'] / 1e6:.2f} MHz; worst settled vtune - vcp {blocks['tune_offset'] * 1e3:+.1f} mV")
    span = fit_span(blocks["samples"], corner_temp)
    print(f"note: bias start: varactor gates {gates['error'][0] * 1e3:+.0f} mV from their operating point "
          f"{blocks['gate_bias']:.4f} V at bias_en, within {GATE_SETTLED * 1e3:.0f} mV of their held value from "
          f"{gates['settle'] * 1e6:.2f} us, held {gates['held'] * 1e3:+.2f} mV from the operating point while preset "
          f"is high (the relaxation after preset falls is not modelled; the error stays at the held value); "
          f"{GATE_POINTS} points within {gates['departure'] * 1e3:.2f} mV of the record, from bias_en at "
          f"{bias_enable_time() * 1e9:.3f} ns; push bounded to vtune {span[0]:.3f} to {span[1]:.3f} V "
          f"(CPU {gates['cpu']:.0f} s)")
    for side in ("hi", "lo"):
        offset, delay, polarity = blocks["offsets"][side]
        print(f"note: comparator {side}: offset {offset * 1e3:+.3f} mV, decision {delay * 1e9:.3f} ns"
              + ("" if polarity > 0 else ", output inverted"))
    print(f"note: pump-code table from the loop-gain rule (Kvco of the fit from vlo to vhi), bands 0 to 15: "
          f"{' '.join(str(code) for code in table)}")
    for code in CODES:
        i_up, i_down, offset = blocks["currents"][code]
        print(f"note: pump code {code}: up {i_up * 1e6:.2f} uA, down {i_down * 1e6:.2f} uA, "
              f"mismatch {200 * (i_up - i_down) / (i_up + i_down):+.2f} %, offset {offset * 1e6:.2f} uA")

    loops = band_loops(fit, window, corner_temp, table, blocks["currents"], filt, RATIOS["n26p67"])
    loop_text = lambda loop: (f"Kvco {loop['kvco'] / 1e6:.0f} MHz/V, code {loop['code']}: unity gain "
                              f"{loop['unity'] / 1e6:.2f} MHz, -3 dB bandwidth {loop['bandwidth'] / 1e6:.2f} MHz, "
                              f"phase margin {loop['margin']:.1f} deg, peaking {loop['peaking']:.2f} dB")
    for band, loop in loops.items():
        print(f"note: loop of band {band} at N = {RATIOS['n26p67']:.4f}: {loop_text(loop)}")
    worst = worst_loops(loops)
    print("note: loop over the 16 bands: unity gain {:.2f} MHz (band {}) to {:.2f} MHz (band {}), -3 dB bandwidth "
          "{:.2f} MHz (band {}) to {:.2f} MHz (band {}), least phase margin {:.1f} deg (band {}), most peaking "
          "{:.2f} dB (band {})".format(
              worst["unity_low"][1]["unity"] / 1e6, worst["unity_low"][0],
              worst["unity_high"][1]["unity"] / 1e6, worst["unity_high"][0],
              worst["bandwidth_low"][1]["bandwidth"] / 1e6, worst["bandwidth_low"][0],
              worst["bandwidth_high"][1]["bandwidth"] / 1e6, worst["bandwidth_high"][0],
              worst["margin"][1]["margin"], worst["margin"][0], worst["peaking"][1]["peaking"], worst["peaking"][0]))

    # A start counts only if it locked and kept its lock to the end of the run
    worst_lock, starts_good = None, True
    for name, ratio in RATIOS.items():
        run = results[("cold", name)]
        code = run["icp"]
        text = f"note: cold start N = {ratio:.4f}: "
        if run["lock_us"] is None:
            text += "no lock"
            starts_good = False
        else:
            text += f"lock {run['lock_us']:.2f} us from power-up in band {run['first_band']}"
            worst_lock = run["lock_us"] if worst_lock is None else max(worst_lock, run["lock_us"])
        text += f", band {run['band']}{' (end code)' if run['band'] in (0, 15) else ''} at the end, pump code {code}, "
        text += f"cal_fail {run['cal_fail']}"
        if "freq_ppm" in run:
            text += f", mean frequency {run['freq_ppm']:+.2f} ppm"
        if run["drops"]:
            text += ", lock dropped at " + ", ".join(f"{time * 1e6:.2f}" for time in run["drops"]) + " us"
            starts_good = False
        print(text + f" (CPU {run['cpu']:.0f} s)")
        if "freq_ppm" in run and abs(run["freq_ppm"]) > FREQUENCY_LIMIT_PPM:
            raise ModelError(f"closed-loop mean frequency {run['freq_ppm']:+.2f} ppm at N = {ratio:.4f}")
        if code != table[run["band"]]:
            raise ModelError(f"the logic drove pump code {code} in band {run['band']}, where the table built "
                             f"into it holds {table[run['band']]}")
        loop = band_loops(fit, window, corner_temp, table, blocks["currents"], filt, ratio)[run["band"]]
        print(f"note: loop of cold start N = {ratio:.4f}, band {run['band']}: {loop_text(loop)}")

    # An end-code start counts as locked only on its end band and without cal_fail
    ends_locked = True
    for name, (ratio_name, band) in END_CASES.items():
        run, ratio = results[("end", name)], RATIOS[ratio_name]
        _, wanted = end_code_params(params, fit, band, ratio, window["vmid"], corner_temp)
        text = (f"note: end-code cold start N = {ratio:.4f}, band {band}'s vmid frequency moved to "
                f"{wanted / 1e9:.4f} GHz: ")
        good = run["lock_us"] is not None and run["band"] == band and run["cal_fail"] == 0 and not run["drops"]
        text += f"lock {run['lock_us']:.2f} us" if run["lock_us"] is not None else "no lock"
        text += f", band {run['band']}, pump code {run['icp']}, cal_fail {run['cal_fail']}"
        if "freq_ppm" in run:
            text += f", mean frequency {run['freq_ppm']:+.2f} ppm"
            good = good and abs(run["freq_ppm"]) <= FREQUENCY_LIMIT_PPM
        if run["drops"]:
            text += ", lock dropped at " + ", ".join(f"{time * 1e6:.2f}" for time in run["drops"]) + " us"
        print(text + f" (CPU {run['cpu']:.0f} s)" + ("" if good else f", not locked on band {band} to the end"))
        ends_locked = ends_locked and good
        if good and worst_lock is not None:
            worst_lock = max(worst_lock, run["lock_us"])

    if ramps_run:
        print(f"note: comparator mismatch over {len(mismatch)} runs (seeds {MISMATCH_SEEDS[0]} to "
              f"{MISMATCH_SEEDS[-1]}): sigma {sigma['hi'] * 1e3:.3f} mV (hi), {sigma['lo'] * 1e3:.3f} mV (lo); the "
              f"ramps take {ramp_offsets['hi'] * 1e3:+.3f} mV (hi) and {ramp_offsets['lo'] * 1e3:+.3f} mV (lo), "
              f"nominal and {SIGMAS} sigma opposed, the narrower window")
    else:
        print("note: comparator mismatch runs not made, since a cold start did not lock")
    for name, ratio in RATIOS.items():
        if not ramps_run:
            break
        _, placed, (start, end) = setups[name]
        text = f"note: ramp N = {ratio:.4f}, {start:g} to {end:g} C: "
        if placed is None:
            print(text + "searched as in the cold starts, no step required")
            continue
        side = "above" if placed["expected"] < 0 else "below"
        print(text + f"lock placed in band {placed['band']}, target {placed['share']:.2f} of a band step {side} "
              f"its vmid frequency ({placed['start_hz'] / 1e9:.4f} GHz at {start:g} C), "
              f"{placed['margin_counts']:.2f} counts from the midpoint; drift at vmid {placed['drift_hz'] / 1e6:+.1f} "
              f"MHz fitted, {placed['added_hz'] / 1e6:+.1f} MHz added, so that at the end band {placed['band']} at the "
              f"window edge falls {placed['past_hz'] / 1e6:.1f} MHz short of the target; steps to band "
              f"{placed['band'] + placed['expected']} required")

    lol, slip, judged, ramp_faults = 0, 0, ramps_run, []
    if not ramps_run:
        print("note: ramps not run, since a cold start did not lock")
    for name, ratio in RATIOS.items():
        if not ramps_run:
            break
        run = results[("ramp", name)]
        text = f"note: ramp N = {ratio:.4f}: band {run['bands'][0]} at the start and {run['bands'][1]} at the end, "
        text += "steps " + (", ".join(f"to {band} at {time * 1e6:.2f} us" for time, band in run["steps"]) or "none")
        if run["locked"]:
            lol += run["lol"]
            slip += run["slips"]
            text += (f", worst detector error {run['worst_ns']:.2f} ns, {run['lol']} lol flags or relocks, "
                     f"{run['slips']} slips")
        else:
            judged = False
        ramp_faults += [f"ramp N = {ratio:.4f}: {fault}" for fault in run["faults"]]
        print(text + (f"; {'; '.join(run['faults'])}" if run["faults"] else "")
              + f" ({run['points']:.1f} time points a reference cycle, CPU {run['cpu']:.0f} s)")

    drift_good = drift_slips = False
    if ramps_run:
        drift = results[("drift", "end0")]
        text = f"note: end-code lock detection at N = {RATIOS[DRIFT_RATIO]:.4f}: "
        if drift.get("steps") is not None:
            text += (f"lock {drift['lock_us']:.2f} us, band steps "
                     + (", ".join(f"to {band} at {time * 1e6:.2f} us" for time, band in drift["steps"]) or "none")
                     + ", losses of lock at " + (", ".join(f"{time * 1e6:.2f}" for time in drift["lost"]) or "none")
                     + f" us, {drift['relocks']} relocks, {drift['slips']} slips before the first loss, worst "
                       f"detector error {drift['worst_ns']:.2f} ns")
            slip += drift["slips"]
            drift_slips = True
        drift_good = not drift["faults"]
        print(text + (f"; {'; '.join(drift['faults'])}" if drift["faults"] else "") + f" (CPU {drift['cpu']:.0f} s)")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    total = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"note: block runs CPU {block_cpu:.0f} s, bench CPU {total:.0f} s (user + system), "
          f"wall time {clock.time() - started:.0f} s")
    if worst_lock is not None and starts_good and ends_locked:
        print(f"note: slowest lock of the cold starts {worst_lock:.3f} us (lock_time_us is the coldstart bench's row)")
    else:
        print("note: a cold start did not lock or lost its lock, or an end-code start did not lock on its end band "
              "and keep it")
    if not ramps_run:
        print("note: ramp_lol_flags and ramp_slips not printed, since the ramps were not run")
    elif not judged:
        print("note: ramp_lol_flags and ramp_slips not printed, since a ramp run never locked")
    elif ramp_faults:
        print("note: ramp_lol_flags and ramp_slips not printed, since a ramp failed its bank-step check")
    else:
        if drift_good:
            print(f"ramp_lol_flags = {lol}")
        else:
            print("note: ramp_lol_flags not printed, since the end-code lock-detection run failed")
        if drift_slips:
            print(f"ramp_slips = {slip}")
        else:
            print("note: ramp_slips not printed, since the end-code lock-detection run never locked")
    if ramp_faults:
        raise ModelError("; ".join(ramp_faults))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, sim.SimError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        sim.print_cpu()
