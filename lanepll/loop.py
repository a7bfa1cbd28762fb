# ----------------------------------------------------------------------------
# loop.py: closed-loop bench, settling and transistor runs
# ----------------------------------------------------------------------------
import os
import re
import sys
import threading
import time
from pathlib import Path

import numpy

from lanepll import cosim, div, loopgain, phase, sim

F_REF           = 150e6
RATIO           = 80 / 3
T_REF           = 1 / F_REF
T_VCO           = 1 / (RATIO * F_REF)
STEP            = 0.5e-9
EDGE            = 150e-12
STDCELLS        = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIBRARIES       = ("loop_logic", "behav_div")

# Settling run
SETTLE_CYCLES   = 400
ALIGN_CYCLES    = 40
ALIGN_ATTEMPTS  = 6
ALIGN_TOLERANCE = 20e-12
EDGE_TOLERANCE  = 1e-12
FIRST_EDGE      = 3e-9
GATE            = 60e-9
GATE_DELAY      = 1e-12

# Transistor run
TRANSISTOR_CYCLES = 10
BURST_PERIOD    = 2e-9
BURST_CYCLES    = 9
REF_START       = 20e-9
READY_CYCLES    = 1
LONGEST_CYCLE   = 32 * T_VCO
STOP_MARGIN     = 1e-9
CODE_SAMPLE     = 0.5e-9
RERUN_TRTOLS    = (2, 1)

# Model from a transistor run's jump
REPLAY_PRE      = 20 * T_REF
REPLAY_STEP     = 20e-12
REPLAY_STARTS   = (-24, -22, -26, -20, -28, -18, -30, -32)
REPLAY_SEARCH   = 24


class LoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Progress and CPU time
# ----------------------------------------------------------------------------
class Log:
    """Start and end of every run on stderr, with the CPU time of its ngspice process."""

    def __init__(self, corner):
        self.corner = corner
        self.times = []
        self.lock = threading.Lock()
        self.start = time.monotonic()

    def say(self, message):
        minutes = (time.monotonic() - self.start) / 60
        with self.lock:
            sys.stderr.write(f"loop {self.corner} +{minutes:5.1f} min: {message}\n")
            sys.stderr.flush()

    def run(self, label, function):
        self.say(f"{label} started")
        text = function()
        seconds = sim.cpu_seconds(text)
        self.times.append((label, seconds))
        self.say(f"{label} ended, {seconds:.0f} s CPU")
        return text


# ----------------------------------------------------------------------------
# Reference source
# ----------------------------------------------------------------------------
def reference_edges(start, cycles):
    """Rising-edge mid-points of the reference."""
    return start + T_REF * numpy.arange(cycles)


def reference_falls(edges):
    """Falling mid-points: half the way to the next rising edge, at most half a period."""
    return [rise + min(T_REF, following - rise) / 2 for rise, following in zip(edges, [*edges[1:], edges[-1] + T_REF])]


def reference_pwl(edges, vdd, falls=None):
    """A 0-to-vdd pulse train with straight 150 ps edges centred on the given mid-points."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(edges, reference_falls(edges) if falls is None else falls):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def write_reference(path, edges, vdd, falls=None):
    """The include file of the transistor deck that holds its reference source."""
    path.write_text(f"* reference edge train, written by the loop bench\nvref refsrc 0 pwl({reference_pwl(edges, vdd, falls)})\n")


# ----------------------------------------------------------------------------
# Pump code
# ----------------------------------------------------------------------------
def kvco(fit):
    """Gain of the fitted band across the tuning window (second to fourth point), in Hz/V."""
    vtunes, freqs = fit
    return (freqs[3] - freqs[1]) / (vtunes[3] - vtunes[1])


def pump_code(kvco):
    """Pump code for the fitted gain, by the loop-gain rule."""
    return loopgain.pump_code(kvco)


def nominal_lag(code):
    """Divider lag behind the reference in lock, from the offset current."""
    return loopgain.lock_offset(code)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def event_edges(path, rising=True):
    """Rising (or falling) transitions of one digital node printed by eprint."""
    try:
        times, states = phase.read_events(path, 1)
    except phase.MeasureError as failure:
        raise LoopError(str(failure)) from None
    edges = phase.event_edges(times, states[:, 0], rising)
    if len(edges) < 2:
        raise LoopError(f"{path}: fewer than two edges")
    return edges


def modulator_stream(path):
    """Event times and P bits (MSB first) of the modulator's d_cosim outputs."""
    try:
        return phase.read_events(path, 4)
    except phase.MeasureError as failure:
        raise LoopError(str(failure)) from None


def lags(divider, first, last):
    """Delay of each divider edge after the reference edge it belongs to, for divider edges first..last."""
    lag = (divider[first:last] - FIRST_EDGE) % T_REF
    return numpy.where(lag > T_REF / 2, lag - T_REF, lag)


# ----------------------------------------------------------------------------
# Settling run: fitted oscillator and behavioural divider
# ----------------------------------------------------------------------------
class Inputs:
    """Header, cells and supply of one corner, the progress log and the divider's delay at the corner."""

    def __init__(self, header, cells, vdd, log, delay=None):
        self.header, self.cells, self.vdd, self.log, self.delay = header, cells, vdd, log, delay


def loop_cells(netlist, folder):
    """Leaf blocks, the levels above them and the kit's standard cells, as one file."""
    blocks = sim.with_levels(netlist, folder)
    path = Path(folder) / "loop_cells.sp"
    path.write_text(f'.include "{blocks}"\n.include "{os.path.expandvars(STDCELLS)}"\n')
    return path


def link_cosim(folder):
    """d_cosim opens its library relative to the run folder."""
    link = Path(folder) / "cosim"
    if not link.exists():
        link.symlink_to(cosim.OUTPUT)


def settle_params(fit, code, timing, stop, delay):
    vtunes, freqs = fit
    params = {f"v{k + 1}": f"{value:.6g}" for k, value in enumerate(vtunes)}
    params |= {f"f{k + 1}": f"{value:.9g}" for k, value in enumerate(freqs)}
    params |= {"vtune0": f"{float(numpy.interp(RATIO * F_REF, freqs, vtunes)):.6f}", "code": code,
               "phase": f"{timing['phase']:.6f}", "gate": f"{timing['gate']:.6e}",
               "enable": f"{timing.get('enable', 2 * stop):.6e}", "stop": f"{stop:.6e}",
               "divider_delay": f"{delay:.4e}"}
    return params


def settle_deck(inputs, fit, code, timing, stop, folder, label):
    folder.mkdir(parents=True, exist_ok=True)
    link_cosim(folder)
    params = settle_params(fit, code, timing, stop, inputs.delay)
    inputs.log.run(label, lambda: sim.bench("settle", folder, params, header=inputs.header, cells=inputs.cells))
    vco_edges = event_edges(folder / "vco_edges.txt")
    divider = event_edges(folder / "div_edges.txt")
    check_counts(vco_edges, divider, modulator_stream(folder / "moduli.txt"), label)
    return vco_edges, divider


def issued_moduli(divider, stream):
    """Modulus that the modulator issued for each divider cycle from the second on.

    The counter retimes P on the VCO edge that makes an output edge, and the
    cycle after the next output edge takes it. P and the output edge leave
    d_cosim with the same delay, so the printed P is sampled at the edge."""
    times, states = stream
    return 16 + phase.bus_values(times, states, divider[:-2] - 1e-13)


def check_counts(vco_edges, divider, stream, label):
    """Every divider cycle from the second on must hold the modulus issued for it."""
    moduli = issued_moduli(divider, stream)
    index, counts = phase.wrong_counts(vco_edges, divider[1:], moduli)
    if index.size:
        cycle = int(index[0]) + 1
        raise LoopError(f"{label}: divider cycle {cycle} at {divider[cycle] * 1e9:.3f} ns held {counts[0]} VCO "
                        f"cycles for a modulus of {moduli[index[0]]} ({index.size} such cycles)")
    return len(moduli)


