# ----------------------------------------------------------------------------
# coldstart.py: loop model cold starts from power-up
# ----------------------------------------------------------------------------
import resource
import sys
import time as clock

import numpy

from lanepll import model, sim
from lanepll.model import BANDS, EDGE, END_CASES, F_REF, RATIOS, SHAPE_CODE, ModelError

# Oscillator points. Every start runs at the corner's temperature, where
# each temperature term of the fit is zero, so they are not fitted. The end
# bands hold the fit's C-V at three tuning points, as in the model bench; any
# other band is run at vmid alone, where the search counts it.
END_BANDS = (0, 15)             # lock bands of the end-code starts
FIRST_CODE = 8                  # first code of the search
FIT_NAMES = tuple(name for name in model.VCO_NAMES if not name.startswith("ct"))
FIT_ROUNDS = 3                  # rounds of points after the seeds

# A start runs 40 us from power-up, 10 us past the specification's 30 us for
# the lock. After a lock at 24.3 us (model bench, CI run of commit ba730b2)
# that leaves 5 us of settling and 10 us of frequency.
STOP = 40e-6


# ----------------------------------------------------------------------------
# Point choice
# ----------------------------------------------------------------------------
def vmid_estimate(measured):
    """Frequency at vmid of every band from (band, frequency) runs with vcp at vmid, as a quadratic
    of the code in 1/f^2. It only chooses the bands to measure."""
    near = {}
    for band, freq in measured:
        near.setdefault(band, []).append(freq)
    if len(near) < 3:
        raise ModelError(f"{len(near)} bands measured at vmid, where the estimate needs three")
    codes = numpy.array(sorted(near), float)
    inverse = numpy.array([1 / (numpy.mean(near[band]) / 1e9) ** 2 for band in sorted(near)])
    values = numpy.polyval(numpy.polyfit(codes, inverse, 2), numpy.array(list(BANDS), float))
    if numpy.any(values <= 0) or numpy.any(numpy.diff(values) <= 0):
        raise ModelError("the vmid estimate does not fall in frequency from band 0 to band 15")
    return 1e9 / numpy.sqrt(values)


def lock_bands(frequencies, targets):
    """For each target the band whose vmid frequency lies nearest, and the neighbour on the
    target's side (a higher code lowers the frequency), which the search's fine pass weighs
    against it."""
    found = {}
    for name, target in targets.items():
        band = int(numpy.argmin(numpy.abs(numpy.asarray(frequencies) - target)))
        neighbour = band + 1 if frequencies[band] > target else band - 1
        found[name] = (band, neighbour if neighbour in BANDS else None)
    return found


def call_margin(frequencies, target, band, neighbour):
    """Counts of the fine pass by which the nearest band beats its neighbour."""
    return (abs(frequencies[neighbour] - target) - abs(frequencies[band] - target)) / model.COUNT_HZ


def vmid_bands(frequencies, targets, calls=1):
    """Bands to run at vmid: the first code, each target's nearest band, and the neighbours of the
    closest calls of the fine pass, the decisions that the fit alone would most likely turn."""
    chosen = lock_bands(frequencies, targets)
    bands = {FIRST_CODE} | {band for band, _ in chosen.values()}
    margins = sorted((call_margin(frequencies, targets[name], band, neighbour), neighbour)
                     for name, (band, neighbour) in chosen.items() if neighbour is not None)
    bands |= {neighbour for _, neighbour in margins[:calls]}
    return chosen, sorted(bands)


def point_jobs(window, corner_temp, bands):
    """(band, vcp, temp) of the points: the end bands at vlo - 50 mV, vmid and vhi + 50 mV, and
    the given bands at vmid."""
    low, mid, high = window["vlo"] - EDGE, window["vmid"], window["vhi"] + EDGE
    jobs = {(band, vcp, corner_temp) for band in END_BANDS for vcp in (low, mid, high)}
    jobs |= {(band, mid, corner_temp) for band in bands}
    return sorted(jobs)


def samples_of(done):
    """(band, settled vtune, temp, frequency) of the runs, keyed by (band, vcp, temp)."""
    return [(band, run["vtune_v"], temp, run["freq"]) for (band, _, temp), run in sorted(done.items())]


def band_estimate(done, window, corner_temp):
    """vmid frequency of every band, and whether it comes from the fit: from the fit once its
    points fix every term, from the quadratic of the vmid runs before that."""
    try:
        fit, _ = model.fit_vco(samples_of(done), window["vmid"], corner_temp, names=FIT_NAMES)
    except ModelError:
        runs = [(band, run["freq"]) for (band, vcp, _), run in done.items() if vcp == window["vmid"]]
        return vmid_estimate(runs), False
    return model.vco_frequency(fit, list(BANDS), window["vmid"], corner_temp), True


