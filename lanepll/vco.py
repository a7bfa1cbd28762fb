# ----------------------------------------------------------------------------
# vco.py: QVCO tuning, band overlap and device stress bench
# ----------------------------------------------------------------------------
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from lanepll import sim

BANDS = range(16)
WINDOW = (0.35, 0.50, 0.65)
EDGE = 0.05
PROCESSES = int(os.environ.get("LANEPLL_PROCESSES", 4))
NICE = 10

STEP = 4e-12
STOP = 26e-9
SETTLE = 16e-9
MIN_SWING = 0.2

# Kit ratings (VGS_MAX and friends in the model cards)
RATING = {
    "sg13_lv_nmos": {"gs": 1.6, "gd": 1.6, "gb": 1.6, "ds": 1.6, "db": 1.6, "sb": 1.6},
    "sg13_lv_pmos": {"gs": 1.6, "gd": 1.6, "gb": 1.6, "ds": 1.6, "db": 1.6, "sb": 1.6},
    "sg13_hv_nmos": {"gs": 3.0, "gd": 3.0, "gb": 3.0, "ds": 3.0, "db": 1.6, "sb": 1.6},
    "sg13_hv_pmos": {"gs": 3.0, "gd": 3.0, "gb": 3.0, "ds": 3.0, "db": 1.6, "sb": 1.6},
}
STRESSED = ("qvco", "outbuf", "divbuf")


# ----------------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------------

def subcircuits(text):
    """Port lists and instance lines of every .subckt in a netlist."""
    cells = {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    name = None
    for line in lines:
        words = line.split("$")[0].split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "instances": []}
        elif head == ".ends":
            name = None
        elif name and head.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            cells[name]["instances"].append((head, nodes[:-1], nodes[-1]))
    return cells


def transistors(cells, cell, path, nodes):
    """Kit MOS devices below one instance, with full node names (d, g, s, b)."""
    found = []
    ports = dict(zip(cells[cell]["ports"], nodes))
    for name, pins, model in cells[cell]["instances"]:
        full = [ports.get(pin, f"{path}.{pin}") for pin in pins]
        if model in RATING:
            found.append((f"{path}.{name}", model, full))
        elif model in cells:
            found.extend(transistors(cells, model, f"{path}.{name}", full))
    return found


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Bias block and oscillator with its loads, shared with the start-up bench:
# both outputs into 100 fF, the divider buffer on I and its dummy on Q.
BIAS = """xbias en ibp ibn vlo vmid vhi vbias vbn vdd 0 bias
xpump ibp ibp 0 0 sg13_lv_nmos w=2u l=1u
xibn  ibn 0 cparasitic c=1f
vibn  ibn vdd 0
xwvb  vbias 0 cparasitic c=10f
xwvn  vbn   0 cparasitic c=10f"""

LOADS = """xvco ip in qp qn vtune vbias b0 b1 b2 b3 vdd 0 qvco
xoi  ip in oip oin vbn vddb 0 outbuf
xoq  qp qn oqp oqn vbn vddb 0 outbuf
xdi  ip in dip din vbn vddb 0 divbuf
xdq  qp qn dqp dqn vbn vddb 0 divbuf
coip oip 0 100f
coin oin 0 100f
coqp oqp 0 100f
coqn oqn 0 100f
cdip dip 0 15f
cdin din 0 15f
cdqp dqp 0 15f
cdqn dqn 0 15f
xwdip dip 0 cparasitic c=5f
xwdin din 0 cparasitic c=5f
xwdqp dqp 0 cparasitic c=5f
xwdqn dqn 0 cparasitic c=5f"""


