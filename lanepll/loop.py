# ----------------------------------------------------------------------------
# loop.py: closed-loop bench, settling and transistor runs
# ----------------------------------------------------------------------------
import concurrent.futures
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy

from lanepll import phase, sim, tables

F_REF = 150e6
RATIO = 80 / 3
T_REF = 1 / F_REF
T_VCO = 1 / (RATIO * F_REF)
STEP = 0.5e-9
EDGE = 150e-12
OFFSET_CURRENT = 20e-6
PUMP_STEP = 50e-6
PUMP_CODE = 4
DESIGN_GAIN = 200e-6 * 250e6
COSIM = Path(os.environ.get("LANEPLL_COSIM", sim.ROOT / "build" / "cosim"))
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Blocks that the settling run takes as transistors; the rest are models.
SETTLING_BLOCKS = ("refbuf", "pfd", "cp", "lpf", "bias", "varactor")
SETTLE_CYCLES = 480
ALIGN_CYCLES = 40
ALIGN_ATTEMPTS = 6
ALIGN_TOLERANCE = 20e-12
FIRST_EDGE = 3e-9
GATE = 60e-9
# Inner filter nodes preset with vcp and vtune
LPF_INNER = "v(xlpf.c1)={0:.6f}"
TRANSISTOR_CYCLES = 10
SETTLE_WINDOW = 75
BURST_PERIOD = 2e-9
BURST_CYCLES = 9
REF_START = 20e-9
READY_CYCLES = 2
# The fit stands before both runs of every corner, so each of its three passes
# (at most six points) runs at once.
FIT_PROCESSES = 6

# Estimated wire loads between blocks
WIRE = {"refo": 20e-15, "divo": 15e-15, "up": 5e-15, "dn": 5e-15, "upb": 5e-15,
        "dnb": 5e-15, "vcp": 30e-15, "vtune": 40e-15, "vbias": 20e-15, "vmid": 10e-15}


class LoopError(RuntimeError):
    pass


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


# ----------------------------------------------------------------------------
# Pump code
# ----------------------------------------------------------------------------
def kvco(fit):
    """Gain of the fitted band across the tuning window (second to fourth point), in Hz/V."""
    vtunes, freqs = fit
    return (freqs[3] - freqs[1]) / (vtunes[3] - vtunes[1])


def pump_code(kvco):
    """Pump code that keeps Icp times Kvco at its design value (200 uA at 250 MHz/V, a 2 MHz loop)."""
    return int(min(7, max(1, round(DESIGN_GAIN / (PUMP_STEP * kvco)))))


def nominal_lag(code):
    """Divider lag behind the reference in lock, from the offset current."""
    return OFFSET_CURRENT / (PUMP_STEP * code) / F_REF


def code_sources(code, vdd):
    return "\n".join(f"vic{bit} ic{bit} 0 {vdd * ((code >> bit) & 1):g}" for bit in range(3))


# ----------------------------------------------------------------------------
# Settling run: behavioural oscillator and divider, the rest as transistors
# ----------------------------------------------------------------------------
def block(name, transistors):
    return name if name in transistors else f"{name}_model"


def wires(nets):
    return "\n".join(f"xw_{net} {net} 0 cparasitic c={WIRE[net]:.3g}" for net in nets)


