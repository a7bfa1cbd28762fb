# ----------------------------------------------------------------------------
# div.py: divider speed bench and chain delay
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy

from lanepll import phase, sim, vco

DECK = "div"
FIRST, SECOND = 16, 31
NOMINAL = 4.0e9                 # loop output frequency, N = 26 2/3 at 150 MHz

# Modulus plan, in divider cycles of the modulus in force
LEAD_CYCLES = 3
SECOND_CYCLES = 6
LAST_CYCLES = 9
SETTLE_CYCLES = 2               # skipped after each switch (retime latency)
CHECKED_CYCLES = 3

# Search, in units of the corner's highest VCO frequency
SEARCH = (1.0, 1.4)
STEPS = 4

BAND = 0
TUNE_OVER = 0.05                # band 0 at vhi + 50 mV
DELAY_CYCLES = 8                # divide-by-16 cycles of the delay run
DELAY_SKIP = 2


class DividerError(sim.SimError):
    pass


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def rising(time, value, level):
    """Rising crossings; an empty array where the signal never rises through level."""
    try:
        return phase.crossings(time, value, level, rising=True)
    except phase.MeasureError as failure:
        if str(failure).startswith("no rising crossing"):
            return numpy.empty(0)
        raise sim.SimError(str(failure)) from None


def both(time, value, level):
    edges = []
    for direction in (True, False):
        try:
            edges.append(phase.crossings(time, value, level, rising=direction))
        except phase.MeasureError as failure:
            raise sim.SimError(str(failure)) from None
    return numpy.sort(numpy.concatenate(edges))


def load(path, columns=5):
    """A run's record; a time point that ngspice wrote twice (at a source breakpoint) is kept once."""
    time, record = sim.wrdata(path, columns)
    steps = numpy.diff(time)
    if numpy.any(steps < 0):
        raise DividerError(f"{path}: time runs backwards at {time[1:][steps < 0][0]:.6g} s")
    keep = numpy.concatenate(([True], steps > 0))
    return time[keep], record[keep]


# ----------------------------------------------------------------------------
# Ratio check
# ----------------------------------------------------------------------------

def plan(fin, first=FIRST, second=SECOND):
    """Switch times and end of a run: (time, modulus from then on) pairs and the stop time."""
    start = LEAD_CYCLES * first / fin
    back = start + SECOND_CYCLES * second / fin
    stop = back + LAST_CYCLES * first / fin
    return [(start, second), (back, first)], stop


def wrong_cycles(input_edges, div_edges, switches, stop):
    """Cycles that do not hold the modulus in force, counted input edge by input edge.

    After each switch the first SETTLE_CYCLES divider cycles are skipped; at
    least CHECKED_CYCLES whole cycles must follow before the next switch or the
    end, or the segment counts as failed (a stalled divider).
    Returns a list of (switch time, modulus, cycle counts) for failed segments.
    """
    input_edges = numpy.asarray(input_edges, dtype=float)
    div_edges = numpy.asarray(div_edges, dtype=float)
    if input_edges.size < 2:
        raise DividerError(f"{input_edges.size} input edges")

    # A divider edge after the last input edge closes a cycle whose count is open.
    failed = []
    ends = [time for time, _ in switches[1:]] + [stop]
    for (start, modulus), end in zip(switches, ends):
        end = min(end, input_edges[-1])
        inside = div_edges[(div_edges > max(start, input_edges[0])) & (div_edges < end)]
        edges = inside[SETTLE_CYCLES:]
        if edges.size < CHECKED_CYCLES + 1:
            failed.append((start, modulus, []))
            continue
        counts = numpy.diff(numpy.searchsorted(input_edges, edges, side="left"))
        if numpy.any(counts != modulus):
            failed.append((start, modulus, counts.tolist()))
    return failed


def divides(path, fin, switches, stop, vdd):
    """True when a run's record divides by every modulus of its plan."""
    time, record = load(path)
    if time[-1] < stop * 0.999:
        raise DividerError(f"{path} ends at {time[-1]:.4g} s, before {stop:.4g} s")
    inputs = rising(time, record[:, 0], 0.0)
    if inputs.size < fin * stop * 0.9:
        raise DividerError(f"{path}: {inputs.size} input edges in {stop:.4g} s at {fin / 1e9:.4f} GHz")
    outputs = rising(time, record[:, -1], vdd / 2)
    return not wrong_cycles(inputs, outputs, switches, stop)


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

