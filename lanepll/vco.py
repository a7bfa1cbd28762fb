# ----------------------------------------------------------------------------
# vco.py: QVCO range, band overlap and device stress bench
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy

from lanepll import sim

DECK = "vco"
BANDS = range(16)
EDGE = 0.05
MIN_SWING = 0.2
MIN_SPAN = 0.005
MAX_REACH = 0.08
STRESSED = ("qvco", "outbuf", "divbuf")
PAIRS = ("gs", "gd", "gb", "ds", "db", "sb")
CHUNK = 40
MAX_GROWTH = 1.03

# Runs of point(), started by the deck's default kick: the next length while the
# swing still grows
LENGTHS = (8e-9, 20e-9, 40e-9)
WINDOW = 4e-9

# Runs of the bench, started with 1.8 pC across each tank, Q a quarter cycle after
# I, so that the swing starts within a few percent of its settled value
SIZED = (5e-9, 10e-9, 20e-9)
SIZED_WINDOW = 3e-9
KICK = {"ikick": "45m", "ikickq": "45m", "kwidth": "30p", "tquarter": "65p", "thold": "1.5n"}

# name, weight of vlo, weight of vhi, offset (V)
POINTS = (("lo_minus", 1, 0, -EDGE), ("lo", 1, 0, 0.0), ("hi", 0, 1, 0.0), ("hi_plus", 0, 1, EDGE))


# ----------------------------------------------------------------------------
# Kit ratings
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def model_folder():
    kit = os.environ.get("PDK_ROOT", "")
    folder = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not kit or not folder.is_dir():
        raise sim.SimError(f"no kit model folder at {folder}")
    return folder


def ratings(folder=None):
    """Type and terminal-pair ratings of every kit MOS subcircuit, from the SWSOA block of
    its model cards: {"sg13_lv_nmos": {"type": 1, "gs": 1.6, ...}}."""
    folder = Path(folder or model_folder())
    found = {}
    for wrapper in sorted(folder.glob("sg13g2_mos*_mod.lib")):
        cards = {}
        subckts = {}
        name = None
        for line in logical_lines(wrapper.read_text(errors="replace")):
            words = line.split()
            if words[0] == ".include":
                cards.update(model_cards(wrapper.parent / words[1].strip("'\"")))
            elif words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                name = words[1] if len(ports) == 4 else None
                if name:
                    subckts[name] = set()
            elif words[0] == ".ends":
                name = None
            elif name and words[0][0] in "nm" and len(words) > 5:
                subckts[name].add(words[5])
        for subckt, models in subckts.items():
            used = [cards[model] for model in models if model in cards]
            if not used:
                continue
            if len(used) != len(models):
                missing = ", ".join(sorted(models - set(cards)))
                raise sim.SimError(f"{wrapper}: {subckt} uses models with no card: {missing}")
            kinds = {card["type"] for card in used}
            if len(kinds) != 1:
                raise sim.SimError(f"{wrapper}: {subckt} mixes device types")
            found[subckt] = {"type": kinds.pop(), **{pair: min(card[pair] for card in used) for pair in PAIRS}}
    if not found:
        raise sim.SimError(f"no MOS subcircuit with rated model cards under {folder}")
    return found


def model_cards(path):
    """Type and SWSOA ratings of each .model card in one file."""
    if not path.is_file():
        raise sim.SimError(f"model card file {path} not found")
    cards = {}
    for line in logical_lines(path.read_text(errors="replace")):
        if not line.startswith(".model"):
            continue
        name = line.split()[1]
        kind = re.search(r"\btype\s*=\s*([-+]?\d+)", line)
        limits = dict(re.findall(r"\bv([gdsb]{2})_max\s*=\s*([-+0-9.e]+)", line))
        if not kind or not limits:
            continue
        missing = [pair for pair in PAIRS if pair not in limits]
        if missing:
            raise sim.SimError(f"{path}: model {name} has no rating for {', '.join(missing)}")
        cards[name] = {"type": 1 if int(kind.group(1)) > 0 else -1,
                       **{pair: float(limits[pair]) for pair in PAIRS}}
    return cards