def window_check(folder, start):
    """Vtune must stay inside vlo..vhi from start to the end of the run."""
    time, values = sim.wrdata(folder / "vtune.txt", 3)
    inside = time >= start
    vtune, vlo, vhi = values[inside, 0], values[inside, 1], values[inside, 2]
    low, high = float((vtune - vlo).min()), float((vhi - vtune).min())
    if low < 0 or high < 0:
        raise LoopError(f"vtune left its window (margin to vlo {low * 1e3:.1f} mV, to vhi {high * 1e3:.1f} mV)")
    return vtune


def predicted_divider(rises, falls, stream, timing, reference, delay, stop):
    """Divider edges of an alignment run at another gate and oscillator phase, from the records of one run.

    The oscillator runs at a fixed frequency with the pump off, and the
    modulator is clocked by the reference alone, so its outputs do not depend
    on the divider. A larger phase makes every VCO edge earlier. The gate lets
    the clock through at once when the VCO is high. The counter of
    bench/behav_div.sv starts from Verilator's zeros, since d_cosim passes
    no falling edge of a reset that is low from time zero: its first cycle
    ends when the count wraps (32 edges), its second takes P = 0 (16), and
    each later one the P that it took two output edges before."""
    shift = (timing["phase"] - reference["phase"]) / 360 * T_VCO
    rises, falls = rises - shift, falls - shift
    gate = timing["gate"]
    high = numpy.searchsorted(rises, gate) > numpy.searchsorted(falls, gate)
    clock = numpy.concatenate([[gate] if high else [], rises[rises > gate]])
    times, states = stream
    edges, position, retimed, in_force = [], -1, 16, 32
    while True:
        position += in_force
        if position >= clock.size or clock[position] + delay > stop:
            break
        edges.append(clock[position])
        in_force, retimed = retimed, 16 + int(phase.bus_values(times, states, [clock[position] + delay])[0])
    return numpy.array(edges) + delay + GATE_DELAY


def aligned_timing(rises, falls, stream, reference, delay, target):
    """Gate and phase at which the predicted mean lag meets target, or None where none is found within 1 ps."""
    stop = ALIGN_CYCLES * T_REF
    best = None
    for whole in range(-60, 61):
        for tenths in range(36):
            timing = {"gate": reference["gate"] + whole * T_VCO, "phase": 10.0 * tenths}
            divider = predicted_divider(rises, falls, stream, timing, reference, delay, stop)
            if divider.size < ALIGN_CYCLES - 16:
                continue
            lag = float(numpy.mean(lags(divider, 8, ALIGN_CYCLES - 8)))
            phase_now = timing["phase"] + (lag - target) / T_VCO * 360
            if not 0 <= phase_now < 360:
                continue
            timing["phase"] = phase_now
            divider = predicted_divider(rises, falls, stream, timing, reference, delay, stop)
            error = abs(float(numpy.mean(lags(divider, 8, ALIGN_CYCLES - 8))) - target)
            if error < 1e-12 and (best is None or abs(whole) < abs(best[0])):
                best = (whole, dict(timing, first_divider=float(divider[0]),
                                    lag=float(numpy.mean(lags(divider, 8, ALIGN_CYCLES - 8)))))
    return None if best is None else best[1]


def predict_from_records(inputs, folder, reference, target):
    """Gate and phase for the next alignment run from the records of one, or None where the
    prediction misses."""
    times, states = phase.read_events(folder / "vco_edges.txt", 1)
    rises, falls = (phase.event_edges(times, states[:, 0], rising) for rising in (True, False))
    return aligned_timing(rises, falls, modulator_stream(folder / "moduli.txt"), reference, inputs.delay, target)


def align(inputs, fit, code, folder, predict=predict_from_records, start=None):
    """Gate time and oscillator phase that put the divider edges the step ahead of the lock offset.

    The reference then lags the divider as after the loop model's reference
    step. The first divider edge comes about 4 ns before the regular ones, and
    for a divider behind the lock offset it met the modulator's update on the
    falling reference edge, where its retimed modulus, and so the lag of every
    later edge, jumps by one VCO period. A timing predicted from the first
    run's records is returned unrun, and the settling run checks its first
    divider edge against the prediction. Given a start timing, the runs begin
    from it and correct from the lags measured."""
    target = nominal_lag(code) - STEP
    timing = {"gate": GATE, "phase": 0.0} if start is None else dict(start)
    tried = []
    for attempt in range(0 if start is None else 1, ALIGN_ATTEMPTS):
        _, divider = settle_deck(inputs, fit, code, timing, ALIGN_CYCLES * T_REF, folder / f"align{attempt}",
                                 f"settling run, alignment {attempt}")
        lag = float(numpy.mean(lags(divider, 8, ALIGN_CYCLES - 8)))
        tried.append((abs(lag - target), lag, dict(timing, first_divider=float(divider[0]))))
        if abs(lag - target) < ALIGN_TOLERANCE / 4:
            break

        # The first run's records give the divider at any gate and phase
        if attempt == 0 and (predicted := predict(inputs, folder / "align0", dict(timing), target)):
            lag = predicted.pop("lag")
            return dict(predicted, predicted=True), lag

        # Where the counting starts decides which modulator output the first
        # divider cycle takes, so a shift can move the mean by part of a cycle
        # more than asked. The next attempt corrects from what was measured.
        # A phase that wraps past zero moves every VCO edge a whole cycle
        # earlier, so the gate takes that cycle back.
        shift = (target - lag) % T_REF / T_VCO
        whole = int(numpy.floor(shift))
        turns = timing["phase"] / 360 - (shift - whole)
        wraps = int(numpy.floor(turns))
        timing["gate"] += (whole - wraps) * T_VCO
        timing["phase"] = (turns - wraps) * 360
    error, lag, best = min(tried, key=lambda entry: entry[0])
    if error > ALIGN_TOLERANCE:
        raise LoopError(f"the divider could not be aligned to the reference (lag {lag * 1e12:.1f} ps, target {target * 1e12:.1f} ps)")
    return best, lag


def aligned_settle(inputs, fit, code, folder, stop):
    """Alignment and the settling run from it: timing, starting lag, VCO and divider edges."""

    def run(timing):
        # Loop closes just after the first divider edge, when the detector is idle
        timing["enable"] = timing["first_divider"] + 1e-9
        return settle_deck(inputs, fit, code, timing, stop, folder / "settle", "settling run")

    timing, lag = align(inputs, fit, code, folder)
    vco_edges, divider = run(timing)

    # Up to the pump enable the settling deck is the alignment deck, so its
    # first divider edge must be the predicted one. Where it is not, the
    # prediction is run as an alignment run and the settling run made again.
    offset = divider[0] - timing["first_divider"]
    if timing.get("predicted") and abs(offset) > EDGE_TOLERANCE:
        inputs.log.say(f"settling run's first divider edge {offset * 1e12:+.2f} ps off the prediction, "
                       f"aligned by runs")
        timing, lag = align(inputs, fit, code, folder, start={name: timing[name] for name in ("gate", "phase")})
        vco_edges, divider = run(timing)
    return timing, lag, vco_edges, divider


def settle(inputs, fit, code, folder):
    """Preset, step and settle; returns the figures of the settling run."""
    stop = FIRST_EDGE + SETTLE_CYCLES * T_REF + T_REF / 4
    timing, lag, vco_edges, divider = aligned_settle(inputs, fit, code, folder, stop)
    window_check(folder / "settle", timing["enable"])
    end = FIRST_EDGE + SETTLE_CYCLES * T_REF
    return {
        "freq_error_ppm": abs(phase.freq_error_ppm(vco_edges, F_REF, RATIO, end)),
        "phase_drift_ps": abs(phase.phase_drift_ps(vco_edges, F_REF, RATIO, end)),
        "lock_lag": float(numpy.mean(lags(divider, len(divider) - 76, len(divider) - 1))),
        "start_lag": lag,
        "cycles": len(divider) - 2,
        "vco_edges": vco_edges,
        "enable": timing["enable"],
        "end": end,
    }


