# ----------------------------------------------------------------------------
# startup.py: QVCO start-up bench, I must lead Q from every start
# ----------------------------------------------------------------------------
# Two identical cores with one crossed coupling can run with Q 90 degrees
# behind I or 90 degrees ahead of it. The bench starts the QVCO, with its
# output and divider buffers as loads, from supply ramps (seeded noise in the
# tanks) and from tanks already ringing at full swing in the Q-first mode, at
# the end codes and a middle code, at the edges of the tuning window, with
# fixed-seed mismatch samples of the kit's models. Each start must end in a
# sustained oscillation with Q lagging I; the figure is the least lag over all
# starts. A start that dies or keeps shrinking fails the bench.
import os
import re
import sys
from pathlib import Path

import numpy

from lanepll import phase, sim, vco

# Every start at once: the bench then frees its sign-off slot soonest, which
# the loop bench at the last corner is waiting for.
PROCESSES = int(os.environ.get("LANEPLL_PROCESSES", 10))
STEP = 4e-12
RAMP = 2e-9          # supply ramp, 0 to vdd
NOISE_STOP = 3e-9    # seeded noise current into each tank node until then
NOISE_RMS = 50e-6    # per node, in 20 ps steps
NOISE_STEP = 20e-12
DRIVE = 4e-3         # peak of the Q-first drive across each tank
DRIVE_STOP = 4e-9    # the drive fades out around this time
STOP = 60e-9
MEASURE = 8e-9       # the phase and swing are read over the last MEASURE of the run
MIN_SWING = 0.5      # differential peak-to-peak at the end of the run
MIN_HOLD = 0.9       # least ratio of the swing in the last half of MEASURE to the half before
WINDOW = {"lo": 0.35, "mid": 0.50, "hi": 0.65}