def point_rounds(done, window, corner_temp, targets, measure):
    """Rounds of oscillator points after the seeds in done, until the fit fixes every term and asks
    for no band not yet run. measure(points) runs the points and files them in done. Returns each
    target's nearest band and neighbour."""
    calls = 1
    for _ in range(FIT_ROUNDS + len(targets)):
        estimate, fitted = band_estimate(done, window, corner_temp)
        chosen, bands = vmid_bands(estimate, targets, calls)
        wanted = point_jobs(window, corner_temp, bands)
        if all(point in done for point in wanted):
            if fitted:
                return chosen
            # Points that leave a term of the fit open: the neighbour of the
            # next closest call as well, then both neighbours of every nearest band
            calls += 1
            _, bands = vmid_bands(estimate, targets, calls)
            if calls > len(targets):
                bands += [band + step for band, _ in chosen.values() for step in (-1, 1) if band + step in BANDS]
            wanted = point_jobs(window, corner_temp, bands)
            if all(point in done for point in wanted):
                bands = " ".join(str(band) for band in sorted({band for band, _, _ in done}))
                raise ModelError(f"the oscillator points of bands {bands} leave a term of the fit open")
        measure(wanted)
    raise ModelError(f"the bands to run still moved after {FIT_ROUNDS + len(targets)} rounds of oscillator points")


# ----------------------------------------------------------------------------
# Records of the starts
# ----------------------------------------------------------------------------
def visited_bands(band, stop):
    """Bands that the record holds, in the order first held, up to stop."""
    held = [model.value_at(band, 0.0)] if band[0][0] <= 0.0 else []
    for _, value in model.band_moves(band, band[0][0], stop):
        held.append(value)
    seen = []
    for value in held:
        if value not in seen:
            seen.append(value)
    return seen


def searched_bands(work, stop=STOP):
    """Bands of a start's band record, in the order first held."""
    return visited_bands(model.transitions(work / "band.txt", 4), stop)


def worst_start(starts, ends):
    """Worst lock time (us) over the cold starts and the end-code starts, or None when any start
    did not count: a cold start must lock and keep its lock, an end-code start must also end on its
    end band without cal_fail."""
    if not starts or any(not run["good"] for run in starts) or any(not run["good"] for run in ends):
        return None
    return max(run["lock_us"] for run in [*starts, *ends])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def block_runs(header, netlist, folder, vdd, corner_temp):
    """Block runs at the corner and the fit that the starts take. The oscillator points come in
    rounds, the seeds first, until the fit fixes every term and asks for no band not yet run."""
    cells = sim.with_levels(netlist, folder)
    values = model.filter_run(header, cells, folder)
    window, filt = model.bias_and_filter(header, cells, folder, values)
    oscillator_folder = folder / "vco"
    oscillator_folder.mkdir(parents=True, exist_ok=True)
    levels = sim.with_levels(netlist, oscillator_folder, ("qvco",))
    headers = {corner_temp: header}
    targets = {name: ratio * F_REF for name, ratio in RATIOS.items()}
    done = {}

    def one(job):
        kind, what = job
        if kind == "bias":
            return model.bias_start(header, cells, folder, values["gate_v"])
        if kind == "comparators":
            return model.comparators(header, cells, folder, vdd)
        if kind == "pump":
            return model.pump_run(header, cells, folder, what)
        return model.oscillator_run(headers, levels, oscillator_folder, what, vdd)

    def measure(points, others=()):
        points = [point for point in points if point not in done]
        results = sim.parallel(one, [*others, *(("vco", point) for point in points)])
        done.update(zip(points, results[len(others):]))
        return results[:len(others)]

    # Seeds, then rounds until the estimate asks for no new band
    seeds = point_jobs(window, corner_temp, [FIRST_CODE])
    gates, offsets, shape_run = measure(seeds, [("bias", None), ("comparators", None), ("pump", SHAPE_CODE)])
    chosen = point_rounds(done, window, corner_temp, targets, measure)

    samples = samples_of(done)
    fit, worst = model.fit_vco(samples, window["vmid"], corner_temp, names=FIT_NAMES)
    table = model.pump_table(fit, window, corner_temp)
    measured = sorted({band for band, _, _ in done})
    codes = sorted({table[band] for band in measured} | {SHAPE_CODE})
    runs = dict(zip(codes, [shape_run if code == SHAPE_CODE else None for code in codes]))
    missing = [code for code in codes if runs[code] is None]
    for code, run in zip(missing, sim.parallel(lambda code: model.pump_run(header, cells, folder, code), missing)):
        runs[code] = run
    currents, shape_points, shape = model.pump_figures(runs, window, vdd)
    offsets_tune = [run["vtune_v"] - vcp for (_, vcp, _), run in done.items()]
    return {"cells": cells, "window": window, "filter": filt, "offsets": offsets, "currents": currents,
            "points": shape_points, "shape": shape, "fit": fit, "fit_error": worst, "samples": samples,
            "tune_offset": model.worst_offset(offsets_tune), "gates": gates, "gate_bias": values["gate_v"],
            "table": table, "measured": measured, "chosen": chosen, "jobs": sorted(done)}