def settling_deck(header, netlist, fit, vdd, timing, stop, transistors, code=PUMP_CODE):
    """Deck of the settling run; fit is (vtune points, frequencies) of the preset band."""
    vtunes, freqs = fit
    control = " ".join(f"{value:.6g}" for value in vtunes)
    frequency = " ".join(f"{value:.9g}" for value in freqs)
    vtune0 = float(numpy.interp(RATIO * F_REF, freqs, vtunes))
    edges = reference_edges(FIRST_EDGE, int(stop / T_REF) + 2)
    enable = f"pwl(0 0 {timing['enable']:.6e} 0 {timing['enable'] + 10e-12:.6e} {vdd})" if timing["enable"] else "0"
    return f"""lanepll settling run
.include "{header}"
.include "{netlist}"
.include "{STDCELLS}"
.include "{sim.ROOT / 'bench' / 'models.sp'}"

vdd vdd 0 {vdd}
vref refsrc 0 pwl({reference_pwl(edges, vdd)})
rref refsrc refin 50
ven en 0 {enable}
vpreset preset 0 0
{code_sources(code, vdd)}
vrst rst 0 pwl(0 0 1n 0 1.01n {vdd})
vgate gate 0 pwl(0 0 {timing['gate']:.6e} 0 {timing['gate'] + 1e-12:.6e} {vdd})

* reference, bias, detector, pump, filter
xrefbuf refin refo vdd 0 {block("refbuf", transistors)}
xbias vdd ibp ibn vlo vmid vhi vbias vbn vdd 0 {block("bias", transistors)}
xpfd refo divo up dn upb dnb vdd 0 {block("pfd", transistors)}
xcp up dn upb dnb en ic0 ic1 ic2 vcp ibp vdd 0 {block("cp", transistors)}
xlpf vcp vtune preset vmid 0 {block("lpf", transistors)}
rspare ibn vdd 1k
{wires(["refo", "divo", "up", "dn", "upb", "dnb", "vcp", "vtune", "vbias", "vmid"])}

* varactor load of both cores, tanks at their centre-tap level
{"xvari vdd vdd vtune vbias 0 varactor" if "varactor" in transistors else "cvari vtune 0 0.5p"}
{"xvarq vdd vdd vtune vbias 0 varactor" if "varactor" in transistors else "cvarq vtune 0 0.5p"}

* behavioural oscillator and divider fitted at this corner
avco vtune vclk vco_fit
.model vco_fit d_osc(cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5
+ init_phase={timing['phase']:.6f} rise_delay=1e-12 fall_delay=1e-12)
abridge [refo rst gate] [dref drst dgate] logic_in
.model logic_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)
agated [vclk dgate] dclk gate_and
.model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)
adiv [dclk dref drst] [ddiv dp3 dp2 dp1 dp0] behav_div
.model behav_div d_cosim(simulation="{COSIM / 'behav_div.so'}" delay=1e-12)
adac [ddiv] [divo] div_out
.model div_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:g} input_load=1e-15
+ t_rise=30e-12 t_fall=30e-12)

.ic v(vcp)={vtune0:.6f} v(vtune)={vtune0:.6f} {LPF_INNER.format(vtune0)}
.option method=trap
.tran 10p {stop:.6e}
.control
set num_threads=1
run
eprint vclk > vco_edges.txt
eprint ddiv > div_edges.txt
wrdata vtune.txt v(vtune) v(vlo) v(vhi)
.endc
.end
"""


def event_edges(path, rising=True):
    """Rising (or falling) transitions of one digital node printed by eprint."""
    path = Path(path)
    if not path.exists():
        raise LoopError(f"{path} was not written")
    times, level = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0][:1].isdigit():
            state = words[1][:1]
            if state in "01":
                if level is not None and state != level and (state == "1") == rising:
                    times.append(float(words[0]))
                level = state
            elif state not in "uUxXzZ":
                raise LoopError(f"{path}: unreadable state {words[1]!r}")
    if len(times) < 2:
        raise LoopError(f"{path}: fewer than two edges")
    return numpy.array(times)


def window_check(folder, vdd, start):
    """Vtune must stay inside vlo..vhi from start to the end of the run."""
    time, values = sim.wrdata(folder / "vtune.txt", 3)
    inside = time >= start
    vtune, vlo, vhi = values[inside, 0], values[inside, 1], values[inside, 2]
    low, high = float((vtune - vlo).min()), float((vhi - vtune).min())
    if low < 0 or high < 0:
        raise LoopError(f"vtune left its window (margin to vlo {low * 1e3:.1f} mV, to vhi {high * 1e3:.1f} mV)")
    return vtune


def lags(divider, first, last):
    """Delay of each divider edge after the reference edge it belongs to, for divider edges first..last."""
    lag = (divider[first:last] - FIRST_EDGE) % T_REF
    return numpy.where(lag > T_REF / 2, lag - T_REF, lag)