def chain_delay(time, record, vdd, skip=DELAY_SKIP):
    """Input edge to fdiv rising edge, walked back one stage at a time.

    The record holds the source, one column for each CML cell output, the
    converter output and fdiv, in chain order. Each fdiv edge is traced to the
    last converter crossing before it, that to the last crossing of the CML
    cell outputs from the last cell back, and that to the last rising input
    crossing. A stage delay must stay under half the period of the signal that
    clocks it.
    """
    if record.shape[1] < 4:
        raise DividerError(f"{record.shape[1]} columns, expected the source, CML outputs, converter and fdiv")
    inputs = rising(time, record[:, 0], 0.0)
    cml = [both(time, record[:, column], 0.0) for column in range(1, record.shape[1] - 2)]
    converter = both(time, record[:, -2], vdd / 2)
    outputs = rising(time, record[:, -1], vdd / 2)[skip:]
    if outputs.size < 2:
        raise DividerError(f"{outputs.size} fdiv edges after the first {skip}")

    delays = []
    for edge in outputs:
        source = edge
        for earlier in [converter, *reversed(cml), inputs]:
            before = earlier[earlier < source]
            if before.size == 0:
                raise DividerError(f"no earlier stage edge for the fdiv edge at {edge:.4g} s")
            source = before[-1]
        delays.append(edge - source)
    return numpy.array(delays)


def blocks(netlist, folder):
    """Leaf blocks, levels and the kit's standard cells (the PFD flop that loads fdiv)."""
    path = sim.with_levels(netlist, folder)
    path.write_text(path.read_text() + f'.include "{os.path.expandvars(sim.STDCELLS)}"\n')
    return path


def run(header, cells, folder, fin, first=FIRST, second=SECOND, stop=None, tank=None):
    switches, end = plan(fin, first, second)
    params = {"fin": fin, "first": first, "second": second,
              "tsw1": switches[0][0], "tsw2": switches[1][0], "tstop": stop or end}
    if tank:
        params["swing"], params["common"] = tank
    name = f"div_{fin / 1e6:.0f}"
    work = Path(folder) / name
    text = sim.bench(DECK, work, params, header=header, cells=cells, name=DECK)
    return work / "div.dat", sim.measures(text), switches, stop or end


def delay_run(header, cells, folder, fin=NOMINAL, tank=None):
    _, vdd, _ = sim.corner()
    path, values, _, _ = run(header, cells, Path(folder) / "delay", fin, FIRST, FIRST,
                             stop=DELAY_CYCLES * FIRST / fin, tank=tank)
    time, record = load(path)

    # every cycle after the settling ones must hold the modulus, or the delay means nothing
    stop = DELAY_CYCLES * FIRST / fin
    inputs = rising(time, record[:, 0], 0.0)
    if wrong := wrong_cycles(inputs, rising(time, record[:, -1], vdd / 2), [(0.0, FIRST)], stop):
        raise DividerError(f"{path}: the delay run does not divide by {FIRST} at {fin / 1e9:.4f} GHz "
                           f"(cycles {wrong[0][2]})")
    return float(chain_delay(time, record, vdd).mean()), values


def delay(header, cells, folder):
    """Mean delay in seconds from the input edge to the fdiv edge it makes, dividing by 16 at
    4 GHz from the deck's default source; cells as written by blocks()."""
    return delay_run(header, cells, folder)[0]


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class Search:
    """Highest passing frequency by bisection in a fixed number of steps, two steps a round.

    check runs a list of input frequencies side by side and returns whether each
    divides. A round runs the middle and both quarter points, the two points
    that the next two steps can ask for, so the answer equals that of a plain
    bisection in half the rounds. An end of the bracket is run, in the last
    round, only when the search has not left it. A bottom that fails starts one
    more search of as many steps on the octave below it, and a failing bottom
    there raises.
    """

    def __init__(self, check):
        self.check = check
        self.seen = {}
        self.rounds = 0

    def passes(self, *frequencies):
        new = [fin for fin in dict.fromkeys(frequencies) if fin not in self.seen]
        if new:
            self.seen.update(zip(new, self.check(new)))
            self.rounds += 1
        return [self.seen[fin] for fin in frequencies]

    @staticmethod
    def quarter_points(low, high):
        middle = 0.5 * (low + high)
        return [middle, 0.5 * (low + middle), 0.5 * (middle + high)]

    def bisect(self, low, high, steps, top_fails=False):
        bottom, top = low, high
        for step in range(steps):
            if step % 2 == 0:
                batch = self.quarter_points(low, high) if step + 1 < steps else [0.5 * (low + high)]

                # the last round also runs an end of the bracket that no point has left
                if step + 2 >= steps:
                    batch += [bottom] if low == bottom else []
                    batch += [top] if high == top and not top_fails else []
                self.passes(*batch)
            middle = 0.5 * (low + high)
            if self.passes(middle)[0]:
                low = middle
            else:
                high = middle
        if high == top and not top_fails and self.passes(top)[0]:
            return top, None
        return low, high

    def search(self, low, high, steps=STEPS):
        found = self.bisect(low, high, steps)
        if found[0] == low and not self.passes(low)[0]:
            found = self.bisect(low / 2, low, steps, top_fails=True)
            if found[0] == low / 2 and not self.passes(low / 2)[0]:
                raise DividerError(f"the divider fails at {low / 2e9:.4f} GHz, the bottom of the search")
        return found