# ----------------------------------------------------------------------------
# Transistor run: every block as transistors, started near lock, ten cycles
# ----------------------------------------------------------------------------
def transistor_deck(inputs, folder, label, band, vtune, code, rises, falls, enable, stop):
    folder.mkdir(parents=True, exist_ok=True)
    link_cosim(folder)
    write_reference(folder / "reference.sp", rises, inputs.vdd, falls)
    params = {"band": band, "code": code, "vtune0": f"{vtune:.6f}", "enable": f"{enable:.6e}", "stop": f"{stop:.6e}"}

    # The looser tolerance of the other runs can stop a run on a time step
    # too small (the -0.5 ns run at fast on the extracted bank); the run is
    # made again at a tighter one, trtol 2 first, and 1 (XSPICE's own) last.
    for trtol in (None, *RERUN_TRTOLS):
        if trtol is not None:
            inputs.log.say(f"{label} stopped on a time step too small at trtol {params.get('trtol', 3)}, "
                           f"run again at trtol {trtol}")
            params["trtol"] = trtol
        name = label if trtol is None else f"{label} at trtol {trtol}"
        try:
            return inputs.log.run(name, lambda: sim.bench("transistor", folder, params, header=inputs.header,
                                                           cells=inputs.cells))
        except sim.SimError:
            log = folder / "transistor.log"
            if trtol == RERUN_TRTOLS[-1] or not log.is_file() or \
                    "Timestep too small" not in log.read_text(errors="replace"):
                raise


def transistor_record(folder, vdd):
    """VCO edges, divider edges with the codes on the retime flops, the filter voltages and the modulator's stream."""
    time, values = sim.wrdata(folder / "output.txt", 2)
    vco_edges = phase.crossings(time, values[:, 0] - values[:, 1], 0.0)
    time, values = sim.wrdata(folder / "divider.txt", 5)
    divider = phase.crossings(time, values[:, 0], vdd / 2)
    falls = phase.crossings(time, values[:, 0], vdd / 2, rising=False)

    # The code in force for the cycle that starts at edge k sits on the
    # retime outputs just before edge k.
    samples = numpy.searchsorted(time, divider - CODE_SAMPLE)
    bits = values[samples, 1:5] > vdd / 2
    codes = 16 + bits.astype(int) @ (1 << numpy.arange(4))
    return {"vco": vco_edges, "divider": divider, "falls": falls, "codes": codes,
            "filter": sim.wrdata(folder / "filter.txt", 5), "stream": modulator_stream(folder / "moduli.txt")}


def cycle_errors(record, before, stop, cycles=TRANSISTOR_CYCLES):
    """Divider cycles from the edge before the jump to the end whose VCO count differs from the retimed code,
    or whose retimed code differs from the modulus the modulator issued for it.

    The run fails unless at least the given number of cycles follow the jump and
    the last divider edge lies within one reference period of the end."""
    divider, codes = record["divider"], record["codes"]
    keep = numpy.nonzero((divider > before - 0.1e-9) & (divider < stop))[0]
    if keep.size < cycles + 1:
        raise LoopError(f"only {max(keep.size - 1, 0)} divider cycles after the jump, at least {cycles} needed")
    if divider[keep[-1]] < stop - T_REF:
        raise LoopError(f"the last divider edge at {divider[keep[-1]] * 1e9:.2f} ns lies more than a reference "
                        f"period before the end at {stop * 1e9:.2f} ns")
    if keep[0] < 1:
        raise LoopError("no divider edge before the one ahead of the jump")
    window = divider[keep]
    retimed = codes[keep[:-1]]
    # The retime flops take P on the falling divider edge after the edge that
    # starts the cycle before. Where P changed within CODE_SAMPLE of that edge,
    # either value is the one issued.
    times, states = record["stream"]
    falls = record["falls"]
    taken = numpy.searchsorted(falls, divider[keep[:-1] - 1], side="right")
    if numpy.any(taken >= falls.size):
        raise LoopError("a divider cycle has no falling edge")
    sample = falls[taken]
    early = 16 + phase.bus_values(times, states, sample - CODE_SAMPLE)
    late = 16 + phase.bus_values(times, states, sample + CODE_SAMPLE)
    counts = numpy.diff(numpy.searchsorted(record["vco"], window, side="left"))
    if record["vco"][0] > window[0] or record["vco"][-1] < window[-1]:
        raise LoopError("the VCO edges do not cover the divider cycles")
    wrong = (counts != retimed) | ((retimed != early) & (retimed != late)) | (early < 16)
    return int(numpy.count_nonzero(wrong)), len(window) - 1


def filter_caps(corner):
    """C1, C2 and C3 of the filter netlist at the corner, C3 with the lighter varactor load and its wire."""
    entry = sim.corners()[corner]
    values = loopgain.filter_values(entry["res"], entry["cap"], entry["temp"])
    return values.c1, values.c2, values.c3 + values.load


def pump_charge(filter_record, t_from, t_to, caps):
    """Net charge into the filter, from its capacitor voltages (c1, vcp, vtune) at two instants."""
    time, values = filter_record
    start = [numpy.interp(t_from, time, values[:, k]) for k in range(3)]
    end = [numpy.interp(t_to, time, values[:, k]) for k in range(3)]
    return sum(cap * (after - before) for cap, after, before in zip(caps, end, start))


def jumped_reference(edges, before, start, cycles):
    """Reference edges of the align run up to the divider edge before the jump, then a new train from start.

    The detector must be idle after that divider edge. Where no reference edge
    leads it by less than half a period, the divider led the reference before
    the jump, so the edge would latch dn until the jumped reference came: a
    reference edge is then put 0.3 ns ahead of it. Its falling edge lies between
    the two retime samples, as the dropped reference edge's did, so the modulator
    takes the same number of steps and the divider edges up to the jump stay as
    the align run found them."""
    falls = reference_falls(edges)
    kept = edges < before
    rises, kept_falls = list(edges[kept]), [fall for fall, keep in zip(falls, kept) if keep]
    if not numpy.any((edges >= before - T_REF / 2) & (edges < before)):
        rises.append(before - 0.3e-9)
        kept_falls.append(before + 2.5e-9)
        kept_falls[-2] = min(kept_falls[-2], before - 0.6e-9)
    train = reference_edges(start, cycles)
    return numpy.concatenate([rises, train]), [*kept_falls, *reference_falls(train)]


def start_figures(record, edges, before):
    """VCO frequency over the reference train before the jump and the divider's lag at the edge before it."""
    lead = edges[edges <= before]
    return frequency_before(record["vco"], before), before - (lead[-1] if lead.size else numpy.nan)


def frequency_before(vco, before):
    """VCO frequency over the reference train before the jump, from the VCO edges up to before."""
    inside = vco[(vco >= REF_START) & (vco <= before)]
    if inside.size < 20:
        raise LoopError("too few VCO edges before the jump to give its frequency")
    return (inside.size - 1) / (inside[-1] - inside[0])


class TransistorStart:
    """The start of the transistor run, up to the divider edge before the jump, shared by both steps.

    A burst of fast reference cycles while the oscillator starts takes the
    modulator through its reset pipeline. Divider edges before the jump are the
    same in every run, since nothing before it differs, so one short run finds
    them. It stops once one divider edge follows the regular reference's first
    cycle, and the first edge after the jump is predicted from the code in force
    and the VCO period."""

    def __init__(self, inputs, band, vtune, code, folder, caps):
        self.inputs, self.band, self.vtune, self.code, self.folder = inputs, band, vtune, code, folder
        self.caps = caps
        self.lock = threading.Lock()
        self.found = None

    def get(self):
        with self.lock:
            if self.found is None:
                self.found = self.run()
        return self.found

    def run(self):
        edges = start_edges()
        ready = REF_START + READY_CYCLES * T_REF
        stop = ready + LONGEST_CYCLE + 0.3e-9
        folder = self.folder / "start"
        transistor_deck(self.inputs, folder, "transistor run, start", self.band, self.vtune, self.code,
                        edges, None, 2 * stop, stop)
        return start_point(transistor_record(folder, self.inputs.vdd), edges)