def align(header, netlist, fit, vdd, folder, transistors, code):
    """Gate time and oscillator phase that put the divider edges the lock offset plus the step behind the reference."""
    target = nominal_lag(code) + STEP
    timing = {"gate": GATE, "phase": 0.0, "enable": 0.0}
    tried = []
    for attempt in range(ALIGN_ATTEMPTS):
        probe = folder / f"align{attempt}"
        probe.mkdir(parents=True, exist_ok=True)
        sim.run(settling_deck(header, netlist, fit, vdd, timing, ALIGN_CYCLES * T_REF, transistors, code), probe, "align")
        divider = event_edges(probe / "div_edges.txt")
        lag = float(numpy.mean(lags(divider, 8, ALIGN_CYCLES - 8)))
        tried.append((abs(lag - target), lag, dict(timing, first_divider=float(divider[0]))))
        if abs(lag - target) < ALIGN_TOLERANCE / 4:
            break
        # Where the counting starts decides which modulator output the first
        # divider cycle takes, so a shift can move the mean by part of a cycle
        # more than asked; the next attempt corrects from what was measured.
        shift = (target - lag) % T_REF / T_VCO
        whole = int(numpy.floor(shift))
        timing["gate"] += whole * T_VCO
        phase = (timing["phase"] / 360 - (shift - whole)) % 1
        timing["phase"] = phase * 360
    error, lag, best = min(tried, key=lambda entry: entry[0])
    if error > ALIGN_TOLERANCE:
        raise LoopError(f"the divider could not be aligned to the reference (lag {lag * 1e12:.1f} ps, target {target * 1e12:.1f} ps)")
    return best, lag


def settle(header, netlist, fit, vdd, folder, transistors=SETTLING_BLOCKS, code=PUMP_CODE):
    """Preset, step and settle; returns the figures of the settling run."""
    folder.mkdir(parents=True, exist_ok=True)
    timing, lag = align(header, netlist, fit, vdd, folder, transistors, code)

    # Loop closes just after the first divider edge, when the detector is idle
    timing["enable"] = timing["first_divider"] + 1e-9
    stop = FIRST_EDGE + SETTLE_CYCLES * T_REF + T_REF / 4
    sim.run(settling_deck(header, netlist, fit, vdd, timing, stop, transistors, code), folder, "settle")
    window_check(folder, vdd, timing["enable"])
    vco_edges = event_edges(folder / "vco_edges.txt")
    divider = event_edges(folder / "div_edges.txt")
    end = FIRST_EDGE + SETTLE_CYCLES * T_REF
    return {
        "freq_error_ppm": abs(phase.freq_error_ppm(vco_edges, F_REF, RATIO, end)),
        "phase_drift_ps": abs(phase.phase_drift_ps(vco_edges, F_REF, RATIO, end)),
        "lock_lag_ns": float(numpy.mean(lags(divider, len(divider) - 76, len(divider) - 1))) * 1e9,
        "start_lag_ns": lag * 1e9,
    }


# ----------------------------------------------------------------------------
# Transistor run: every block as transistors, started in lock, ten cycles
# ----------------------------------------------------------------------------
def transistor_deck(header, netlist, vdd, band, vtune, edges, enable, stop, code=PUMP_CODE, falls=None):
    """The whole analog deck with the modulator in d_cosim; the pump closes the loop at enable."""
    bits = "\n".join(f"vb{k} b{k} 0 {vdd * ((band >> k) & 1):g}" for k in range(4))
    return f"""lanepll transistor run
.include "{header}"
.include "{netlist}"
.include "{STDCELLS}"

vdd vdd 0 {vdd}
vref refsrc 0 pwl({reference_pwl(edges, vdd, falls)})
rref refsrc ref 50
vbias_en bias_en 0 {vdd}
vpump_en pump_en 0 pwl(0 0 {enable:.6e} 0 {enable + 10e-12:.6e} {vdd})
vpreset preset 0 0
{code_sources(code, vdd)}
vrst rst 0 pwl(0 0 0.5n 0 0.51n {vdd})
{bits}

xtop ref i ib q qb clk p0 p1 p2 p3 b0 b1 b2 b3 bias_en pump_en preset ic0 ic1 ic2 above_hi above_lo
+ vdd 0 lanepll
cli i 0 100f
clib ib 0 100f
clq q 0 100f
clqb qb 0 100f

* modulator, clocked by the buffered reference
alogic_in [clk rst] [dclk drst] logic_in
.model logic_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)
alogic [dclk drst] [dp3 dp2 dp1 dp0] loop_logic
.model loop_logic d_cosim(simulation="{COSIM / 'loop_logic.so'}" delay=10e-12)
alogic_out [dp3 dp2 dp1 dp0] [p3 p2 p1 p0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:g} input_load=1e-15
+ t_rise=50e-12 t_fall=50e-12)

* The divider's latches have no easy operating point: a 10 Mohm shunt on
* every node and the tail bias guess let it converge.
.option method=trap xmu=0.4 rshunt=1e7
.nodeset v(xtop.vbn)=0.55

* 20 mV on the I tank at the operating point drives a few mA through the
* coil, which starts the oscillator when it is released
.ic v(xtop.ip)={vdd + 0.01:.4f} v(xtop.in)={vdd - 0.01:.4f}
+ v(xtop.vcp)={vtune:.6f} v(xtop.vtune)={vtune:.6f} v(xtop.xlpf.c1)={vtune:.6f}
.tran 5p {stop:.6e}
.control
set num_threads=1
run
wrdata output.txt v(i) v(ib)
wrdata divider.txt v(xtop.fdiv) v(xtop.xmmd.p0) v(xtop.xmmd.p1) v(xtop.xmmd.p2) v(xtop.xmmd.p3)
wrdata filter.txt v(xtop.xlpf.c1) v(xtop.vcp) v(xtop.vtune) v(xtop.vlo) v(xtop.vhi)
.endc
.end
"""