def judge_start(run, table, measured, end_band=None):
    """Verdict of one start, and the faults that fail the bench: a mean frequency off by more
    than the model's limit, a pump code that is not the table's, or a lock band without a point
    of its own (the fit alone would stand in for it there)."""
    faults = []
    locked = run["lock_us"] is not None
    good = locked and not run["drops"]
    if end_band is not None:
        good = good and run["band"] == end_band and run["cal_fail"] == 0
    if "freq_ppm" in run and abs(run["freq_ppm"]) > model.FREQUENCY_LIMIT_PPM:
        if end_band is None:
            faults.append(f"closed-loop mean frequency {run['freq_ppm']:+.2f} ppm")
        good = False
    if end_band is None and run["icp"] != table[run["band"]]:
        faults.append(f"the logic drove pump code {run['icp']} in band {run['band']}, where the table built "
                      f"into it holds {table[run['band']]}")
    if locked and run["band"] not in measured:
        faults.append(f"band {run['band']}, where the start ended, has no oscillator point of its own")
    return good, faults


def band_loop(blocks, corner_temp, band, ratio):
    """Linear loop of one band with the table's code, from that code's measured current."""
    code = blocks["table"][band]
    if code not in blocks["currents"]:
        raise ModelError(f"no measured pump current for code {code} of band {band}")
    i_up, i_down, _ = blocks["currents"][code]
    kvco = model.band_gain(blocks["fit"], band, blocks["window"], corner_temp)
    return model.loop_figures(0.5 * (i_up + i_down), kvco, ratio, blocks["filter"])


def start_text(run):
    text = f"lock {run['lock_us']:.3f} us" if run["lock_us"] is not None else "no lock"
    if run["first_band"] is not None:
        text += f" in band {run['first_band']}"
    text += f", band {run['band']} at the end, pump code {run['icp']}, cal_fail {run['cal_fail']}"
    if "freq_ppm" in run:
        text += f", mean frequency {run['freq_ppm']:+.2f} ppm"
    if run["drops"]:
        text += ", lock dropped at " + ", ".join(f"{time * 1e6:.2f}" for time in run["drops"]) + " us"
    return text + f", bands held {' '.join(str(band) for band in run['visited'])} (CPU {run['cpu']:.0f} s)"