def start_edges():
    """Reference of the start run: the modulator's reset burst, then the regular train."""
    burst = 1e-9 + BURST_PERIOD * numpy.arange(BURST_CYCLES)
    return numpy.concatenate([burst, reference_edges(REF_START, 40)])


def start_point(record, edges):
    """Divider edge before the jump, the predicted edge after it and the figures before it, from the start run."""
    ready = REF_START + READY_CYCLES * T_REF
    divider = record["divider"]
    after = numpy.nonzero(divider > ready)[0]
    if after.size < 1 or after[0] < 1:
        raise LoopError("the transistor divider gave no edge after its start-up")
    before = float(divider[after[0]])
    vco = record["vco"]
    period = float(numpy.mean(numpy.diff(vco[(vco > before - 5e-9) & (vco < before)])))
    first = before + int(record["codes"][after[0]]) * period
    frequency, lag = start_figures(record, edges, before)
    return {"edges": edges, "before": before, "first": first, "frequency": frequency, "lag": lag}


def step_timing(found, code, sign, cycles=TRANSISTOR_CYCLES):
    """Lead, pump enable and end of a step run."""
    lead = nominal_lag(code) + sign * STEP
    return lead, found["before"] + 0.2e-9, found["first"] + cycles * T_REF + STOP_MARGIN


def step_run(start, sign, cycles=TRANSISTOR_CYCLES):
    """A reference phase jump to the lock offset plus or minus the step, then closed loop."""
    found = start.get()
    lead, enable, stop = step_timing(found, start.code, sign, cycles)
    folder = start.folder / ("plus" if sign > 0 else "minus")
    rises, falls = jumped_reference(found["edges"], found["before"], found["first"] - lead, cycles + 2)
    transistor_deck(start.inputs, folder, f"transistor run, {sign * STEP * 1e9:+.1f} ns step", start.band,
                    start.vtune, start.code, rises, falls, enable, stop)
    return step_figures(transistor_record(folder, start.inputs.vdd), found, start.code, sign, start.caps, cycles)


def step_figures(record, found, code, sign, caps, cycles=TRANSISTOR_CYCLES):
    """Counts, charge and start of one step run from its record."""
    lead, enable, stop = step_timing(found, code, sign, cycles)
    errors, counted = cycle_errors(record, found["before"], stop, cycles)
    divider = record["divider"]
    after = divider[divider > found["before"] + 0.1e-9]
    train = found["first"] - lead
    return {"errors": errors, "cycles": counted, "sign": sign, "before": found["before"],
            "charge": pump_charge(record["filter"], enable, stop - 0.6e-9, caps),
            "initial": float(after[0] - train), "record": record, "stop": stop, "lead": lead,
            "train": train, "enable": enable}