def transistor_record(folder, vdd):
    """VCO edges, divider edges with their moduli, and the filter voltages of one transistor run."""
    time, values = sim.wrdata(folder / "output.txt", 2)
    vco_edges = phase.crossings(time, values[:, 0] - values[:, 1], 0.0)
    time, values = sim.wrdata(folder / "divider.txt", 5)
    divider = phase.crossings(time, values[:, 0], vdd / 2)
    # The code in force for the cycle that starts at edge k sits on the
    # retime outputs just before edge k.
    codes = []
    for edge in divider:
        sample = numpy.searchsorted(time, edge - 0.5e-9)
        bits = values[sample, 1:5] > vdd / 2
        codes.append(16 + int(sum(int(bit) << position for position, bit in enumerate(bits))))
    filter_time, filter_values = sim.wrdata(folder / "filter.txt", 5)
    return vco_edges, divider, numpy.array(codes), (filter_time, filter_values)


FILTER_CAPS = (80e-12, 2e-12, 1e-12)


def pump_charge(filter_record, t_from, t_to):
    """Net charge into the filter, from its capacitor voltages at two instants."""
    time, values = filter_record
    start = [numpy.interp(t_from, time, values[:, k]) for k in range(3)]
    end = [numpy.interp(t_to, time, values[:, k]) for k in range(3)]
    return sum(cap * (after - before) for cap, after, before in zip(FILTER_CAPS, end, start))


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


def transistor_runs(header, netlist, vdd, band, vtune, code, folder, cycles=TRANSISTOR_CYCLES, steps=(1,)):
    """Pump off until the divider runs on the modulator, then a reference phase jump to the lock offset
    plus or minus the step and ten cycles of closed loop; one run a step sign."""
    folder.mkdir(parents=True, exist_ok=True)
    # A burst of fast reference cycles while the oscillator starts takes the
    # modulator through its reset pipeline, so the divider runs on its real
    # pattern by the time the loop closes.
    burst = 1e-9 + BURST_PERIOD * numpy.arange(BURST_CYCLES)
    edges = numpy.concatenate([burst, reference_edges(REF_START, 40)])

    # Divider edges before the jump are the same in every run, since nothing
    # before it differs, so one short run finds them.
    probe = folder / "align"
    probe.mkdir(exist_ok=True)
    ready = REF_START + READY_CYCLES * T_REF
    sim.run(transistor_deck(header, netlist, vdd, band, vtune, edges, ready + 3 * T_REF, ready + 2 * T_REF, code), probe, "align")
    _, divider, _, _ = transistor_record(probe, vdd)
    after = divider[divider > ready]
    if len(after) < 2:
        raise LoopError("the transistor divider gave no edges after its start-up")
    before, first = after[0], after[1]
    enable = before + 0.2e-9
    stop = first + cycles * T_REF + 0.5e-9

    def one(sign):
        run = folder / ("plus" if sign > 0 else "minus")
        run.mkdir(exist_ok=True)
        lead = nominal_lag(code) + sign * STEP
        rises, falls = jumped_reference(edges, before, first - lead, cycles + 2)
        sim.run(transistor_deck(header, netlist, vdd, band, vtune, rises, enable, stop, code, falls), run, "step")
        vco_edges, divider, codes, record = transistor_record(run, vdd)
        keep = (divider > before - 0.1e-9) & (divider < stop)
        window = divider[keep]
        errors = phase.count_errors(vco_edges, window, codes[keep][:-1])
        initial = float(window[1] - (first - lead))
        charge = pump_charge(record, enable, stop - 0.6e-9)
        result = {"errors": errors, "charge": charge, "initial": initial, "sign": sign,
                  "cycles": len(window) - 1}
        if cycles > 2 * SETTLE_WINDOW:
            end = first - lead + cycles * T_REF
            result["freq_error_ppm"] = phase.freq_error_ppm(vco_edges, F_REF, RATIO, end)
            result["phase_drift_ps"] = phase.phase_drift_ps(vco_edges, F_REF, RATIO, end)
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, steps))


