# ----------------------------------------------------------------------------
# pn.py: QVCO phase-noise estimate from the ISF and .noise
# ----------------------------------------------------------------------------
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so every figure here is an estimate: the impulse sensitivity
# function from charge kicks in a transient, and the noise of each source at
# frozen bias points of the steady cycle from .noise.
import math
import re
import sys
from pathlib import Path

import numpy

from lanepll import phase, sim, vco

DECK = "pn"
NOISE_DECK = "pn_noise"
TARGETS = (3.9e9, 4.0e9, 4.1e9)
OFFSET = 1e6
COIL = sim.ROOT / "spice" / "coil.sp"

# Search for the band and vtune of each target
SEARCH_BANDS = (2, 6, 10)        # around the targets' bands at every corner
TOLERANCE = 5e6                  # largest frequency error at the chosen point
KVCO_GUESS = 300e6               # first secant step only (Hz/V)
SEARCH_STEPS = 5
LENGTHS = (6e-9, 10e-9, 20e-9, 40e-9)   # the next length while the swing still grows
RECORD = 2e-9                    # recorded end window of a search run
MAX_GROWTH = 1.01
WINDOW_REACH = 0.05              # vcp may pass vlo and vhi by this much

# Kicks
KICKED = 4.0e9                   # the target whose ISF stands for all three
KICKS = 10
CYCLES_APART = 8                 # the phase response settles within about six cycles
STEPS = 200                      # time steps a cycle of the kick, cycle and pushing runs at each target
CHARGE = 25e-15                  # about 1 % of q_max
CHECK_CHARGE = 50e-15
CHECK_EVERY = 1                  # the check run kicks the same phases
SETTLED = 3                      # crossings averaged at the end of each interval
KICK_EDGE = 2e-12
KICK_WIDTH = 3e-12
MAX_NONLINEARITY = 0.05          # check run's Gamma rms against the main run's, as a share

# Pushing of the switch gates: the slow noise of their bias moves the carrier
# quasi-statically, which a current into one gate measures. The differential
# kicks do not see the common-mode half of the current that such noise
# drives, and through the ISF's mean the same noise read 9 dB above the
# pushing at tt.
PUSH = 2e-6
PUSHED_NODE = "xvco.xcorei.gp"
PUSHED = ("switch gate bias",)

# Noise
PHASES = 16
HELD = ("qvco", "outbuf", "divbuf", "div23cml")
TANK = ("ip", "in", "qp", "qn")
DRIVEN = {"0", "vdd", "vddb", "en", "b0", "b1", "b2", "b3", "vcp"}
CHUNK = vco.CHUNK
ANALYSES = ("itank_carrier", "qtank_carrier", "itank_offset", "qtank_offset", "gate_offset", "gates_offset")
TOTAL_TOLERANCE = 0.02           # sources' sum against the analysis total, as a share

# Source groups: first match on the instance path. Counted groups add to the
# total; the loop filter belongs to the jitter budget.
GROUPS = (
    ("switching pairs",   r"^xvco\.xcore[iq]\.xm[12]\."),
    ("coupling devices",  r"^xvco\.xcore[iq]\.xm[34]\."),
    ("coupling gate resistors", r"^xvco\.xcore[iq]\.xrc[pn]\."),
    ("switch gate bias",  r"^xvco\.xcore[iq]\.(xrg[pn]|xrref|xm[56])\."),
    ("core MIMs",         r"^xvco\.xcore[iq]\."),
    ("tank coils",        r"^xvco\.xcoil[iq]\."),
    ("filter coils",      r"^xvco\.xfcoil[iq]\."),
    ("varactors",         r"^xvco\.xvar[iq]\.xmv[ab]\."),
    ("varactor bias",     r"^xvco\.xvar[iq]\."),
    ("bank MOS",          r"^xvco\.xbank[iq]\.(xs\d|xp[xy]\d|xm\d+)\."),   # schematic or extracted names
    ("bank bias and MIMs", r"^xvco\.xbank[iq]\."),
    ("band complements",  r"^xvco\.xn[pn]\d\."),
    ("output buffers",    r"^xout[iq]\."),
    ("divider buffers",   r"^xdiv[iq]\."),
    ("divider cell",      r"^xcell0\."),
    ("bias block",        r"^(xbias|xpump)(\.|$)"),
    ("loop filter",       r"^xlpf\."),
)
UNCOUNTED = ("loop filter",)