def deck(header, netlist, band, vtune, vdd, probes):
    bits = "\n".join(f"vb{k} b{k} 0 {vdd * ((band >> k) & 1):.4f}" for k in range(4))
    saves = " ".join(f"v({node})" for node in probes)
    return f"""* vco bench, band {band}, vtune {vtune:.4f} V
.include {header}
.include {netlist}
.option method=trap xmu=0.4

* ---- supplies and bias ------------------------------------------------------
vcore vdd  0 {vdd}
vbuf  vddb 0 {vdd}
ven   en   0 {vdd}
{BIAS}

* ---- tuning and band --------------------------------------------------------
vtsrc vts 0 {vtune:.4f}
rtune vts vtune 100
{bits}

* ---- oscillator and loads ---------------------------------------------------
{LOADS}

* ---- start kick -------------------------------------------------------------
ikick ip in pulse(0 4m 50p 10p 10p 100p 1)

.tran {STEP} {STOP} {SETTLE} {STEP}
.control
run
wrdata tank.dat v(ip) v(in) v(qp) v(qn)
wrdata nodes.dat {saves}
meas tran icore avg i(vcore)
meas tran ibuf avg i(vbuf)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def frequency(time, signal):
    """Mean frequency from the rising zero crossings of a differential signal."""
    if numpy.ptp(signal) < MIN_SWING:
        raise sim.SimError(f"no oscillation: {numpy.ptp(signal):.3f} V peak-to-peak")
    rising = numpy.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    if len(rising) < 10:
        raise sim.SimError(f"only {len(rising)} crossings")
    edges = time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (signal[rising + 1] - signal[rising])
    return (len(edges) - 1) / (edges[-1] - edges[0])


def stress(devices, probes, values):
    """Least margin below rating over every terminal pair of every device."""
    column = {node: k for k, node in enumerate(probes)}
    worst = None
    for name, model, (d, g, s, b) in devices:
        volts = {pin: (values[:, column[node]] if node in column else 0.0)
                 for pin, node in zip("dgsb", (d, g, s, b))}
        for pair, limit in RATING[model].items():
            peak = numpy.max(numpy.abs(volts[pair[0]] - volts[pair[1]]))
            margin = limit - peak
            if worst is None or margin < worst[0]:
                worst = (margin, name, pair, peak)
    return worst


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

def point(header, netlist, folder, band, vtune, vdd, devices=()):
    probes = sorted({node for _, _, pins in devices for node in pins if node != "0"})
    name = f"vco_b{band:02d}_v{round(vtune * 1000):04d}"
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    text = sim.run(deck(header, netlist, band, vtune, vdd, probes or ["ip"]), work, name)
    values = sim.measures(text)
    time, tank = sim.wrdata(work / "tank.dat", 4)
    result = {"band": band, "vtune": vtune, "freq": frequency(time, tank[:, 0] - tank[:, 1]),
              "icore": -values.get("icore", numpy.nan), "ibuf": -values.get("ibuf", numpy.nan)}
    if devices:
        _, nodes = sim.wrdata(work / "nodes.dat", len(probes))
        result["stress"] = stress(devices, probes, nodes)
    return result


def tuning(header, netlist, folder, band, vtunes, processes=PROCESSES):
    """Oscillation frequency in Hz of one band at each tuning voltage."""
    _, vdd, _ = sim.corner()
    runs = parallel(lambda vtune: point(header, netlist, folder, band, vtune, vdd), vtunes, processes)
    return [run["freq"] for run in runs]


def parallel(task, jobs, processes=PROCESSES):
    """Runs in a pool; the first failure cancels the runs not yet started."""
    pool = ThreadPoolExecutor(processes)
    try:
        return list(pool.map(task, jobs))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def stressed_devices(*paths):
    cells = subcircuits("\n".join(Path(path).read_text() for path in paths))
    top = {"qvco": ("xvco", ["ip", "in", "qp", "qn", "vtune", "vbias", "b0", "b1", "b2", "b3", "vdd", "0"]),
           "outbuf": ("xoi", ["ip", "in", "oip", "oin", "vbn", "vddb", "0"]),
           "divbuf": ("xdi", ["ip", "in", "dip", "din", "vbn", "vddb", "0"])}
    found = []
    for cell in STRESSED:
        if cell not in cells:
            raise sim.SimError(f"no subcircuit {cell} in {', '.join(map(str, paths))}")
        name, nodes = top[cell]
        found.extend(transistors(cells, cell, name, nodes))
    return found


def main():
    # The loop bench at the last corner waits for a sign-off slot and then sets
    # the end of the whole run, so this bench, which sign-off starts beside it,
    # yields the processor to it. The figures do not depend on it.
    os.nice(NICE)
    header, netlist = sim.inputs()
    corner, vdd, _ = sim.corner()
    folder = sim.workdir("vco")
    devices = stressed_devices(netlist, sim.ROOT / "spice" / "qvco.sp")
    netlist = sim.with_levels(netlist, folder, ("qvco",))
    low, mid, high = (fraction * vdd for fraction in WINDOW)
    vtunes = [low - EDGE, low, mid, high, high + EDGE]

    jobs = [(band, vtune) for band in BANDS for vtune in vtunes]
    runs = parallel(lambda job: point(header, netlist, folder, *job, vdd, devices), jobs)

    with open(folder / f"tuning_{corner}.csv", "w", newline="") as out:
        out.write(f"# generated by lanepll/vco.py at corner {corner}\n")
        table = csv.writer(out)
        table.writerow(["band", "vtune_v", "freq_ghz", "icore_ma", "ibuf_ma"])
        for run in runs:
            table.writerow([run["band"], f"{run['vtune']:.4f}", f"{run['freq'] / 1e9:.5f}",
                            f"{run['icore'] * 1e3:.3f}", f"{run['ibuf'] * 1e3:.3f}"])

    freq = {(run["band"], round(run["vtune"], 4)): run["freq"] for run in runs}
    band_low = [freq[(band, round(low, 4))] for band in BANDS]
    band_high = [freq[(band, round(high, 4))] for band in BANDS]
    worst = min(run["stress"] for run in runs)
    print(f"worst stress: {worst[1]} {worst[2]} peak {worst[3]:.3f} V", file=sys.stderr)

    print(f"f_min_ghz = {min(band_low) / 1e9:.4f}")
    print(f"f_max_ghz = {max(band_high) / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap(band_low, band_high):.2f}")
    print(f"soa_margin_v = {worst[0]:.4f}")


if __name__ == "__main__":
    sim.entry(main)