# Band frequencies for the Q-first drive: a rough line through the vco bench
# at tt (band 0 near 4.45 GHz at mid window, band 15 near 3.65 GHz). The drive
# only has to set the phase order of the two tanks, not match the band.
F_BAND0 = 4.45e9
F_BAND15 = 3.65e9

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
    text, count = re.subn(r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", text, flags=re.M)
    if count == 0:
        text += f".option seed={seed}\n"
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def noise_source(name, plus, minus, seed):
    """Seeded piecewise-linear noise current between two nodes."""
    rng = numpy.random.default_rng(seed)
    times = numpy.arange(0, NOISE_STOP + NOISE_STEP, NOISE_STEP)
    values = rng.normal(0, NOISE_RMS, len(times))
    values[-1] = 0
    points = " ".join(f"{t:.4g} {v:.4g}" for t, v in zip(times, values))
    return f"{name} {plus} {minus} pwl({points})"


def drive_sources(band):
    """Currents that ring the tanks at full swing with Q ahead of I by 90 degrees."""
    freq = F_BAND0 + (F_BAND15 - F_BAND0) * band / 15
    fade = f"0.5*(1-tanh((time-{DRIVE_STOP:.3g})/0.3n))"
    return (f"bdi ip in i={DRIVE:.4g}*sin(6.283185307*{freq:.5g}*time)*{fade}\n"
            f"bdq qp qn i={DRIVE:.4g}*sin(6.283185307*{freq:.5g}*time+1.570796327)*{fade}")


def deck(header, netlist, case, vdd):
    name, start, band, point, seed = case
    vtune = WINDOW[point] * vdd
    if start == "ramp":
        supply = f"pwl(0 0 {RAMP:.3g} {vdd})"
        excite = "\n".join(noise_source(f"in{k}", node, "0", (seed or 0) * 10 + k)
                           for k, node in enumerate(("ip", "in", "qp", "qn")))
    else:
        supply = f"{vdd}"
        excite = drive_sources(band)
    bits = "\n".join(f"eb{k} b{k} 0 vdd 0 {(band >> k) & 1}" for k in range(4))
    return f"""* start-up bench, {name}
.include {header}
.include {netlist}
.option method=trap xmu=0.4

* ---- supply, bias and band ----------------------------------------------------
vsup  vdd  0 {supply}
ebuf  vddb 0 vdd 0 1
een   en   0 vdd 0 1
{vco.BIAS}
{bits}

* ---- tuning voltage ({point} of the window) --------------------------------------
vtsrc vts 0 {vtune:.4f}
rtune vts vtune 100

* ---- oscillator and its loads ------------------------------------------------
{vco.LOADS}

* ---- start ({start}) -------------------------------------------------------------
{excite}

.tran {STEP} {STOP} 0 {STEP}
.control
run
wrdata tank.dat v(ip) v(in) v(qp) v(qn)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def q_lag(time, tank):
    """Lag of Q behind I in degrees at the end of the run, its spread and the frequency."""
    keep = time >= STOP - MEASURE
    time, tank = time[keep], tank[keep]
    i = tank[:, 0] - tank[:, 1]
    q = tank[:, 2] - tank[:, 3]
    half = time >= STOP - MEASURE / 2
    for label, signal in (("I", i), ("Q", q)):
        swing, before = numpy.ptp(signal[half]), numpy.ptp(signal[~half])
        if swing < MIN_SWING:
            raise sim.SimError(f"{label} swing {swing:.3f} V at the end, under {MIN_SWING} V")
        if swing < MIN_HOLD * before:
            raise sim.SimError(f"{label} swing falling: {before:.3f} V then {swing:.3f} V")
    freq = vco.frequency(time, i)
    ei, eq = phase.crossings(time, i, 0.0), phase.crossings(time, q, 0.0)
    lags = []
    for edge in ei[1:-1]:
        later = eq[eq >= edge]
        if len(later):
            lag = (later[0] - edge) * freq * 360
            lags.append(lag if lag <= 180 else lag - 360)
    if len(lags) < 10:
        raise sim.SimError(f"only {len(lags)} I edges with a Q edge after them")
    return float(numpy.mean(lags)), float(numpy.std(lags)), freq


def start_time(time, tank):
    """End of the last nanosecond in which the I swing was under half its final value."""
    i = tank[:, 0] - tank[:, 1]
    final = numpy.ptp(i[time >= STOP - MEASURE / 2])
    began = 0.0
    for begin in numpy.arange(0, STOP - 1e-9, 1e-9):
        window = (time >= begin) & (time < begin + 1e-9)
        if numpy.ptp(i[window]) < final / 2:
            began = begin + 1e-9
    return began


def start(header, netlist, folder, case, vdd):
    name, _, _, _, seed = case
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    models = mismatch_header(header, seed, work) if seed is not None else header
    try:
        sim.run(deck(models, netlist, case, vdd), work, name)
        time, tank = sim.wrdata(work / "tank.dat", 4)
        lag, spread, freq = q_lag(time, tank)
    except (sim.SimError, phase.MeasureError) as failure:
        raise sim.SimError(f"{name}: {failure}") from None
    return name, lag, spread, freq, start_time(time, tank)


def attempt(header, netlist, folder, case, vdd):
    """One start; a failure comes back as its message so that every start is reported."""
    try:
        return start(header, netlist, folder, case, vdd)
    except sim.SimError as failure:
        return str(failure)


def main():
    header, netlist = sim.inputs()
    corner, vdd, _ = sim.corner()
    folder = sim.workdir("startup")
    netlist = sim.with_levels(netlist, folder, ("qvco",))
    only = sys.argv[1:]
    cases = [case for case in CASES if not only or case[0] in only]
    results = vco.parallel(lambda case: attempt(header, netlist, folder, case, vdd), cases, PROCESSES)
    failed = [result for result in results if isinstance(result, str)]
    for result in results:
        if isinstance(result, str):
            print(f"note: {corner} {result}", file=sys.stderr)
            continue
        name, lag, spread, freq, began = result
        print(f"note: {corner} {name}: Q lags I by {lag:.1f} deg (spread {spread:.1f}) at {freq / 1e9:.4f} GHz,"
              f" swing last under half its final value at {began * 1e9:.0f} ns", file=sys.stderr)
    if failed:
        raise sim.SimError(f"{len(failed)} of {len(cases)} starts failed")
    print(f"q_lag_min_deg = {min(result[1] for result in results):.2f}")


if __name__ == "__main__":
    sim.entry(main)