def signs(runs, lock_lag):
    """Runs whose net pump charge disagrees in sign with the phase error they started from
    (the divider's lag at the first compared edge less the lock offset)."""
    wrong = 0
    for run in runs:
        initial = run["initial"] - lock_lag
        if abs(initial) < 0.2e-9:
            raise LoopError(f"the {run['sign']:+d} step run started {initial * 1e12:.0f} ps from lock, too close to tell a sign")
        wrong += (run["charge"] > 0) != (initial > 0)
    return wrong


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------
def normalised_response(edge_times, errors, start, cycles):
    """Mean VCO phase error in each reference cycle after start, less its final value and divided by its first.

    The final value is the mean of the last quarter of the cycles."""
    edge_times = numpy.asarray(edge_times, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if edge_times.shape != errors.shape or edge_times.size < 2:
        raise phase.MeasureError("edge times and phase errors must be two equal vectors")
    if edge_times[-1] < start + (cycles - 1) * T_REF or edge_times[0] > start + T_REF:
        raise phase.MeasureError(f"the record does not cover {cycles} reference cycles after the step")
    means = []
    for cycle in range(cycles):
        inside = (edge_times >= start + cycle * T_REF) & (edge_times < start + (cycle + 1) * T_REF)
        if not numpy.any(inside):
            raise phase.MeasureError(f"no VCO edge in reference cycle {cycle} after the step")
        means.append(errors[inside].mean())
    means = numpy.array(means)
    final = means[-max(1, cycles // 4):].mean()
    if abs(means[0] - final) < 1e-12:
        raise phase.MeasureError("the response has no step to normalise by")
    return (means - final) / (means[0] - final)


def mismatch_pct(model, run):
    """Largest difference of two normalised responses over their common cycles, in percent."""
    model, run = numpy.asarray(model, dtype=float), numpy.asarray(run, dtype=float)
    if model.ndim != 1 or run.ndim != 1 or min(model.size, run.size) < 2:
        raise phase.MeasureError("two responses of at least two cycles are needed")
    cycles = min(model.size, run.size)
    return float(numpy.max(numpy.abs(model[:cycles] - run[:cycles])) * 100)


def settling_response(figures):
    """Normalised VCO phase-error response of the settling run, from loop closure to the end of the run."""
    edges = figures["vco_edges"]
    start = figures["enable"]
    inside = edges >= start - T_VCO
    errors = phase.phase_error(edges[inside], F_REF, RATIO)
    return normalised_response(edges[inside], errors, start, int((figures["end"] - start) / T_REF))


def step_mismatch(model_times, model_errors, figures):
    """Largest difference of the normalised step responses of the model and the settling run, in percent."""
    cycles = min(int((figures["end"] - figures["enable"]) / T_REF), int(model_times[-1] / T_REF))
    model = normalised_response(model_times, model_errors, 0.0, cycles)
    return mismatch_pct(model, settling_response(figures))


def jump_response(vco_edges, train, sign, cycles=TRANSISTOR_CYCLES):
    """Share of the step taken up in each reference cycle after a reference jump.

    The VCO phase error is taken at every rising edge against the ideal
    N f_ref phase of the jumped reference train, whose first edge is at train,
    and averaged over each reference cycle. Each cycle's mean, less the mean over
    the cycle before the jump, is divided by minus the signed step: 0 before the
    loop acts, 1 once the VCO has taken up the whole step."""
    if sign not in (1, -1):
        raise phase.MeasureError(f"the step's sign must be +1 or -1, got {sign}")
    edges = numpy.asarray(vco_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise phase.MeasureError("the VCO edges must be a vector of at least two times")
    start, end = train - T_REF, train + cycles * T_REF
    if edges[0] > start or edges[-1] < end - T_VCO:
        raise phase.MeasureError(f"the VCO edges do not cover the cycle before the jump and {cycles} after it")
    inside = edges[(edges >= start - 2 * T_VCO) & (edges <= end + 2 * T_VCO)]
    errors = phase.phase_error(inside, F_REF, RATIO)
    bins = numpy.floor((inside - train) / T_REF).astype(int)
    means = numpy.array([errors[bins == cycle].mean() for cycle in range(-1, cycles)])
    return (means[0] - means[1:]) / (sign * STEP)


def worst_mismatch(comparisons):
    """Name and figure of the worst of several mismatches, in percent."""
    if not comparisons:
        raise phase.MeasureError("no comparison to take the worst of")
    figures = {name: float(value) for name, value in comparisons.items()}
    if not all(numpy.isfinite(value) and value >= 0 for value in figures.values()):
        raise phase.MeasureError("a mismatch is not a finite, non-negative number")
    name = max(figures, key=figures.get)
    return name, figures[name]


# ----------------------------------------------------------------------------
# Loop model from the state of a transistor run at its jump
# ----------------------------------------------------------------------------
def model_vco_edges(time, vtune, oscillator, temp, divider, moduli, anchor):
    """Rising edges of the model's oscillator, from its vtune record and its fit.

    The phase is the integral of the fitted frequency, taken as zero at the
    divider edge anchor, where the model's count starts a cycle. At every later
    divider edge the phase must equal the moduli counted since anchor, which
    checks the record against the oscillator the model ran."""
    from lanepll import model

    time, vtune = numpy.asarray(time, dtype=float), numpy.asarray(vtune, dtype=float)
    if time.ndim != 1 or time.shape != vtune.shape or time.size < 2 or numpy.any(numpy.diff(time) <= 0):
        raise phase.MeasureError("the model's vtune record is not a rising time series")
    freq = model.vco_frequency(oscillator, 0, vtune, temp)
    cycles = numpy.concatenate([[0.0], numpy.cumsum(0.5 * (freq[1:] + freq[:-1]) * numpy.diff(time))])
    if not time[0] <= anchor <= time[-1]:
        raise phase.MeasureError("the anchor edge lies outside the model's vtune record")
    cycles -= numpy.interp(anchor, time, cycles)

    # Phase at the divider edges against the moduli issued
    times, states = moduli
    later = divider[(divider > anchor + T_VCO) & (divider <= time[-1])]
    if later.size < 2:
        raise phase.MeasureError("fewer than two model divider edges after the anchor")
    counted = numpy.cumsum(16 + phase.bus_values(times, states, numpy.concatenate([[anchor], later[:-1]]) + 10e-12))
    slip = numpy.abs(numpy.interp(later, time, cycles) - counted)
    if slip.max() > 0.02:
        raise phase.MeasureError(f"the model's phase at its divider edges is off the moduli by up to "
                                 f"{slip.max():.3f} VCO cycles")
    whole = numpy.arange(numpy.ceil(cycles[0]), numpy.floor(cycles[-1]) + 1)
    return numpy.interp(whole, cycles, time)


def lock_lag_of_model(folder):
    """Mean divider lag of the model's step run over the reference cycles before its step."""
    from lanepll import model

    divider = event_edges(Path(folder) / "div.txt")
    step_time = model.REF_START + (round(model.STEP_SETTLE / T_REF) + 0.75) * T_REF
    keep = divider[(divider > step_time - 100 * T_REF) & (divider < step_time - T_REF)]
    if keep.size < 90:
        raise LoopError(f"the model's step run gave {keep.size} divider edges in lock, 100 expected")
    lag = (keep - model.REF_START) % T_REF
    return float(numpy.mean(numpy.where(lag > T_REF / 2, lag - T_REF, lag)))


def jump_state(run):
    """Filter voltages of a transistor step run at its pump enable."""
    time, values = run["record"]["filter"]
    if not time[0] <= run["enable"] <= time[-1]:
        raise LoopError("the filter record does not hold the pump enable")
    c1, vcp, vtune = (float(numpy.interp(run["enable"], time, values[:, k])) for k in range(3))
    return {"vtune": vtune, "vcp": vcp, "c1": c1}


def run_moduli(run, cycles=TRANSISTOR_CYCLES):
    """Moduli of a transistor step run's divider cycles from its edge before the jump."""
    divider, codes = run["record"]["divider"], run["record"]["codes"]
    keep = numpy.nonzero(divider > run["before"] - 0.1e-9)[0][:cycles + 1]
    if keep.size < cycles + 1:
        raise LoopError("the transistor run holds too few divider cycles after its jump")
    return codes[keep]


def model_moduli(divider, stream):
    """Modulus in force for the model's divider cycle that starts at each edge."""
    times, states = stream
    return 16 + phase.bus_values(times, states, numpy.asarray(divider) + 10e-12)


def matched_oscillator(oscillator, vtune, temp, frequency):
    """The model's oscillator with its constant a0 moved so that it runs at frequency (Hz) at vtune,
    every other term kept: the transistor loop's VCO runs some 1,000 ppm off the VCO bench at the
    same vtune, and the model must start from that frequency as well as from that vtune."""
    from lanepll import model

    if not frequency > 0:
        raise LoopError(f"the transistor run's frequency before its jump is {frequency!r}")
    own = float(model.vco_frequency(oscillator, 0, vtune, temp)[0])
    return dict(oscillator, a0=oscillator["a0"] + (1e9 / frequency) ** 2 - (1e9 / own) ** 2)


def model_jump(modelled, run, lock_lag, temp, inputs, folder):
    """The loop model started from the state of one transistor step run at its jump.

    A first run with the pump off and the filter held at the transistor run's
    voltages gives the model's divider edges after a pre-roll that takes its
    modulator out of reset. The second run then jumps the reference so that it
    leads the next divider edge by the transistor run's lead, less its lock
    offset and plus the model's own, and releases the pump and filter 0.2 ns
    after the divider edge before, as the transistor run does. Returns the
    response over the transistor run's window and the model's start."""
    from lanepll import model

    state = jump_state(run)
    frequency = frequency_before(run["record"]["vco"], run["before"])
    oscillator = matched_oscillator(modelled["oscillator"], state["vtune"], temp, frequency)
    base = dict(modelled["params"], a0=f"{oscillator['a0']:.10g}", band=modelled["band"], pump_code=modelled["code"], temp_start=temp,
                temp_stop=temp, v_start=f"{state['vtune']:.6f}", dv_cp=f"{state['vcp'] - state['vtune']:.6f}",
                dv_c1=f"{state['c1'] - state['vtune']:.6f}", reset_time=f"{model.RESET_TIME:.6g}",
                tmax=f"{REPLAY_STEP:.3g}", tprint=f"{REPLAY_STEP:.3g}")
    header, cells = inputs.header, inputs.cells

    def deck(name, params):
        work = Path(folder) / name
        work.mkdir(parents=True, exist_ok=True)
        for link, target in (("logic.so", model.modulator_library()), ("vco_phase.osdi", model.compile_oscillator())):
            path = work / link
            path.unlink(missing_ok=True)
            path.symlink_to(target)
        text = sim.bench("model_step", work, params, header=header, cells=cells)
        if bad := model.COSIM_FAILURE.search(text):
            raise LoopError(f"{work}: d_cosim reported '{bad.group(0)}'")
        return work, sim.cpu_seconds(text)

    # Pre-roll, then the first divider edge 0.3 ns to half a period behind a reference
    # edge, so that the switch to the jumped train finds both trains low, from which the
    # model's moduli are those of the step run. Which modulator outputs the first divider
    # cycles take depends on where the count starts, and so does the lag after them, so a
    # few starts are tried.
    wanted = run_moduli(run)
    stop = REPLAY_PRE + (REPLAY_SEARCH + wanted.size + 2) * T_REF
    ref_start, cpu = model.REF_START, 0.0
    for start in REPLAY_STARTS:
        work, seconds = deck(f"free{-start}", dict(base, x_start=f"{start}", release=f"{2 * stop:.6e}",
                                                   tstop=f"{stop:.6e}"))
        cpu += seconds
        divider = event_edges(work / "div.txt")
        moduli = model_moduli(divider, modulator_stream(work / "moduli.txt"))
        lag = (divider - ref_start) % T_REF
        usable = [index for index in numpy.nonzero((divider > REPLAY_PRE) & (lag > 0.3e-9) & (lag < T_REF / 2))[0]
                  if numpy.array_equal(moduli[index:index + wanted.size], wanted)]
        if usable:
            break
    else:
        raise LoopError(f"no edge of the model's divider after its pre-roll leads the moduli of the transistor "
                        f"run ({', '.join(str(value) for value in wanted)}) 0.3 ns to half a period after a "
                        f"reference edge")
    before = float(divider[usable[0]])
    following = float(divider[usable[0] + 1])
    leading = before - lag[usable[0]]

    # Jumped train and the switch to it while both trains are low
    train = following - modelled["lock_lag"] - (run["lead"] - lock_lag)
    ref_step = (train - ref_start) % T_REF
    low = max(leading + T_REF / 2, train - T_REF / 2)
    high = min(leading + T_REF, train)
    if high - low < 0.2e-9:
        raise LoopError("no instant where both model reference trains are low before the jump")
    stop = train + TRANSISTOR_CYCLES * T_REF + T_REF
    work, seconds = deck("jump", dict(base, x_start=f"{start}", release=f"{before + 0.2e-9:.6e}",
                                      ref_step=f"{ref_step:.6e}", step_time=f"{0.5 * (low + high):.6e}",
                                      tstop=f"{stop:.6e}"))
    divider = event_edges(work / "div.txt")
    stream = modulator_stream(work / "moduli.txt")
    after = model_moduli(divider, stream)[divider > before - 0.1e-9][:wanted.size]
    if not numpy.array_equal(after, wanted):
        raise LoopError(f"the model's moduli after its jump ({', '.join(str(value) for value in after)}) are not "
                        f"those of the transistor run ({', '.join(str(value) for value in wanted)})")

    # Edge before the jump in this run, a few ps from the first run's
    anchor = float(divider[numpy.argmin(numpy.abs(divider - before))])
    if abs(anchor - before) > 0.1e-9:
        raise LoopError("the model's divider edge before the jump moved between its two runs")
    time, values = sim.wrdata(work / "vtune.txt", 3)
    edges = model_vco_edges(time, values[:, 0], oscillator, temp, divider, stream, anchor)
    after = divider[divider > anchor + 0.1e-9]
    caps = [float(modelled["params"][name]) for name in ("c1", "c2", "c3")]
    end = train + run["stop"] - run["train"] - 0.6e-9
    charge = pump_charge((time, values[:, [2, 1, 0]]), anchor + 0.2e-9, end, caps)
    return {"response": jump_response(edges, train, run["sign"]),
            "initial": float(after[0] - train) - modelled["lock_lag"],
            "cpu": cpu + seconds, "state": state, "anchor": anchor, "charge": charge, "train": train,
            "frequency": frequency}


def jump_mismatch(modelled, run, lock_lag, temp, inputs, folder):
    """Mismatch in percent of the step between one transistor step run and the model from its state."""
    replay = model_jump(modelled, run, lock_lag, temp, inputs, folder)
    measured = jump_response(run["record"]["vco"], run["train"], run["sign"])
    replay["measured"] = measured
    replay["mismatch"] = mismatch_pct(replay["response"], measured)
    return replay


# ----------------------------------------------------------------------------
# Loop model step in the fitted band
# ----------------------------------------------------------------------------
def model_oscillator(fit, vref, temp):
    """The model's oscillator from this bench's five-point fit of one band at the corner temperature.

    1/f^2 (ns^2) is fitted as a quadratic of vtune about vref. Every bank and
    temperature term is zero, so the model runs on this band's curve whatever
    band code it is given. Returns the parameters and the worst error in Hz at
    the five points."""
    from lanepll import model

    vtunes, freqs = (numpy.asarray(values, dtype=float) for values in fit)
    if vtunes.size < 4 or numpy.any(numpy.diff(freqs) <= 0):
        raise LoopError("the oscillator fit must rise over at least four points")
    offsets = vtunes - vref
    cv2, cv1, a0 = numpy.polyfit(offsets, 1 / (freqs / 1e9) ** 2, 2)
    params = {name: 0.0 for name in model.VCO_NAMES}
    params.update(a0=float(a0), cv1=float(cv1), cv2=float(cv2), vref=float(vref), tref=float(temp))

    # The model must rise with vtune over the fitted span, or its lock voltage is ambiguous
    slopes = cv1 + 2 * cv2 * (offsets[[0, -1]])
    if numpy.any(slopes >= 0):
        raise LoopError("the quadratic of the oscillator fit does not rise over its span")
    worst = float(numpy.max(numpy.abs(model.vco_frequency(params, 0, vtunes, temp) - freqs)))
    return params, worst


def model_step_params(oscillator, window, filt, code, currents, shape_points, shape):
    """Parameters of bench/model_step.cir at one pump code; the other codes keep the deck's defaults."""
    from lanepll import model

    return model.block_params(oscillator, window, filt, {code: currents[code]}, shape_points, shape)


def model_step(inputs, fit, band, code, temp, folder):
    """The loop model's 0.5 ns step in the band and at the pump code of the loop runs.

    The oscillator comes from this bench's fit, the window, filter and pump
    currents from the model's own block runs (bias and filter, and the pump at
    the chosen code and at the code the model takes its compliance shape from)."""
    from lanepll import model

    try:
        window, filt = model.bias_and_filter(inputs.header, inputs.cells, folder)
        codes = sorted({code, model.SHAPE_CODE})
        runs = {value: model.pump_run(inputs.header, inputs.cells, folder, value) for value in codes}
        currents, shape_points, shape = model.pump_figures(runs, window, inputs.vdd)
        oscillator, worst = model_oscillator(fit, window["vmid"], temp)
        params = model_step_params(oscillator, window, filt, code, currents, shape_points, shape)
        times, errors = model.step_response(folder / "step", params, oscillator, band, code, temp,
                                            inputs.header, inputs.cells, span=(fit[0][0], fit[0][-1]))
    except model.ModelError as failure:
        raise LoopError(f"loop model: {failure}") from None
    return {"times": times, "errors": errors, "fit_error": worst, "window": window, "filter": filt,
            "currents": currents[code], "params": params, "oscillator": oscillator, "band": band, "code": code,
            "lock_lag": lock_lag_of_model(folder / "step")}


# ----------------------------------------------------------------------------
# Oscillator fit at the corner
# ----------------------------------------------------------------------------
def settled_offset(runs):
    """Largest settled vtune less the vcp held, over (vcp, result of vco.point) pairs."""
    try:
        offsets = [float(run["vtune_v"]) - vcp for vcp, run in runs]
    except (KeyError, TypeError, ValueError):
        raise LoopError("a VCO run gave no settled vtune") from None
    if not offsets or not numpy.all(numpy.isfinite(offsets)):
        raise LoopError("the VCO runs gave no settled vtune")
    return max(offsets, key=abs)


def measured_curve(runs):
    """Tuning curve from (vcp, result of vco.point) pairs, each frequency on its settled vtune.

    The VCO bench holds vcp, and vtune settles behind the filter up to a few
    tens of mV above it."""
    settled_offset(runs)
    vtunes = numpy.array([run["vtune_v"] for _, run in runs], dtype=float)
    freqs = numpy.array([run.get("freq", numpy.nan) for _, run in runs], dtype=float)
    if vtunes.size < 4 or not numpy.all(numpy.isfinite(freqs)):
        raise LoopError("the VCO runs gave no usable tuning curve")
    if numpy.any(numpy.diff(vtunes) <= 0):
        raise LoopError(f"settled vtune not rising with vcp ({', '.join(f'{v:.4f}' for v in vtunes)} V)")
    return [float(v) for v in vtunes], [float(f) for f in freqs]


def nearest_band(measure, target, codes=16):
    """Band whose mid-window frequency lies nearest target, from as few runs as the bank allows.

    measure takes a list of band codes and returns their frequencies. Frequency
    falls with the code, and 1/f^2 is close to linear in it, so the two end bands
    predict the crossing. The pair of codes around it is then run and moved one
    code at a time until it brackets target, and the nearer of the pair is taken."""

    def run(bands):
        result = measure(bands)
        if not all(numpy.isfinite(value) and value > 0 for value in result.values()):
            raise LoopError(f"a VCO run of bands {', '.join(str(band) for band in bands)} gave no frequency")
        return result

    found = run([0, codes - 1])
    if found[0] <= target:
        return 0
    if found[codes - 1] >= target:
        return codes - 1
    slope = (found[codes - 1] ** -2 - found[0] ** -2) / (codes - 1)
    low = int(numpy.clip(numpy.floor((target ** -2 - found[0] ** -2) / slope), 0, codes - 2))
    while True:
        found.update(run([code for code in (low, low + 1) if code not in found]))
        if found[low] < target:
            low -= 1
        elif found[low + 1] >= target:
            low += 1
        else:
            return min((low, low + 1), key=lambda code: abs(found[code] - target))


def loop_fit(header, netlist, folder, vdd):
    """Band whose mid-window frequency is nearest 4.0 GHz, its tuning curve at five points on the
    settled vtune, and the largest vtune - vcp of the runs."""
    from lanepll import vco

    target = RATIO * F_REF
    mid = 0.5 * vdd
    centres = {}

    def measure(bands):
        bands = [band for band in bands if band not in centres]
        found = sim.parallel(lambda band: vco.point(header, netlist, folder, band, mid, vdd), bands)
        centres.update(zip(bands, found))

    def frequencies(bands):
        measure(bands)
        return {band: centres[band].get("freq", numpy.nan) for band in bands}

    band = nearest_band(frequencies, target)

    # The band's mid point has been run already
    vcps = [fraction * vdd for fraction in (0.30, 0.35, 0.50, 0.65, 0.70)]
    others = [vcp for vcp in vcps if vcp != mid]
    runs = dict(zip(others, sim.parallel(lambda vcp: vco.point(header, netlist, folder, band, vcp, vdd), others)))
    runs[mid] = centres[band]
    fit = measured_curve([(vcp, runs[vcp]) for vcp in vcps])
    offset = settled_offset([(mid, run) for run in centres.values()] + [(vcp, runs[vcp]) for vcp in others])
    vtunes, freqs = fit
    if numpy.any(numpy.diff(freqs) <= 0):
        raise LoopError(f"band {band}: tuning curve not rising ({', '.join(f'{f / 1e9:.4f}' for f in freqs)} GHz)")
    if not freqs[1] <= target <= freqs[3]:
        raise LoopError(f"band {band}: 4.0 GHz lies outside the window ({freqs[1] / 1e9:.4f} to {freqs[3] / 1e9:.4f} GHz)")
    return band, fit, offset


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    header, netlist = sim.inputs()
    corner, vdd, temp = sim.corner()
    log = Log(corner)
    folder = sim.workdir("loop")
    try:
        cosim.ensure(LIBRARIES)
    except cosim.BuildError as failure:
        raise LoopError(f"d_cosim libraries: {failure}") from None
    inputs = Inputs(header, loop_cells(netlist, folder), vdd, log)

    log.say("oscillator fit started")
    used = sim.children_cpu()
    band, fit, settled = loop_fit(header, sim.with_levels(netlist, folder), folder / "fit", vdd)
    fit_cpu = sim.children_cpu() - used
    log.say(f"oscillator fit ended, {fit_cpu:.0f} s CPU in its runs")
    vtune = float(numpy.interp(RATIO * F_REF, fit[1], fit[0]))
    code = pump_code(kvco(fit))

    # The behavioural divider takes the transistor divider's delay at the corner
    log.say("divider delay run started")
    used = sim.children_cpu()
    inputs.delay = div.delay(header, inputs.cells, folder / "divider")
    delay_cpu = sim.children_cpu() - used
    log.say(f"divider delay run ended, {inputs.delay * 1e12:.0f} ps, {delay_cpu:.0f} s CPU")

    # Loop model in the fitted band, before the loop runs so that its CPU time is its own
    log.say("loop model started")
    used = sim.children_cpu()
    try:
        modelled, failed = model_step(inputs, fit, band, code, temp, folder / "model"), None
    except (LoopError, sim.SimError) as failure:
        modelled, failed = None, failure
    model_cpu = sim.children_cpu() - used
    log.say(f"loop model {'failed' if failed else 'ended'}, {model_cpu:.0f} s CPU in its runs")

    # The settling run and the two step runs share one pool. Both step runs
    # start from the one start run, which the first of them makes.
    start = TransistorStart(inputs, band, vtune, code, folder / "transistors", filter_caps(corner))
    jobs = {"settle": lambda: settle(inputs, fit, code, folder),
            "plus": lambda: step_run(start, +1), "minus": lambda: step_run(start, -1)}
    results = dict(zip(jobs, sim.parallel(lambda name: jobs[name](), list(jobs))))
    figures, runs = results["settle"], [results["plus"], results["minus"]]
    found = start.get()

    # Loop model from the state of each step run at its jump
    jumps = {}
    used = sim.children_cpu()
    if modelled:
        try:
            for run in runs:
                name = "jump_plus" if run["sign"] > 0 else "jump_minus"
                jumps[run["sign"]] = jump_mismatch(modelled, run, figures["lock_lag"], temp, inputs,
                                                   folder / "model" / name)
        except (LoopError, sim.SimError, phase.MeasureError) as failure:
            failed = LoopError(f"loop model from the transistor runs' state: {failure}")
    jump_cpu = sim.children_cpu() - used

    margin, peaking = loopgain.margins(kvco(fit), code, corner)
    print(f"note: band {band}, vtune {vtune:.4f} V for 4.0 GHz, Kvco {kvco(fit) / 1e6:.0f} MHz/V, "
          f"pump code {code} (oscillator fit, {corner})")
    print(f"note: worst settled vtune - vcp {settled * 1e3:+.1f} mV over the oscillator fit's VCO runs; every "
          f"fit point is filed on its settled vtune ({corner})")
    print(f"note: phase margin {margin:.1f} deg, closed-loop peaking {peaking:.2f} dB "
          f"(loop-gain model at the fitted Kvco and pump code, {corner})")
    print(f"note: settling run at {corner}: lock offset {figures['lock_lag'] * 1e9:.3f} ns, "
          f"{figures['cycles']} divider cycles counted against the modulator, none missed")
    print(f"note: transistor run at {corner}, before the jump: VCO {found['frequency'] / 1e9:.5f} GHz "
          f"({(found['frequency'] / (RATIO * F_REF) - 1) * 1e6:+.0f} ppm), divider {found['lag'] * 1e9:.3f} ns "
          f"behind the reference")
    for run in runs:
        print(f"note: transistor run at {corner}, {run['sign'] * STEP * 1e9:+.1f} ns step: {run['cycles']} divider "
              f"cycles, {run['errors']} wrong, started {(run['initial'] - figures['lock_lag']) * 1e9:+.3f} ns "
              f"from the settling run's lock offset, pump charge {run['charge'] * 1e15:+.1f} fC")
    print(f"note: behavioural divider delay {inputs.delay * 1e12:.0f} ps (divider delay run, {corner})")
    if modelled:
        filt, (i_up, i_down, offset) = modelled["filter"], modelled["currents"]
        print(f"note: loop model at {corner}: oscillator from this bench's fit of band {band} (worst error "
              f"{modelled['fit_error'] / 1e3:.0f} kHz at its five points), pump code {code} up {i_up * 1e6:.2f} uA, "
              f"down {i_down * 1e6:.2f} uA, offset {offset * 1e6:.2f} uA, filter R1 {filt['r1'] / 1e3:.3f} kohm, "
              f"C1 {filt['c1'] * 1e12:.2f} pF, C2 {filt['c2'] * 1e12:.3f} pF, R3 {filt['r3'] / 1e3:.3f} kohm, "
              f"C3 {filt['c3'] * 1e12:.3f} pF (model block runs, {corner})")
    for sign, jump in jumps.items():
        state = jump["state"]
        print(f"note: loop model from the {sign * STEP * 1e9:+.1f} ns transistor run's state at its jump ({corner}): "
              f"vtune {state['vtune']:.4f} V, oscillator at the run's {jump['frequency'] / 1e9:.5f} GHz before its jump, "
              f"vcp {state['vcp'] - state['vtune']:+.4f} V and C1 "
              f"{state['c1'] - state['vtune']:+.4f} V from it, started {jump['initial'] * 1e9:+.3f} ns from the model's "
              f"lock offset; share of the step taken up after {TRANSISTOR_CYCLES} cycles {jump['response'][-1]:.3f} "
              f"(model) and {jump['measured'][-1]:.3f} (transistor run), pump charge {jump['charge'] * 1e15:+.1f} fC "
              f"(model)")
    if len(jumps) == 2:
        model_mean, run_mean = (float(numpy.mean([jump[key][-1] for jump in jumps.values()]))
                                for key in ("response", "measured"))
        print(f"note: mean of the two step runs' responses after {TRANSISTOR_CYCLES} cycles, the share of the starting "
              f"error taken up whatever the lock offset: {model_mean:.3f} (model), {run_mean:.3f} (transistor runs), "
              f"ratio {run_mean / model_mean:.2f} ({corner})")
    for label, seconds in [("oscillator fit", fit_cpu), ("divider delay run", delay_cpu), ("loop model", model_cpu),
                           *log.times, ("loop model from the step runs' state", jump_cpu)]:
        print(f"note: CPU time at {corner}, {label}: {seconds:.0f} s")

    # Settling run
    print(f"freq_error_ppm = {figures['freq_error_ppm']:.4g}")
    print(f"phase_drift_ps = {figures['phase_drift_ps']:.4g}")

    # Transistor runs
    print(f"count_errors = {sum(run['errors'] for run in runs)}")
    print(f"sign_errors = {signs(runs, figures['lock_lag'])}")

    # Loop model against the settling run. A model that failed leaves its row
    # without a figure, and the lock figures above stand.
    if failed:
        sys.stdout.flush()
        print(f"loop bench failed: {failed}", file=sys.stderr)
        return 1
    comparisons = {f"the settling run (bench/settle.cir, {corner})":
                   step_mismatch(modelled["times"], modelled["errors"], figures)}
    for sign, jump in jumps.items():
        comparisons[f"the {sign * STEP * 1e9:+.1f} ns transistor run (bench/transistor.cir, {corner}) over its "
                    f"{TRANSISTOR_CYCLES} cycles, model from its state"] = jump["mismatch"]
    for name, value in comparisons.items():
        print(f"note: step_mismatch_pct of the loop model (bench/model_step.cir) against {name}: {value:.4g} %")
    worst, value = worst_mismatch(comparisons)
    print(f"note: step_mismatch_pct is the worst, against {worst}")
    print(f"step_mismatch_pct = {value:.4g}")
    return 0


# ----------------------------------------------------------------------------
# Runs outside signoff: timing slice and whole-transistor settling
# ----------------------------------------------------------------------------
def hand_inputs(corner):
    """Header, cells and supply for a run outside signoff, from make headers at the corner."""
    folder = sim.hand_headers(sim.ROOT / "build" / "headers", corner)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["PDK"] = "ihp-sg13g2"
    cosim.ensure(LIBRARIES)
    return Inputs(folder / "models.spice", folder / "cells.sp", sim.corners()[corner]["vdd"], Log(corner))


def slice_timing(corner="slow", length=20e-9):
    """CPU time of a slice of the whole transistor deck, for the extrapolation of a settling run."""
    inputs = hand_inputs(corner)
    folder = sim.ROOT / "build" / "hand" / corner / "slice"
    edges = reference_edges(REF_START, int(length / T_REF) + 2)
    text = transistor_deck(inputs, folder, "slice", 7, 0.5 * inputs.vdd, 4, edges, None, 2 * length, length)
    print(f"slice of {length * 1e9:.0f} ns at {corner}: {sim.cpu_seconds(text):.0f} s CPU")


def whole_settle(corner="tt"):
    """The settling run on transistors alone: hours a corner, so it is a make target."""
    inputs = hand_inputs(corner)
    folder = sim.ROOT / "build" / "hand" / corner
    band, fit, _ = loop_fit(inputs.header, inputs.cells, folder / "fit", inputs.vdd)
    vtune = float(numpy.interp(RATIO * F_REF, fit[1], fit[0]))
    start = TransistorStart(inputs, band, vtune, pump_code(kvco(fit)), folder / "whole", filter_caps(corner))
    run = step_run(start, +1, SETTLE_CYCLES)
    record, end = run["record"], run["train"] + SETTLE_CYCLES * T_REF
    print(f"whole-transistor settle at {corner}: freq_error_ppm {phase.freq_error_ppm(record['vco'], F_REF, RATIO, end):.4g}, "
          f"phase_drift_ps {phase.phase_drift_ps(record['vco'], F_REF, RATIO, end):.4g}, count_errors {run['errors']}")


def hand_compare(folder, corner="tt"):
    """The model comparisons again from the records of a finished loop bench at one corner.

    folder is the bench's run folder (the one holding fit, model, settle and
    transistors). The model's step run is read back, and only the runs of the
    model from the step runs' state are made again."""
    folder = Path(folder).resolve()
    inputs = Inputs(folder.parent / "header.spice", folder / "loop_cells.sp", sim.corners()[corner]["vdd"], Log(corner))
    temp = sim.corners()[corner]["temp"]
    params = read_params(folder / "model" / "step" / "model_step.params.sp")
    start = read_params(folder / "transistors" / "start" / "transistor.params.sp")
    band, code = int(start["band"]), int(start["code"])
    for name in ("band", "pump_code", "temp_start", "temp_stop", "v_start", "ref_step", "step_time", "tstop",
                 "reset_time", "x_start"):
        params.pop(name, None)
    from lanepll import model

    oscillator = {name: float(params[name]) for name in (*model.VCO_NAMES, "vref", "tref")}
    modelled = {"params": params, "oscillator": oscillator, "band": band, "code": code,
                "lock_lag": lock_lag_of_model(folder / "model" / "step")}
    step = read_params(folder / "model" / "step" / "model_step.params.sp")
    step_time = float(step["step_time"])
    times, errors = model.step_record(folder / "model" / "step", step_time)
    found = start_point(transistor_record(folder / "transistors" / "start", inputs.vdd), start_edges())
    divider = event_edges(folder / "settle" / "div_edges.txt")
    vco_edges = event_edges(folder / "settle" / "vco_edges.txt")
    timing = read_params(folder / "settle" / "settle.params.sp")
    enable, stop = float(timing["enable"]), FIRST_EDGE + SETTLE_CYCLES * T_REF
    figures = {"vco_edges": vco_edges, "enable": enable, "end": stop,
               "lock_lag": float(numpy.mean(lags(divider, len(divider) - 76, len(divider) - 1)))}
    comparisons, ends = {"settling run": step_mismatch(times, errors, figures)}, []
    for sign, name in ((+1, "plus"), (-1, "minus")):
        record = transistor_record(folder / "transistors" / name, inputs.vdd)
        run = step_figures(record, found, code, sign, filter_caps(corner))
        jump = jump_mismatch(modelled, run, figures["lock_lag"], temp, inputs, folder / "model" / f"hand_{name}")
        comparisons[f"{sign * STEP * 1e9:+.1f} ns transistor run"] = jump["mismatch"]
        ends.append((jump["response"][-1], jump["measured"][-1]))
        print(f"{sign * STEP * 1e9:+.1f} ns run: share of the step taken up, model "
              f"{' '.join(f'{value:.3f}' for value in jump['response'])}")
        print(f"{sign * STEP * 1e9:+.1f} ns run: share of the step taken up, transistors "
              f"{' '.join(f'{value:.3f}' for value in jump['measured'])}")
    for name, value in comparisons.items():
        print(f"step_mismatch_pct against the {name}: {value:.4g} %")
    model_mean, run_mean = numpy.mean(ends, axis=0)
    print(f"mean of the two responses after {TRANSISTOR_CYCLES} cycles: {model_mean:.3f} (model), {run_mean:.3f} "
          f"(transistors), ratio {run_mean / model_mean:.2f}")
    worst, value = worst_mismatch(comparisons)
    print(f"step_mismatch_pct = {value:.4g} (against the {worst})")


def read_params(path):
    """The .param lines of a parameter file that sim.bench wrote."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise LoopError(f"{path} was not written") from None
    return dict(re.findall(r"^\.param (\S+)=(\S+)$", text, re.M))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--slice"]:
            sys.exit(slice_timing(*sys.argv[2:3]))
        if sys.argv[1:2] == ["--whole"]:
            sys.exit(whole_settle(*sys.argv[2:3]))
        if sys.argv[1:2] == ["--compare"]:
            sys.exit(hand_compare(*sys.argv[2:4]))
        sys.exit(main())
    except (sim.SimError, LoopError, phase.MeasureError, cosim.BuildError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        sim.print_cpu()