# ----------------------------------------------------------------------------
# Oscillator fit at the corner
# ----------------------------------------------------------------------------
def loop_fit(header, netlist, folder, vdd):
    """Band whose mid-window frequency is nearest 4.0 GHz, and its tuning curve at five points."""
    from lanepll import vco

    target = RATIO * F_REF
    mid = 0.5 * vdd
    centres = {}

    def measure(bands):
        bands = [band for band in bands if band not in centres]
        found = vco.parallel(lambda band: vco.point(header, netlist, folder, band, mid, vdd)["freq"], bands,
                             FIT_PROCESSES)
        centres.update(zip(bands, found))

    # Frequency falls with the code: a coarse pass, then the codes around the crossing
    measure((0, 5, 10, 15))
    above = max([band for band, freq in centres.items() if freq >= target], default=0)
    measure(range(above, min(above + 6, 16)))
    band = min(centres, key=lambda code: abs(centres[code] - target))
    vtunes = [fraction * vdd for fraction in (0.30, 0.35, 0.50, 0.65, 0.70)]
    freqs = vco.tuning(header, netlist, folder, band, vtunes, FIT_PROCESSES)
    if numpy.any(numpy.diff(freqs) <= 0):
        raise LoopError(f"band {band}: tuning curve not rising ({', '.join(f'{f / 1e9:.4f}' for f in freqs)} GHz)")
    if not freqs[1] <= target <= freqs[3]:
        raise LoopError(f"band {band}: 4.0 GHz lies outside the window ({freqs[1] / 1e9:.4f} to {freqs[3] / 1e9:.4f} GHz)")
    return band, (vtunes, freqs)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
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


def main():
    header, netlist = sim.inputs()
    corner, vdd, _ = sim.corner()
    folder = sim.workdir("loop")
    netlist = sim.with_levels(netlist, folder)
    band, fit = loop_fit(header, netlist, folder / "fit", vdd)
    vtune = float(numpy.interp(RATIO * F_REF, fit[1], fit[0]))
    code = pump_code(kvco(fit))

    # Both runs at once: the transistor run takes the nominal lock offset and
    # its sign test is referred to the settling run's measured one.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settle, header, netlist, fit, vdd, folder / "settle", SETTLING_BLOCKS, code)
        transistors = pool.submit(transistor_runs, header, netlist, vdd, band, vtune, code, folder / "transistors")
        figures, runs = settling.result(), transistors.result()

    print(f"note: band {band}, vtune {vtune:.4f} V for 4.0 GHz, Kvco {kvco(fit) / 1e6:.0f} MHz/V, pump code {code} (fit)")
    print(f"note: lock offset {figures['lock_lag_ns']:.3f} ns (settling run)")
    for run in runs:
        print(f"note: step {run['sign']:+d}: {run['cycles']} divider cycles, charge {run['charge'] * 1e15:.1f} fC (transistor run)")
    print(f"freq_error_ppm = {figures['freq_error_ppm']:.4g}")
    print(f"phase_drift_ps = {figures['phase_drift_ps']:.4g}")
    print(f"count_errors = {sum(run['errors'] for run in runs)}")
    print(f"sign_errors = {signs(runs, figures['lock_lag_ns'] * 1e-9)}")
    return 0