# ----------------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------------
def netlist_lines(path, seen=None):
    """Logical lines of a netlist with its .include files expanded."""
    path = Path(os.path.expandvars(str(path)))
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise sim.SimError(f"netlist {path} not found")
    lines = []
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if words[0] == ".include":
            target = Path(os.path.expandvars(line.split(None, 1)[1].strip().strip("'\"")))
            lines += netlist_lines(target if target.is_absolute() else path.parent / target, seen)
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """Ports and instances of every .subckt, and the top-level instances, from logical lines."""
    cells = {"": {"ports": [], "instances": []}}
    name = ""
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            cells[name] = {"ports": [word for word in words[2:] if "=" not in word], "instances": []}
        elif words[0] == ".ends":
            name = ""
        elif words[0][0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            cells[name]["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return cells


def transistors(cells, kit, cell, path="", nodes=()):
    """Kit MOS devices below one cell: (name, model, (d, g, s, b), parent cell), with the
    node names that ngspice gives them."""
    found = []
    ports = dict(zip(cells[cell]["ports"], nodes))
    prefix = f"{path}." if path else ""
    for name, pins, model in cells[cell]["instances"]:
        full = [ports.get(pin, pin if not path or pin == "0" else f"{prefix}{pin}") for pin in pins]
        if model in kit:
            if len(full) != 4:
                raise sim.SimError(f"{prefix}{name}: {len(full)} terminals on {model}")
            found.append((f"{prefix}{name}", model, tuple(full), cell))
        elif model in cells:
            if len(full) != len(cells[model]["ports"]):
                raise sim.SimError(f"{prefix}{name}: {len(full)} nodes on {model} of {len(cells[model]['ports'])} ports")
            found += transistors(cells, kit, model, f"{prefix}{name}", full)
    return found


def stressed_devices(deck, netlist, kit):
    """Every kit MOS inside the deck's oscillator and buffer instances."""
    cells = subcircuits(netlist_lines(netlist))
    # The deck's own includes are the hand-run headers, so only its top level is read
    if not Path(deck).is_file():
        raise sim.SimError(f"deck {deck} not found")
    top = subcircuits(logical_lines(Path(deck).read_text()))[""]
    for cell in STRESSED:
        if cell not in cells:
            raise sim.SimError(f"no subcircuit {cell} in {netlist}")
    cells[""] = {"ports": [], "instances": [entry for entry in top["instances"] if entry[2] in STRESSED]}
    devices = transistors(cells, kit, "")
    if not devices:
        raise sim.SimError("no kit MOS found under the oscillator and its buffers")
    return devices


def probe_nodes(devices):
    return sorted({node for _, _, pins, _ in devices for node in pins if node != "0"})


def write_probes(path, nodes, record="stress", title="stress probes, written by lanepll/vco.py"):
    """The .save lines and wrdata records (RECORD0.dat, ...) of the probed nodes, in chunks
    of CHUNK nodes."""
    chunks = [nodes[start:start + CHUNK] for start in range(0, len(nodes), CHUNK)]
    lines = [f"* {title} from the netlist walk"]
    lines += [".save " + " ".join(f"v({node})" for node in chunk) for chunk in chunks]
    lines += [".control"]
    lines += [f"wrdata {record}{index}.dat " + " ".join(f"v({node})" for node in chunk)
              for index, chunk in enumerate(chunks)]
    lines += [".endc"]
    Path(path).write_text("\n".join(lines) + "\n")
    return chunks


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def distinct(time, values):
    """A record without the repeated time points that ngspice writes at breakpoints (the
    later value is kept); time that runs backwards fails."""
    steps = numpy.diff(time)
    if numpy.any(steps < 0):
        raise sim.SimError(f"time runs backwards at {time[int(numpy.argmax(steps < 0))]:.6g} s")
    keep = numpy.r_[steps > 0, True]
    return time[keep], values[keep]


def growth(time, signal):
    """Swing over the last nanosecond of a record against its first nanosecond."""
    first, last = time <= time[0] + 1e-9, time >= time[-1] - 1e-9
    if time[-1] - time[0] < 2e-9:
        raise sim.SimError(f"record of {(time[-1] - time[0]) * 1e9:.2f} ns is too short for the swing growth")
    start = numpy.ptp(signal[first])
    if start <= 0:
        raise sim.SimError("no swing at the start of the window")
    return float(numpy.ptp(signal[last]) / start)


def frequency(time, signal):
    """Mean frequency from the rising zero crossings of a differential signal."""
    if numpy.ptp(signal) < MIN_SWING:
        raise sim.SimError(f"no oscillation: {numpy.ptp(signal):.3f} V peak-to-peak")
    rising = numpy.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    if len(rising) < 10:
        raise sim.SimError(f"only {len(rising)} crossings")
    edges = time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (signal[rising + 1] - signal[rising])
    return (len(edges) - 1) / (edges[-1] - edges[0])


def peaks(devices, probes, values, kit):
    """Peak |V| of every rated terminal pair of every device: {(device, pair): (peak, rating)}."""
    column = {node: index for index, node in enumerate(probes)}
    zero = numpy.zeros(len(values))
    found = {}
    for name, model, pins, _ in devices:
        volts = {}
        for pin, node in zip("dgsb", pins):
            if node != "0" and node not in column:
                raise sim.SimError(f"{name}: node {node} was not recorded")
            volts[pin] = values[:, column[node]] if node != "0" else zero
        for pair in PAIRS:
            found[(name, pair)] = (float(numpy.max(numpy.abs(volts[pair[0]] - volts[pair[1]]))), kit[model][pair])
    return found


def stress(devices, probes, values, kit):
    """Least margin below rating: (margin, device, pair, peak)."""
    worst = None
    for (name, pair), (peak, rating) in peaks(devices, probes, values, kit).items():
        if worst is None or rating - peak < worst[0]:
            worst = (rating - peak, name, pair, peak)
    return worst


def switches(devices):
    """Bank switches (gate on a band bit, drain and source off ground), with the bit
    number; the pull-downs that hold an on bit's nodes at ground are not switches."""
    found = []
    for name, model, pins, cell in devices:
        bit = re.fullmatch(r"b(\d)", pins[1])
        if cell == "bank" and bit and "0" not in (pins[0], pins[2]):
            found.append((name, model, pins, int(bit.group(1))))
    return found


def bank_bias(devices, probes, values, kit, band):
    """Least junction reverse bias of the bank switches, and the largest gate drive of
    the switches that are off in this band: ((volts, device), (volts, device))."""
    column = {node: index for index, node in enumerate(probes)}
    zero = numpy.zeros(len(values))
    node = lambda name: values[:, column[name]] if name != "0" else zero
    reverse = drive = None
    for name, model, (d, g, s, b), bit in switches(devices):
        sign = kit[model]["type"]
        low = numpy.minimum(sign * node(d), sign * node(s))
        margin = float(numpy.min(low - sign * node(b)))
        if reverse is None or margin < reverse[0]:
            reverse = (margin, name)
        on = (band >> bit) & 1
        if on == (sign < 0):
            gate = float(numpy.max(sign * node(g) - low))
            if drive is None or gate > drive[0]:
                drive = (gate, name)
    return reverse, drive


def at_voltage(points, target):
    """Frequency at a tuning voltage, by a straight line through two (vtune, freq) points."""
    (v1, f1), (v2, f2) = sorted(points)
    if v2 - v1 < MIN_SPAN:
        raise sim.SimError(f"tuning points {v1:.4f} and {v2:.4f} V are too close to interpolate")
    if target < v1 - MAX_REACH or target > v2 + MAX_REACH:
        raise sim.SimError(f"{target:.4f} V lies too far outside the points {v1:.4f} to {v2:.4f} V")
    return f1 + (f2 - f1) * (target - v1) / (v2 - v1)


def overlap(low, high):
    """Least overlap of adjacent bands as a share of the narrower band, in percent."""
    shares = []
    for k in range(len(low) - 1):
        common = min(high[k], high[k + 1]) - max(low[k], low[k + 1])
        narrower = min(high[k] - low[k], high[k + 1] - low[k + 1])
        if narrower <= 0:
            raise sim.SimError(f"band {k} or {k + 1} does not tune upwards")
        shares.append(100 * common / narrower)
    return min(shares)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def read_stress(folder, chunks):
    """Node voltages of the stress records, one column a probe, in probe order."""
    records = [sim.wrdata(Path(folder) / f"stress{index}.dat", len(chunk)) for index, chunk in enumerate(chunks)]
    for time, _ in records[1:]:
        if not numpy.array_equal(time, records[0][0]):
            raise sim.SimError(f"{folder}: stress records disagree in time")
    return numpy.hstack([values for _, values in records])


def settled(growth, sized):
    """A sized start must neither grow nor shrink by more than MAX_GROWTH over the window,
    since its kick can overshoot; a run from the small kick only grows."""
    return growth <= MAX_GROWTH and (not sized or growth >= 1 / MAX_GROWTH)


def run(header, cells, folder, band, params, devices=(), kit=None, sized=False):
    """Runs of the deck at one point, longer each time while the swing still settles in the
    measured window: frequency, settled vtune, bias window and stress of the last run.
    sized starts from the bench's kick (KICK) with the shorter runs SIZED."""
    lengths, window = (SIZED, SIZED_WINDOW) if sized else (LENGTHS, WINDOW)
    for length in lengths:
        work = Path(folder) if length == lengths[0] else Path(folder) / f"t{round(length * 1e9)}ns"
        timing = {} if length == LENGTHS[0] and not sized else {"tstop": f"{length:.3g}", "tmeas": f"{length - window:.3g}"}
        result = attempt(header, cells, work, band, {**params, **(KICK if sized else {}), **timing}, devices, kit)
        if settled(result["growth"], sized):
            return result
    raise sim.SimError(f"{folder}: swing still changes by {100 * (result['growth'] - 1):+.1f} % "
                       f"over the window at {lengths[-1] * 1e9:.0f} ns")


def attempt(header, cells, folder, band, params, devices=(), kit=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probes = probe_nodes(devices) if devices else []
    chunks = write_probes(folder / f"{DECK}.probes.sp", probes)
    text = sim.bench(DECK, folder, {"band": band, **params}, header=header, cells=cells)
    values = sim.measures(text)
    for name in ("tmeas", "tstop", "vlo_v", "vhi_v", "vtune_v", "ripple_v", "icore_a", "ibuf_a"):
        if name not in values:
            raise sim.SimError(f"{folder}: no {name} in the log")
    time, tank = distinct(*sim.wrdata(folder / "tank.dat", 4))
    keep = time >= values["tmeas"]
    signal = tank[keep, 0] - tank[keep, 1]
    result = {"band": band, "freq": frequency(time[keep], signal), "growth": growth(time[keep], signal),
              "tstop": values["tstop"], **{name: values[name] for name in ("vlo_v", "vhi_v", "vtune_v", "ripple_v")},
              "icore": -values["icore_a"], "ibuf": -values["ibuf_a"]}
    if devices:
        nodes = read_stress(folder, chunks)
        result["stress"] = (*stress(devices, probes, nodes, kit), band, str(folder.relative_to(folder.parents[1])))
        result["bank"] = bank_bias(devices, probes, nodes, kit, band)
    return result


def point(header, cells, folder, band, vtune, vdd=None):
    """Frequency (Hz, "freq") of one band with vcp held at vtune, and the mean that the
    tuning node settled to behind the filter ("vtune_v"). vdd is ignored: the header sets
    the supply."""
    name = f"{DECK}_b{band:02d}_v{round(vtune * 1000):04d}"
    return run(header, cells, Path(folder) / name, band, {"lo": 0, "hi": 0, "dv": f"{vtune:.5f}"})


def tuning(header, cells, folder, band, vtunes, processes=None):
    """Frequencies of one band at several tuning voltages (at least two). Each is read on the
    line through the two runs whose settled vtune lies nearest, since vtune settles a few
    tens of millivolts off vcp behind the filter."""
    runs = sim.parallel(lambda vtune: point(header, cells, folder, band, vtune), vtunes)
    return curve([(run["vtune_v"], run["freq"]) for run in runs], vtunes)


def curve(measured, vtunes):
    """Frequencies at the given tuning voltages from (settled vtune, frequency) pairs."""
    if len(measured) < 2:
        raise sim.SimError("a tuning curve needs at least two runs")
    return [at_voltage(sorted(measured, key=lambda pair: abs(pair[0] - vtune))[:2], vtune) for vtune in vtunes]


def parallel(task, jobs, processes=None):
    """The project's pool; the pool size comes from LANEPLL_JOBS, not from processes."""
    return sim.parallel(task, jobs)


def main():
    header, netlist = sim.inputs()
    corner, _, _ = sim.corner()
    folder = sim.workdir(DECK)
    cells = sim.with_levels(netlist, folder, ("qvco",))
    kit = ratings()
    devices = stressed_devices(sim.ROOT / "bench" / f"{DECK}.cir", cells, kit)
    if not switches(devices):
        raise sim.SimError("no bank switch found (a bank device with its gate on a band bit)")

    def task(job):
        band, (name, lo, hi, dv) = job
        return run(header, cells, folder / f"b{band:02d}_{name}", band, {"lo": lo, "hi": hi, "dv": dv}, devices, kit,
                   sized=True)

    jobs = [(band, entry) for band in BANDS for entry in POINTS]
    results = dict(zip([(band, entry[0]) for band, entry in jobs], sim.parallel(task, jobs)))

    # Window and frequency at its ends
    vlo = numpy.mean([result["vlo_v"] for result in results.values()])
    vhi = numpy.mean([result["vhi_v"] for result in results.values()])
    line = lambda band, names, target: at_voltage([(results[(band, name)]["vtune_v"], results[(band, name)]["freq"])
                                                  for name in names], target)
    low = [line(band, ("lo_minus", "lo"), vlo) for band in BANDS]
    high = [line(band, ("hi", "hi_plus"), vhi) for band in BANDS]

    with open(folder / f"tuning_{corner}.csv", "w") as out:
        out.write(f"# generated by lanepll/vco.py at corner {corner}; vtune_v is the mean over the measured window\n")
        out.write("band,point,vtune_v,freq_ghz,icore_ma,ibuf_ma\n")
        for (band, name), result in sorted(results.items()):
            out.write(f"{band},{name},{result['vtune_v']:.4f},{result['freq'] / 1e9:.5f},"
                      f"{result['icore'] * 1e3:.3f},{result['ibuf'] * 1e3:.3f}\n")

    # Notes
    note = lambda text: print(f"note: {corner} {text}", file=sys.stderr)
    note(f"window from the bias block: vlo {vlo:.4f} V, vhi {vhi:.4f} V")
    offsets = [result["vtune_v"] - (result["vlo_v"] if name.startswith("lo") else result["vhi_v"])
               - (-EDGE if name == "lo_minus" else EDGE if name == "hi_plus" else 0)
               for (_, name), result in results.items()]
    note(f"vtune settled {min(offsets) * 1e3:+.1f} to {max(offsets) * 1e3:+.1f} mV from vcp over the runs;"
         f" ripple up to {max(result['ripple_v'] for result in results.values()) * 1e3:.1f} mV p-p")
    for band in BANDS:
        kvco_low = (low[band] - results[(band, "lo_minus")]["freq"]) / (vlo - results[(band, "lo_minus")]["vtune_v"])
        note(f"band {band:2d}: {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz over the window,"
             f" {results[(band, 'lo_minus')]['freq'] / 1e9:.4f} GHz at vcp = vlo - 50 mV,"
             f" {results[(band, 'hi_plus')]['freq'] / 1e9:.4f} GHz at vcp = vhi + 50 mV,"
             f" Kvco at vlo {kvco_low / 1e6:.0f} MHz/V")
    worst = min(result["stress"] for result in results.values())
    margin, device, pair, peak, band, run_name = worst
    note(f"worst stress: {device} v{pair} peaks at {peak:.3f} V (margin {margin:+.3f} V), band {band}, run {run_name}")
    reverse = min((result["bank"][0][0], result["bank"][0][1], band) for (band, _), result in results.items())
    drives = [(result["bank"][1][0], result["bank"][1][1], band) for (band, _), result in results.items()
              if result["bank"][1] is not None]
    note(f"bank: least switch junction reverse bias {reverse[0]:+.3f} V ({reverse[1]}, band {reverse[2]})")
    if drives:
        drive = max(drives)
        note(f"bank: largest off-switch gate drive {drive[0]:+.3f} V ({drive[1]}, band {drive[2]})")
    currents = [(result["icore"], result["ibuf"]) for result in results.values()]
    note(f"supply current: core {min(c for c, _ in currents) * 1e3:.1f} to {max(c for c, _ in currents) * 1e3:.1f} mA,"
         f" buffers {min(b for _, b in currents) * 1e3:.1f} to {max(b for _, b in currents) * 1e3:.1f} mA")

    longer = sorted(f"{band}/{name} ({result['tstop'] * 1e9:.0f} ns)" for (band, name), result in results.items()
                    if result["tstop"] > SIZED[0] * 1.01)
    note(f"{len(longer)} of {len(results)} points needed a longer run for a settled swing: {', '.join(longer) or 'none'}")
    note(f"CPU time of its ngspice runs: {sim.children_cpu():.0f} s (user + system)")

    print(f"f_min_ghz = {min(low) / 1e9:.4f}")
    print(f"f_max_ghz = {max(high) / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap(low, high):.2f}")
    print(f"soa_margin_v = {margin:.4f}")


if __name__ == "__main__":
    sim.entry(main)