def tank_levels(folder):
    """Single-ended peak-to-peak swing and common mode of the I tank in the VCO run."""
    found = sorted(Path(folder).glob("*/tank.dat"))
    if len(found) != 1:
        raise DividerError(f"expected one tank record under {folder}, found {len(found)}")
    _, tank = sim.wrdata(found[0], 4)
    swing = 0.5 * (numpy.ptp(tank[:, 0]) + numpy.ptp(tank[:, 1]))
    common = float(numpy.mean(tank[:, :2]))
    return float(swing), common


def main():
    header, netlist = sim.inputs()
    corner, vdd, _ = sim.corner()
    folder = sim.workdir("div")
    cells = blocks(netlist, folder)

    # highest VCO frequency and the tank levels at the corner
    _, levels, _, _ = run(header, cells, folder / "bias", NOMINAL, FIRST, FIRST, stop=2 * FIRST / NOMINAL)
    vtune = levels["vhi"] + TUNE_OVER
    vco_folder = folder / "vco"
    vco_folder.mkdir(parents=True, exist_ok=True)
    vco_cells = sim.with_levels(netlist, vco_folder, ("qvco",))
    f_vco = vco.point(header, vco_cells, vco_folder, BAND, vtune, vdd)["freq"]
    tank = tank_levels(vco_folder)

    # highest frequency dividing by both moduli, with the chain delay at the
    # loop frequency run beside the first round
    delay_found = []

    def one(job):
        kind, fin = job
        if kind == "delay":
            return delay_run(header, cells, folder, tank=tank)
        path, _, switches, stop = run(header, cells, folder / "search", fin, tank=tank)
        return divides(path, fin, switches, stop, vdd)

    def check(frequencies):
        jobs = [("search", fin) for fin in frequencies]
        if not delay_found:
            jobs.insert(0, ("delay", NOMINAL))
        results = sim.parallel(one, jobs)
        if jobs[0][0] == "delay":
            delay_found.append(results.pop(0))
        for fin, result in zip(frequencies, results):
            print(f"  {fin / 1e9:.4f} GHz {'divides' if result else 'fails'}", file=sys.stderr)
        return results

    search = Search(check)
    f_div, f_fail = search.search(SEARCH[0] * f_vco, SEARCH[1] * f_vco)
    chain, values = delay_found[0]
    power_mw = -values["idiv"] * vdd * 1e3
    cpu = sim.children_cpu()

    print(f"corner {corner}: vhi {vtune - TUNE_OVER:.4f} V, tank swing {tank[0]:.3f} V p-p "
          f"at {tank[1]:.3f} V")
    print(f"f_vco_max {f_vco / 1e9:.4f} GHz (band {BAND}, vtune {vtune:.4f} V)")
    print(f"f_divider_max {f_div / 1e9:.4f} GHz"
          + (f", fails at {f_fail / 1e9:.4f} GHz" if f_fail else ", top of the search"))
    print(f"delay {chain * 1e12:.1f} ps at {NOMINAL / 1e9:.1f} GHz, mmd power {power_mw:.2f} mW")
    print(f"cpu {cpu:.0f} s in {len(search.seen) + 3} runs, "
          f"{search.rounds} rounds of the search")
    print(f"margin_pct = {100 * (f_div / f_vco - 1):.2f}")


if __name__ == "__main__":
    sim.entry(main)