def main():
    started = clock.time()
    header, netlist = sim.inputs()
    corner, vdd, corner_temp = sim.corner()
    folder = sim.workdir("coldstart")
    for name in RATIOS:
        model.logic_library(name)
    model.compile_oscillator(model.COUNT_SOURCE, model.COUNT_OSDI)

    blocks = block_runs(header, netlist, folder, vdd, corner_temp)
    params = model.blocks_params(blocks, corner_temp)
    cells, fit, window, table = blocks["cells"], blocks["fit"], blocks["window"], blocks["table"]
    block_cpu = sim.children_cpu()
    libraries = dict(zip(RATIOS, sim.parallel(lambda name: model.logic_library(name, output=folder / "logic",
                                                                                table=table), list(RATIOS))))
    build_cpu = sim.children_cpu() - block_cpu

    def one(job):
        kind, name = job
        work = folder / f"{kind}_{name}"
        if kind == "cold":
            run = model.cold_start(name, work, params, header, cells, corner_temp, libraries[name], STOP)
        else:
            ratio_name, band = END_CASES[name]
            moved, _ = model.end_code_params(params, fit, band, RATIOS[ratio_name], window["vmid"], corner_temp)
            run = model.cold_start(ratio_name, work, moved, header, cells, corner_temp, libraries[ratio_name], STOP)
        run["visited"] = searched_bands(work)
        return job, run

    # The end-code starts wait for the cold starts, since a cold start
    # that does not lock leaves the figure unprinted anyway.
    results = dict(sim.parallel(one, [("cold", name) for name in RATIOS]))
    starts_locked = all(run["lock_us"] is not None for run in results.values())
    if starts_locked:
        results.update(sim.parallel(one, [("end", name) for name in END_CASES]))

    # Notes
    filt, gates = blocks["filter"], blocks["gates"]
    print(f"note: window {window['vlo']:.4f} / {window['vmid']:.4f} / {window['vhi']:.4f} V (bias block); "
          f"filter R1 {filt['r1'] / 1e3:.3f} kohm, C1 {filt['c1'] * 1e12:.2f} pF, C2 {filt['c2'] * 1e12:.3f} pF, "
          f"R3 {filt['r3'] / 1e3:.3f} kohm, C3 with varactors {filt['c3'] * 1e12:.3f} pF")
    points = " ".join(f"{band}@{vcp:.3f}" for band, vcp, _ in blocks["jobs"])
    print(f"note: oscillator fit over {len(blocks['samples'])} block runs at {corner_temp:g} C on their settled "
          f"vtune, without the temperature terms (the model bench fits 46 runs at three temperatures): "
          f"band@vcp {points}; worst error {blocks['fit_error'] / 1e6:.2f} MHz, worst settled vtune - vcp "
          f"{blocks['tune_offset'] * 1e3:+.1f} mV")
    at_vmid = model.vco_frequency(fit, list(BANDS), window["vmid"], corner_temp)
    for name, (band, neighbour) in blocks["chosen"].items():
        text = f"note: N = {RATIOS[name]:.4f}: nearest band at vmid {band}, {at_vmid[band] / 1e9:.4f} GHz in the fit"
        if neighbour is not None:
            margin = call_margin(at_vmid, RATIOS[name] * F_REF, band, neighbour)
            text += f"; band {neighbour}, which the fine pass weighs against it, {margin:.2f} counts further off"
        print(text)
    span = model.fit_span(blocks["samples"], corner_temp)
    print(f"note: bias start: varactor gates {gates['error'][0] * 1e3:+.0f} mV from their operating point "
          f"{blocks['gate_bias']:.4f} V at bias_en, within {model.GATE_SETTLED * 1e3:.0f} mV of their held value "
          f"from {gates['settle'] * 1e6:.2f} us, held {gates['held'] * 1e3:+.2f} mV; {model.GATE_POINTS} points "
          f"within {gates['departure'] * 1e3:.2f} mV of the record; push bounded to vtune {span[0]:.3f} to "
          f"{span[1]:.3f} V (CPU {gates['cpu']:.0f} s)")
    for side in ("hi", "lo"):
        offset, delay, polarity = blocks["offsets"][side]
        print(f"note: comparator {side}: offset {offset * 1e3:+.3f} mV, decision {delay * 1e9:.3f} ns"
              + ("" if polarity > 0 else ", output inverted"))
    print(f"note: pump-code table from the loop-gain rule, bands 0 to 15: {' '.join(str(code) for code in table)} "
          f"(bands run: {' '.join(str(band) for band in blocks['measured'])})")
    for code, (i_up, i_down, offset) in sorted(blocks["currents"].items()):
        print(f"note: pump code {code}: up {i_up * 1e6:.2f} uA, down {i_down * 1e6:.2f} uA, "
              f"offset {offset * 1e6:.2f} uA")

    starts, ends, faults = [], [], []
    for name, ratio in RATIOS.items():
        run = results[("cold", name)]
        run["good"], found = judge_start(run, table, blocks["measured"])
        starts.append(run)
        faults += [f"cold start N = {ratio:.4f}: {fault}" for fault in found]
        text = f"note: cold start N = {ratio:.4f}: {start_text(run)}"
        if run["lock_us"] is not None:
            loop = band_loop(blocks, corner_temp, run["band"], ratio)
            text += (f"; loop of band {run['band']}: unity gain {loop['unity'] / 1e6:.2f} MHz, phase margin "
                     f"{loop['margin']:.1f} deg")
        print(text)
    for name, (ratio_name, band) in END_CASES.items():
        if ("end", name) not in results:
            print(f"note: end-code start {name} not run, since a cold start did not lock")
            continue
        run = results[("end", name)]
        run["good"], found = judge_start(run, table, blocks["measured"], end_band=band)
        ends.append(run)
        faults += [f"end-code start {name}: {fault}" for fault in found]
        _, wanted = model.end_code_params(params, fit, band, RATIOS[ratio_name], window["vmid"], corner_temp)
        print(f"note: end-code start N = {RATIOS[ratio_name]:.4f}, band {band}'s vmid frequency moved to "
              f"{wanted / 1e9:.4f} GHz: {start_text(run)}" + ("" if run["good"] else f", not locked on band {band} "
                                                                                      f"to the end"))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    total = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"note: block runs CPU {block_cpu:.0f} s, logic builds {build_cpu:.0f} s, bench CPU {total:.0f} s "
          f"(user + system), wall time {clock.time() - started:.0f} s")
    if faults:
        raise ModelError("; ".join(faults))
    worst = worst_start(starts, ends) if starts_locked else None
    if worst is None:
        print("note: lock_time_us not printed, since a start did not lock or lost its lock (or an end-code start "
              "did not lock on its end band and keep it)")
    else:
        print(f"lock_time_us = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, sim.SimError) as failure:
        print(f"coldstart bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        sim.print_cpu()