# ----------------------------------------------------------------------------
# Runs outside signoff: timing slice and whole-transistor settling
# ----------------------------------------------------------------------------
def hand_inputs(corner):
    """Header and leaf netlist for a run outside signoff, written under build/hand."""
    folder = sim.ROOT / "build" / "hand" / corner
    folder.mkdir(parents=True, exist_ok=True)
    tables.write_headers(folder)
    cells = tomllib.loads((sim.ROOT / "signoff" / "lanepll.toml").read_text())["library"]["cells"]
    netlist = folder / "cells.sp"
    netlist.write_text("\n".join((sim.ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["PDK"] = "ihp-sg13g2"
    return folder / f"{corner}.spice", netlist, folder


def slice_timing(corner="slow", length=20e-9):
    """CPU time of a slice of the whole transistor deck, for the extrapolation of a settling run."""
    header, netlist, folder = hand_inputs(corner)
    vdd = tables.header_vdd(header)
    netlist = sim.with_levels(netlist, folder)
    edges = reference_edges(REF_START, int(length / T_REF) + 2)
    deck = transistor_deck(header, netlist, vdd, 7, 0.5 * vdd, edges, 2 * length, length)
    deck = deck.replace(".control\nset num_threads=1\nrun\n", ".control\nset num_threads=1\nrun\nrusage all\n")
    text = sim.run(deck, folder, "slice")
    for key in ("Transient timepoints", "Rejected timepoints", "Transient iterations", "Total analysis time"):
        found = re.search(rf"{key}(?: \(seconds\))?\s*=\s*(\S+)", text)
        print(f"{key}: {found.group(1) if found else 'not found'}")


def whole_settle(corner="tt"):
    """The settling run on transistors alone: hours a corner, so it is a make target."""
    header, netlist, folder = hand_inputs(corner)
    vdd = tables.header_vdd(header)
    netlist = sim.with_levels(netlist, folder)
    band, fit = loop_fit(header, netlist, folder / "fit", vdd)
    vtune = float(numpy.interp(RATIO * F_REF, fit[1], fit[0]))
    run, = transistor_runs(header, netlist, vdd, band, vtune, pump_code(kvco(fit)), folder / "whole", SETTLE_CYCLES, (1,))
    print(f"whole-transistor settle at {corner}: freq_error_ppm {run['freq_error_ppm']:.4g}, "
          f"phase_drift_ps {run['phase_drift_ps']:.4g}, count_errors {run['errors']}")


def bring_up(blocks="", corner="tt"):
    """Settling run with only the named blocks as transistors and a fixed 250 MHz/V oscillator."""
    header, netlist, folder = hand_inputs(corner)
    vdd = tables.header_vdd(header)
    chosen = tuple(name for name in blocks.split(",") if name)
    unknown = [name for name in chosen if name not in SETTLING_BLOCKS]
    if unknown:
        raise LoopError(f"not a block of the settling run: {', '.join(unknown)}")
    fit = ([0.3 * vdd, 0.5 * vdd, 0.7 * vdd], [RATIO * F_REF + (fraction - 0.5) * vdd * 250e6 for fraction in (0.3, 0.5, 0.7)])
    figures = settle(header, netlist, fit, vdd, folder / ("bringup_" + ("_".join(chosen) or "models")), chosen)
    print(f"bring-up at {corner} with {', '.join(chosen) or 'models only'}: freq_error_ppm {figures['freq_error_ppm']:.3g}, "
          f"phase_drift_ps {figures['phase_drift_ps']:.3g}, lock offset {figures['lock_lag_ns']:.3f} ns")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--slice"]:
            sys.exit(slice_timing(*sys.argv[2:3]))
        if sys.argv[1:2] == ["--bring-up"]:
            sys.exit(bring_up(*sys.argv[2:4]))
        if sys.argv[1:2] == ["--whole"]:
            sys.exit(whole_settle(*sys.argv[2:3]))
        sys.exit(main())
    except (sim.SimError, LoopError, phase.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