class NoiseError(sim.SimError):
    pass


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not found:
        raise NoiseError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def coil_inductance(path=COIL):
    """Differential inductance of the tank coil: both half windings and their coupling."""
    values = {}
    for line in vco.logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0] in ("lhalfa", "lhalfb"):
            values[words[0]] = spice_number(words[3])
        elif words[0] == "kwind":
            values["k"] = spice_number(words[3])
    if set(values) != {"lhalfa", "lhalfb", "k"}:
        raise NoiseError(f"{path}: half windings and coupling not found")
    return values["lhalfa"] + values["lhalfb"] + 2 * values["k"] * math.sqrt(values["lhalfa"] * values["lhalfb"])


def charge_swing(frequency, swing, inductance):
    """q_max of the differential tank: its capacitance, from the carrier and the coil, times the
    differential peak voltage."""
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    return capacitance * swing


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------
def rising_edges(time, signal):
    try:
        return phase.crossings(time, signal, 0.0)
    except phase.MeasureError as failure:
        raise NoiseError(str(failure)) from None


def kick_response(kicked, reference, kicks, period, settled=SETTLED):
    """Phase of each kick in the reference's cycle (rad, from a rising crossing of I) and the
    settled phase step that it caused (rad), from the kicked and unkicked runs' rising crossings.
    The unkicked run may be the longer.
    The step of kick k is the mean lag over the last settled crossings before kick k + 1 (or the
    record's end), less that before kick k."""
    kicked, reference, kicks = (numpy.asarray(values, float) for values in (kicked, reference, kicks))
    if len(kicks) < 2 or numpy.any(numpy.diff(kicks) <= 0):
        raise NoiseError("kick times must be at least two and increasing")
    count = min(len(kicked), len(reference))
    if len(reference) < len(kicked) - 1 or count < 2:
        raise NoiseError(f"kicked and reference runs have {len(kicked)} and {len(reference)} crossings")
    lag = kicked[:count] - reference[:count]
    if not numpy.all(numpy.isfinite(lag)) or numpy.max(numpy.abs(lag)) > period / 4:
        raise NoiseError("kicked and reference crossings do not pair up")
    times = reference[:count]
    ends = numpy.r_[kicks[1:], times[-1] + period / 2]

    def plateau(start, stop):
        inside = numpy.flatnonzero((times > start) & (times < stop))
        if len(inside) < settled + 2:
            raise NoiseError(f"only {len(inside)} crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        return float(numpy.mean(lag[inside[-settled:]]))

    levels = [plateau(kicks[0] - 2 * settled * period, kicks[0])]
    levels += [plateau(start, stop) for start, stop in zip(kicks, ends)]
    steps = -2 * math.pi * numpy.diff(levels) / period

    phases = []
    for kick in kicks:
        before = reference[reference <= kick]
        if len(before) == 0:
            raise NoiseError(f"no reference crossing before the kick at {kick * 1e9:.3f} ns")
        phases.append((2 * math.pi * (kick - before[-1]) / period) % (2 * math.pi))
    return numpy.array(phases), steps


def periodic(phases, values, points):
    """Values at points by straight lines between the samples, around the cycle."""
    phases, values = numpy.asarray(phases, float), numpy.asarray(values, float)
    order = numpy.argsort(phases)
    return numpy.interp(numpy.asarray(points, float) % (2 * math.pi), phases[order], values[order],
                        period=2 * math.pi)


def gamma_rms(phases, gamma):
    """rms of Gamma over the cycle, with each sample weighted by the share of the cycle it stands for."""
    phases, gamma = numpy.asarray(phases, float), numpy.asarray(gamma, float)
    grid = numpy.linspace(0, 2 * math.pi, 720, endpoint=False)
    return float(numpy.sqrt(numpy.mean(periodic(phases, gamma, grid) ** 2)))


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------
def _checked(sensitivity, *densities):
    sensitivity = numpy.asarray(sensitivity, float)
    found = [numpy.asarray(density, float) for density in densities]
    for density in found:
        if density.shape != sensitivity.shape or not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
            raise NoiseError("sensitivities and densities must be finite, non-negative and of one length")
    if not numpy.all(numpy.isfinite(sensitivity)) or sensitivity.size == 0:
        raise NoiseError("sensitivities must be finite")
    return sensitivity, found


def carrier_noise(sensitivity, density, offset):
    """Single-sideband phase noise (1/Hz) in the 1/f^2 region of one cyclostationary white source:
    sensitivity in rad/C and density in A^2/Hz (single-sided) at instants evenly spread over the
    cycle. With Gamma = sensitivity * q_max this is Gamma_eff rms^2 times the density over
    2 q_max^2 (2 pi offset)^2."""
    sensitivity, (density,) = _checked(sensitivity, density)
    return float(numpy.mean(sensitivity ** 2 * density) / (2 * (2 * math.pi * offset) ** 2))


def source_noise(sensitivity, carrier, offset_density, offset):
    """Phase noise (1/Hz) of one source whose density near the carrier and at the offset differ
    (flicker, or a path that changes with frequency). The cycle's mean of the effective
    sensitivity weights the density at the offset, and the rest of its mean square the density
    at the carrier. The modulation at each instant is the square root of the density there, so
    a source is taken to keep its sign over the cycle. With no offset density the mean part is
    left out (a source whose slow noise is counted through its pushing)."""
    sensitivity, (carrier, low) = _checked(sensitivity, carrier,
                                           carrier if offset_density is None else offset_density)
    mean_high = numpy.mean(sensitivity * numpy.sqrt(carrier))
    mean_low = 0.0 if offset_density is None else numpy.mean(sensitivity * numpy.sqrt(low))
    rest = max(float(numpy.mean(sensitivity ** 2 * carrier) - mean_high ** 2), 0.0)
    return float((mean_low ** 2 + rest) / (2 * (2 * math.pi * offset) ** 2))


def tuning_noise(kvco, density, offset):
    """Phase noise of a voltage density (V^2/Hz) that moves the carrier by kvco (Hz/V)."""
    return kvco ** 2 * density / (2 * offset ** 2)


def dbc(value):
    if not value > 0 or not math.isfinite(value):
        raise NoiseError(f"phase noise {value!r} cannot be given in dB")
    return 10 * math.log10(value)


# ----------------------------------------------------------------------------
# Noise records
# ----------------------------------------------------------------------------
NOISE_LINE = re.compile(r"^(onoise_\S.*?)\s*=\s*([-+0-9.eE]+)\s*$")


def noise_sections(text, names=ANALYSES):
    """Every source's output density of each analysis that pn_noise.cir prints:
    {analysis: {vector: density}} with the device totals and their parts, and "total"."""
    sections, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("noise analysis "):
            current = line.split()[2]
            if current != "end":
                if current in sections:
                    raise NoiseError(f"noise analysis {current} printed twice")
                sections[current] = {}
            continue
        found = NOISE_LINE.match(line)
        if found and current in sections:
            name, value = found.group(1)[len("onoise_"):], float(found.group(2))
            if not math.isfinite(value) or value < 0:
                raise NoiseError(f"{current}: {name} = {value}")
            entry = sections[current]
            entry[name] = entry.get(name, 0.0) + value if name.endswith("_flicker") else value
    missing = [name for name in names if name not in sections or "spectrum" not in sections[name]]
    if missing:
        raise NoiseError(f"no noise analysis {', '.join(missing)} in the log")
    return sections


def device_totals(section):
    """Squared density of each noise source (device), without its parts, and the flicker part of each."""
    names = [name for name in section if name != "spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        # a part's name is its device's name, an underscore and more
        if not any(name[:index] in known for index, letter in enumerate(name) if letter == "_"):
            totals[name] = section[name] ** 2
    flicker = {}
    for name in names:
        if name.endswith("_flicker"):
            owner = name[:-len("_flicker")]
            if owner not in totals:
                raise NoiseError(f"flicker part {name} has no device total")
            flicker[owner] = flicker.get(owner, 0.0) + section[name] ** 2
    total = section["spectrum"] ** 2
    summed = sum(totals.values())
    if total <= 0 or abs(summed - total) > TOTAL_TOLERANCE * total:
        raise NoiseError(f"sources add to {summed:.4g}, the analysis total is {total:.4g}")
    return totals, flicker


def instance_path(source):
    """Instance path of a noise source's vector name, without its device letter
    (n.xvco.xcorei.xm1.nsg13_lv_nmos -> xvco.xcorei.xm1.nsg13_lv_nmos)."""
    parts = source.lower().split(".")
    return ".".join(parts[1:] if len(parts) > 1 and len(parts[0]) == 1 else parts)


def group_of(source):
    path = instance_path(source)
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    raise NoiseError(f"noise source {source} ({path}) belongs to no group")


# ----------------------------------------------------------------------------
# Netlist walk and deck files
# ----------------------------------------------------------------------------
def held_nodes(deck, netlist, kit):
    """Terminal nodes of every kit MOS under the deck's oscillator, buffer and divider instances,
    less the tank nodes and the nodes that a source drives."""
    cells = vco.subcircuits(vco.netlist_lines(netlist))
    for cell in HELD:
        if cell not in cells:
            raise NoiseError(f"no subcircuit {cell} in {netlist}")
    top = vco.subcircuits(vco.logical_lines(Path(deck).read_text()))[""]
    cells[""] = {"ports": [], "instances": [entry for entry in top["instances"] if entry[2] in HELD]}
    devices = vco.transistors(cells, kit, "")
    nodes = sorted({node for _, _, pins, _ in devices for node in pins} - DRIVEN - set(TANK))
    if not devices or not nodes:
        raise NoiseError("no kit MOS under the oscillator and its loads")
    return nodes


def write_probes(path, nodes):
    """.save lines and wrdata records of the held nodes (cycle0.dat, ...)."""
    return vco.write_probes(path, nodes, "cycle", "cycle records, written by lanepll/pn.py")


def write_holds(path, nodes):
    lines = ["* node holds, written by lanepll/pn.py from the netlist walk"]
    for index, node in enumerate(nodes):
        lines += [f"vhold{index} hold{index} 0 {{hold{index}}}", f"lhold{index} {node} hold{index} 100"]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Bench:
    def __init__(self, header, cells, folder, nodes):
        self.header, self.cells, self.folder, self.nodes = header, cells, Path(folder), nodes

    def transient(self, work, params, probes):
        work = Path(work)
        work.mkdir(parents=True, exist_ok=True)
        if probes:
            chunks = write_probes(work / f"{DECK}.probes.sp", self.nodes)
        else:
            (work / f"{DECK}.probes.sp").write_text((sim.ROOT / "bench" / f"{DECK}.probes.sp").read_text())
            chunks = []
        text = sim.bench(DECK, work, params, header=self.header, cells=self.cells)
        values = sim.measures(text)
        for name in ("tsave", "tstop", "vlo_v", "vmid_v", "vhi_v", "vtune_v"):
            if name not in values:
                raise NoiseError(f"{work}: no {name} in the log")
        time, tank = vco.distinct(*sim.wrdata(work / "tank.dat", 4))
        return {"folder": work, "time": time, "tank": tank, "chunks": chunks, "cpu": sim.cpu_seconds(text),
                **{name: values[name] for name in ("tstop", "vlo_v", "vmid_v", "vhi_v", "vtune_v")}}

    def cycle(self, band, vcp=None, push=0.0, step=None, lengths=LENGTHS):
        """Steady cycle of one band with vcp at an absolute voltage (or at vmid): frequency, swing,
        Q's lag and the cycle record, from the first of the run lengths at which the swing has
        settled. step is the largest time step (s), the deck's own when None."""
        tuning = {"mid": 1, "dv": 0} if vcp is None else {"mid": 0, "dv": f"{vcp:.5f}"}
        if push:
            tuning["ipush"] = f"{push:.4g}"
        if step:
            tuning["step"] = f"{step:.6g}"
        name = (f"b{band:02d}_" + ("vmid" if vcp is None else f"v{round(vcp * 1e4):05d}")
                + (f"_push{round(push * 1e9)}n" if push else "") + (f"_step{step * 1e15:.0f}f" if step else ""))
        for length in lengths:
            work = self.folder / "cycle" / f"{name}_t{round(length * 1e9)}ns"
            run = self.transient(work, {"band": band, **tuning, "tstop": f"{length:.4g}",
                                        "tsave": f"{length - RECORD:.4g}"}, probes=True)
            result = steady(run["time"], run["tank"])
            if result["growth"] <= MAX_GROWTH:
                return {**run, **result, "band": band, "vcp": run["vtune_v"], "length": length}
        raise NoiseError(f"{work}: swing still grows by {100 * (result['growth'] - 1):.1f} % at "
                         f"{lengths[-1] * 1e9:.0f} ns")


def steady(time, tank):
    """Frequency, differential peak swing, growth of the swing and Q's lag behind I (rad) of a record."""
    signal_i, signal_q = tank[:, 0] - tank[:, 1], tank[:, 2] - tank[:, 3]
    edges_i, edges_q = rising_edges(time, signal_i), rising_edges(time, signal_q)
    if len(edges_i) < 4:
        raise NoiseError(f"only {len(edges_i)} crossings of I in the record")
    period = (edges_i[-1] - edges_i[0]) / (len(edges_i) - 1)
    quarter = (time[-1] - time[0]) / 4
    first, last = time <= time[0] + quarter, time >= time[-1] - quarter
    growth = numpy.ptp(signal_i[last]) / numpy.ptp(signal_i[first])
    after = edges_q[edges_q > edges_i[-2]]
    if len(after) == 0:
        raise NoiseError("no crossing of Q after the last cycle of I")
    lag = (2 * math.pi * (after[0] - edges_i[-2]) / period) % (2 * math.pi)
    return {"freq": 1 / period, "period": period, "swing": numpy.ptp(signal_i[last]) / 2,
            "growth": float(growth), "lag": lag, "edges": edges_i}


def record_mean(point, nodes, node):
    """Mean of one held node over a cycle run's record."""
    if node not in nodes:
        raise NoiseError(f"node {node} is not held")
    index = nodes.index(node)
    chunk, column = divmod(index, CHUNK)
    _, values = sim.wrdata(point["folder"] / f"cycle{chunk}.dat", len(point["chunks"][chunk]))
    return float(numpy.mean(values[:, column]))


def pushing(bench, point):
    """The target's steady cycle at the phase step, and the carrier shift (Hz/V) against the DC
    voltage of one switch gate from that cycle and a pushed one. The search's Kvco is kept.
    The shift is smaller than the carrier's own error at the deck's step, so both runs take
    the phase step."""
    step = point["period"] / STEPS
    lengths = [length for length in LENGTHS if length >= point["length"]]
    cycle = bench.cycle(point["band"], point["vcp"], step=step, lengths=lengths)
    pushed = bench.cycle(point["band"], point["vcp"], PUSH, step=step, lengths=lengths)
    moved = record_mean(pushed, bench.nodes, PUSHED_NODE) - record_mean(cycle, bench.nodes, PUSHED_NODE)
    if not abs(moved) > 1e-3:
        raise NoiseError(f"the push moved {PUSHED_NODE} by {moved * 1e3:.3f} mV only")
    return {**cycle, "kvco": point["kvco"], "push": (pushed["freq"] - cycle["freq"]) / moved, "moved": moved}


def band_guess(runs, target):
    """Band whose vmid frequency lies nearest the target, on a quadratic of 1/f^2 in the code."""
    codes = numpy.array([run["band"] for run in runs], float)
    inverse = numpy.array([1 / run["freq"] ** 2 for run in runs])
    fit = numpy.polyfit(codes, inverse, min(2, len(runs) - 1))
    predicted = 1 / numpy.sqrt(numpy.polyval(fit, numpy.arange(16)))
    return int(numpy.argmin(numpy.abs(predicted - target)))


def search(bench, target, first):
    """Band and vcp at which the QVCO runs within TOLERANCE of the target, and the measured Kvco
    there, by a secant on vcp inside the bias window; a band whose window misses moves by one."""
    band = band_guess(first, target)
    tried = set()
    while band not in tried and 0 <= band <= 15:
        tried.add(band)
        known = [run for run in first if run["band"] == band]
        points = known[:1] or [bench.cycle(band)]
        low, high = points[0]["vlo_v"] - WINDOW_REACH, points[0]["vhi_v"] + WINDOW_REACH
        for _ in range(SEARCH_STEPS):
            last = points[-1]
            if len(points) >= 2 and abs(last["freq"] - target) <= TOLERANCE:
                near = sorted(points, key=lambda run: abs(run["freq"] - target))[:2]
                kvco = (near[0]["freq"] - near[1]["freq"]) / (near[0]["vcp"] - near[1]["vcp"])
                return {**last, "kvco": kvco, "points": len(points)}
            if len(points) >= 2:
                slope = (points[-1]["freq"] - points[-2]["freq"]) / (points[-1]["vcp"] - points[-2]["vcp"])
                if not slope > 0:
                    raise NoiseError(f"band {band}: frequency does not rise with vtune")
            else:
                slope = KVCO_GUESS
            vcp = last["vcp"] + (target - last["freq"]) / slope
            if vcp > high or vcp < low:
                break
            points.append(bench.cycle(band, vcp))
        else:
            raise NoiseError(f"band {band}: no point within {TOLERANCE / 1e6:.0f} MHz of "
                             f"{target / 1e9:.2f} GHz in {SEARCH_STEPS} steps")
        band = band - 1 if vcp > high else band + 1
    raise NoiseError(f"no band reaches {target / 1e9:.2f} GHz inside the bias window")


def kick_schedule(point, every):
    """Kick times of a run that kicks every given phase step, and the run's end."""
    period = point["period"]
    count = KICKS // every
    spacing = (CYCLES_APART + every / KICKS) * period
    start = point["length"] - RECORD
    return start + numpy.arange(count) * spacing, spacing, start + count * spacing + period


def phase_step(point):
    return f"{point['period'] / STEPS:.6g}"


def carried_sensitivity(values, kicked_q_max, q_max):
    """Sensitivities (rad/C) of a target that takes the kicked target's Gamma over its own q_max."""
    if not kicked_q_max > 0 or not q_max > 0:
        raise NoiseError(f"q_max must be positive, got {kicked_q_max!r} and {q_max!r}")
    return numpy.asarray(values, float) * kicked_q_max / q_max


def kick_runs(bench, point, name, charge, every):
    """Kicked run at every kick phase step, and its kick times."""
    starts, spacing, stop = kick_schedule(point, every)
    params = {"band": point["band"], "mid": 0, "dv": f"{point['vcp']:.5f}", "kicks": len(starts),
              "qkick": f"{charge:.4g}", "tkick": f"{starts[0]:.6g}", "kperiod": f"{spacing:.6g}",
              "kedge": f"{KICK_EDGE:.3g}", "kwidth": f"{KICK_WIDTH:.3g}", "tstop": f"{stop:.6g}",
              "step": phase_step(point)}
    run = bench.transient(bench.folder / "kicks" / name, params, probes=False)
    return run, starts + KICK_EDGE + KICK_WIDTH / 2


def reference_run(bench, point, name, stop):
    params = {"band": point["band"], "mid": 0, "dv": f"{point['vcp']:.5f}", "tstop": f"{stop:.6g}",
              "step": phase_step(point)}
    return bench.transient(bench.folder / "kicks" / name, params, probes=False)


def sensitivity(kicked, kicks, reference, period, charge):
    """Phases (rad) and sensitivities (rad/C) of one kick set."""
    edges = lambda run: rising_edges(run["time"], run["tank"][:, 0] - run["tank"][:, 1])
    phases, steps = kick_response(edges(kicked), edges(reference), kicks, period)
    return phases, steps / charge


def cycle_states(point, nodes, count=PHASES):
    """Tank voltages and held node voltages at count instants over the record's last whole cycle
    of I, from its rising crossing."""
    folder = point["folder"]
    records = [sim.wrdata(folder / f"cycle{index}.dat", len(chunk)) for index, chunk in enumerate(point["chunks"])]
    time, values = vco.distinct(records[0][0], numpy.hstack([values for _, values in records]))
    if values.shape[1] != len(nodes):
        raise NoiseError(f"{folder}: {values.shape[1]} node records for {len(nodes)} nodes")
    start = point["edges"][-2]
    instants = start + numpy.arange(count) * point["period"] / count
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise NoiseError(f"{folder}: the last cycle lies outside the node records")
    states = []
    for instant in instants:
        holds = {f"hold_{node}": f"{numpy.interp(instant, point['time'], point['tank'][:, column]):.6f}"
                 for column, node in enumerate(TANK)}
        holds.update({f"hold{index}": f"{numpy.interp(instant, time, values[:, index]):.6f}"
                      for index in range(len(nodes))})
        states.append(holds)
    return 2 * math.pi * numpy.arange(count) / count, states


def noise_run(bench, point, name, index, holds):
    work = bench.folder / "noise" / name / f"phase{index:02d}"
    work.mkdir(parents=True, exist_ok=True)
    write_holds(work / f"{NOISE_DECK}.holds.sp", bench.nodes)
    params = {"band": point["band"], "vcp": f"{point['vcp']:.5f}", "f0": f"{point['freq']:.6g}",
              "fm": f"{OFFSET:.6g}", **holds}
    text = sim.bench(NOISE_DECK, work, params, header=bench.header, cells=bench.cells)
    sections = noise_sections(text)
    return {name: device_totals(section) for name, section in sections.items()}, sim.cpu_seconds(text)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def estimate(phases, sensitivities, lag, instants, records, kvco, push, offset=OFFSET):
    """Phase noise at the offset (1/Hz) of each source through both tanks, through the varactor
    gates and through the pushing of the switch gates: {source: (tanks, tuning, pushing)}. records
    hold, for each instant, the squared densities of each analysis. Q's sensitivity is I's a lag
    later, and the Q core's gates push as the I core's do, since the cores match."""
    sensitivity_i = periodic(phases, sensitivities, instants)
    sensitivity_q = periodic(phases, sensitivities, numpy.asarray(instants) - lag)
    sources = set(records[0]["itank_carrier"][0])
    for record in records:
        for analysis in ANALYSES:
            if set(record[analysis][0]) != sources:
                raise NoiseError(f"the noise sources of {analysis} differ between instants")
    density = lambda analysis, source: numpy.array([record[analysis][0][source] for record in records])
    found = {}
    for source in sorted(sources):
        pushed = group_of(source) in PUSHED
        low = lambda analysis: None if pushed else density(analysis, source)
        tanks = (source_noise(sensitivity_i, density("itank_carrier", source), low("itank_offset"), offset)
                 + source_noise(sensitivity_q, density("qtank_carrier", source), low("qtank_offset"), offset))
        # A source inside the QVCO moves one gate of four, the others move all four alike
        share = 0.25 if instance_path(source).startswith("xvco.") else 1.0
        tuning = share * tuning_noise(kvco, float(numpy.mean(density("gate_offset", source))), offset)

        # The Q core's sources stand in the I core's by symmetry
        path = instance_path(source)
        weight = 2.0 if path.startswith("xvco.xcorei.") else 0.0 if path.startswith("xvco.xcoreq.") else 1.0
        gates = weight * tuning_noise(push, float(numpy.mean(density("gates_offset", source))), offset)
        found[source] = (tanks, tuning, gates)
    return found


def by_group(found):
    groups = {}
    for source, parts in found.items():
        name = group_of(source)
        previous = groups.get(name, (0.0,) * len(parts))
        groups[name] = tuple(before + part for before, part in zip(previous, parts))
    return groups


def counted_total(groups):
    return sum(sum(parts) for name, parts in groups.items() if name not in UNCOUNTED)


def worst(figures):
    """Target and figure of the highest phase noise."""
    if not figures:
        raise NoiseError("no phase-noise figure")
    return max(figures.items(), key=lambda item: item[1])


def write_sources(path, corner, results):
    """Per-group phase noise at each target, for the plot."""
    names = [name for name, _ in GROUPS]
    with open(path, "w") as out:
        out.write(f"# generated by lanepll/pn.py at corner {corner}; estimate from the ISF and .noise, dBc/Hz at 1 MHz\n")
        out.write("target_ghz,group,tanks_dbc,tuning_dbc,pushing_dbc,counted\n")
        for target, result in results.items():
            for name in names:
                parts = result["groups"].get(name, (0.0, 0.0, 0.0))
                cells = ",".join(f"{10 * math.log10(value):.2f}" if value > 0 else "" for value in parts)
                out.write(f"{target / 1e9:.2f},{name},{cells},{int(name not in UNCOUNTED)}\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    header, netlist = sim.inputs()
    corner, _, _ = sim.corner()
    folder = sim.workdir(DECK)
    cells = sim.with_levels(netlist, folder, ("qvco",))
    nodes = held_nodes(sim.ROOT / "bench" / f"{DECK}.cir", cells, vco.ratings())
    bench = Bench(header, cells, folder, nodes)
    inductance = coil_inductance()
    note = lambda text: print(f"note: {corner} {text}", file=sys.stderr)

    # Band and vtune of each target
    first = sim.parallel(bench.cycle, SEARCH_BANDS)
    found = sim.parallel(lambda target: search(bench, target, first), TARGETS)
    search_cpu = sim.children_cpu()

    # Each target's cycle at the phase step, and its pushing
    points = dict(zip(TARGETS, sim.parallel(lambda point: pushing(bench, point), found)))
    push_cpu = sim.children_cpu() - search_cpu

    # Kicks, the unkicked run and the linearity check at one target
    kicked_point = points[KICKED]
    label = f"f{round(KICKED / 1e7):03d}"
    _, _, stop = kick_schedule(kicked_point, 1)
    runs = sim.parallel(lambda job: job(), [
        lambda: kick_runs(bench, kicked_point, f"{label}_q", CHARGE, 1),
        lambda: reference_run(bench, kicked_point, f"{label}_reference", stop),
        lambda: kick_runs(bench, kicked_point, f"{label}_check", CHECK_CHARGE, CHECK_EVERY)])
    (kicked, kicks), reference, (checked, check_kicks) = runs
    phases, kicked_values = sensitivity(kicked, kicks, reference, kicked_point["period"], CHARGE)
    check = sensitivity(checked, check_kicks, reference, kicked_point["period"], CHECK_CHARGE)
    kicked_q_max = charge_swing(kicked_point["freq"], kicked_point["swing"], inductance)
    kick_cpu = sim.children_cpu() - search_cpu - push_cpu
    gamma = kicked_values * kicked_q_max
    note(f"{KICKED / 1e9:.1f} GHz: Gamma rms {gamma_rms(phases, gamma):.4f}, mean {numpy.mean(gamma):+.4f}, "
         f"peak {numpy.max(numpy.abs(gamma)):.4f} over {len(phases)} kicks of {CHARGE * 1e15:.0f} fC, "
         f"{CYCLES_APART} cycles apart at {STEPS} steps a cycle")

    check_phases, check_values = check
    own = periodic(phases, kicked_values, check_phases)
    ratio = gamma_rms(check_phases, check_values) / gamma_rms(check_phases, own)
    note(f"{KICKED / 1e9:.1f} GHz: linearity, {len(check_phases)} kicks of {CHECK_CHARGE * 1e15:.0f} fC give "
         f"{ratio:.4f} of the Gamma rms of the {CHARGE * 1e15:.0f} fC kicks at the same phases")
    if not abs(ratio - 1) <= MAX_NONLINEARITY:
        raise NoiseError(f"kick response is not linear: {ratio:.4f} of the smaller kicks' Gamma rms")

    # Noise at the bias points of each target's cycle
    states = {target: cycle_states(point, nodes) for target, point in points.items()}
    noise_jobs = [(target, index) for target in TARGETS for index in range(PHASES)]
    noise = sim.parallel(lambda job: noise_run(bench, points[job[0]], f"f{round(job[0] / 1e7):03d}", job[1],
                                               states[job[0]][1][job[1]]), noise_jobs)
    records = {target: [noise[noise_jobs.index((target, index))][0] for index in range(PHASES)] for target in TARGETS}
    noise_cpu = sum(cpu for _, cpu in noise)

    # Figures
    results, figures = {}, {}
    for target, point in points.items():
        # The kicked target's Gamma, over this target's own q_max
        q_max = charge_swing(point["freq"], point["swing"], inductance)
        values = carried_sensitivity(kicked_values, kicked_q_max, q_max)
        push, moved = point["push"], point["moved"]
        found = estimate(phases, values, point["lag"], states[target][0], records[target], point["kvco"], push)
        groups = by_group(found)
        total = counted_total(groups)
        figures[target] = dbc(total)
        results[target] = {"groups": groups}
        note(f"{target / 1e9:.1f} GHz: band {point['band']}, vtune {point['vcp']:.4f} V, {point['freq'] / 1e9:.4f} GHz, "
             f"Kvco {point['kvco'] / 1e6:.0f} MHz/V, swing {point['swing']:.3f} V differential peak, "
             f"q_max {q_max * 1e12:.3f} pC, Q lags I by {math.degrees(point['lag']):.1f} deg, "
             f"switch gate pushing {push / 1e6:.1f} MHz/V ({moved * 1e3:.1f} mV push)")
        for name, _ in GROUPS:
            if name in groups:
                level = sum(groups[name])
                parts = ", ".join(f"{label} {10 * math.log10(value):.1f}" for label, value
                                  in zip(("tanks", "tuning", "pushing"), groups[name]) if value > 1e-30)
                flag = " (not counted: jitter budget)" if name in UNCOUNTED else f", {100 * level / total:.1f} % of the total"
                note(f"{target / 1e9:.1f} GHz: {name}: {dbc(level):.1f} dBc/Hz ({parts}){flag}")
        note(f"{target / 1e9:.1f} GHz: L(1 MHz) {figures[target]:.2f} dBc/Hz (estimate)")
    write_sources(folder / f"pn_sources_{corner}.csv", corner, results)

    target, figure = worst(figures)
    note(f"worst at {target / 1e9:.1f} GHz: {figure:.2f} dBc/Hz, an estimate from the ISF and .noise (schematic)")
    note(f"CPU time of its ngspice runs: {sim.children_cpu():.0f} s (user + system): search {search_cpu:.0f} s, "
         f"cycles and pushing {push_cpu:.0f} s, kick runs {kick_cpu:.0f} s, noise runs {noise_cpu:.0f} s")
    print(f"l_1mhz_dbc = {figure:.2f}")


if __name__ == "__main__":
    sim.entry(main)
