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

# Modulus plan of a search run, in divider cycles of the modulus in force. The
# first fdiv edge rises some 14 input periods in, so the switch at 6.5 cycles
# lies between the falls of the sixth and seventh edges.
LEAD_CYCLES = 6.5
SECOND_CYCLES = 5
START_CYCLES = 2                # skipped after the start (the chain starts from its operating point)
CHECKED_CYCLES = 3

# Search grid: f_vco_max (1 + STEP k), k from BOTTOM to TOP
STEP = 0.025
TOP = 16
BOTTOM = -20
# Highest step that divided in the CI run of commit 2a3b4db (extracted bank),
# where the search starts
EXPECTED = {"tt": 16, "slow": 10, "fast": 16}
UNKNOWN = 8                     # start of a corner with no record

BAND = 0
TUNE_OVER = 0.05                # band 0 at vhi + 50 mV
BIAS_PERIODS = 4                # bias run at 4.0 GHz: vhi is DC
DELAY_CYCLES = 8                # divide-by-16 cycles of the delay run
DELAY_SKIP = 2
# The delay run keeps the switch times of the earlier plan (after 3 and 9
# cycles). The code does not change, but the PWL breakpoints place time points,
# and the loop bench takes its divider delay from this run.
DELAY_SWITCHES = (3, 9)


class DividerError(sim.SimError):
    pass


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def rising(time, value, level, up=True):
    """Rising crossings (falling with up False); an empty array where there is none."""
    try:
        return phase.crossings(time, value, level, rising=up)
    except phase.MeasureError as failure:
        if str(failure).startswith("no rising crossing" if up else "no falling crossing"):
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

def plan(fin, first=FIRST, second=SECOND, lead=LEAD_CYCLES, cycles=SECOND_CYCLES):
    """Switch times of a search run, (time, modulus from then on) pairs, and its stop time."""
    switch = lead * first / fin
    return [(0.0, first), (switch, second)], switch + cycles * second / fin


def segment_counts(input_edges, div_edges, div_falls, switches, stop, skip=START_CYCLES, retimed=False):
    """Input periods in each checked divider cycle, as (switch time, modulus, counts) a segment.

    At the start the first skip fdiv edges are left out. After a switch the code
    is retimed at the first fdiv fall, which follows rising edge k, and sets the
    cycle from edge k+1 to k+2; the checks start with that cycle when retimed is
    True, and at edge k+2 otherwise. A cycle ends before the next switch or the
    last input edge.

    A cycle's count is its length in source periods, rounded. The fdiv edge can
    trail a source crossing by a few ps, and a crossing count between fdiv edges
    then goes 15 and 32 where the times give 16 and 31.
    """
    input_edges = numpy.asarray(input_edges, dtype=float)
    div_edges = numpy.asarray(div_edges, dtype=float)
    div_falls = numpy.asarray(div_falls, dtype=float)
    if input_edges.size < 2:
        raise DividerError(f"{input_edges.size} input edges")
    period = numpy.median(numpy.diff(input_edges))

    segments = []
    ends = [time for time, _ in switches[1:]] + [stop]
    for (start, modulus), end in zip(switches, ends):
        end = min(end, input_edges[-1])
        if start <= input_edges[0]:
            edges = div_edges[div_edges > input_edges[0]][skip:]
        else:
            falls = div_falls[div_falls > start]
            edges = div_edges[div_edges > falls[0]][0 if retimed else 1:] if falls.size else numpy.empty(0)
        edges = edges[edges < end]
        counts = numpy.rint(numpy.diff(edges) / period) if edges.size > 1 else []
        segments.append((start, modulus, [int(count) for count in counts]))
    return segments


def wrong_cycles(input_edges, div_edges, div_falls, switches, stop, checked=CHECKED_CYCLES):
    """Segments with a cycle that does not hold the modulus in force, or with fewer than
    checked whole cycles (a stalled divider)."""
    return [(start, modulus, counts)
            for start, modulus, counts in segment_counts(input_edges, div_edges, div_falls, switches, stop)
            if len(counts) < checked or any(count != modulus for count in counts)]


def count_errors(segments, checked=CHECKED_CYCLES):
    """Cycles off their modulus, and the cycles missing from checked a segment."""
    return sum(sum(count != modulus for count in counts) + max(0, checked - len(counts))
               for _, modulus, counts in segments)


def edges(path, fin, stop, vdd):
    """Rising source crossings and the rising and falling fdiv crossings of a run's record."""
    time, record = load(path)
    if time[-1] < stop * 0.999:
        raise DividerError(f"{path} ends at {time[-1]:.4g} s, before {stop:.4g} s")
    inputs = rising(time, record[:, 0], 0.0)
    if inputs.size < fin * stop * 0.9:
        raise DividerError(f"{path}: {inputs.size} input edges in {stop:.4g} s at {fin / 1e9:.4f} GHz")
    return inputs, rising(time, record[:, -1], vdd / 2), rising(time, record[:, -1], vdd / 2, up=False)


def divides(path, fin, switches, stop, vdd):
    """True when a run's record divides by every modulus of its plan."""
    return not wrong_cycles(*edges(path, fin, stop, vdd), switches, stop)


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


def run(header, cells, folder, fin, switches, stop, first=FIRST, second=SECOND, tank=None):
    """One run of the deck: switches are the times at which the code goes to second and back."""
    params = {"fin": fin, "first": first, "second": second,
              "tsw1": switches[0], "tsw2": switches[1], "tstop": stop}
    if tank:
        params["swing"], params["common"] = tank
    work = Path(folder) / f"div_{fin / 1e6:.0f}"
    text = sim.bench(DECK, work, params, header=header, cells=cells, name=DECK)
    return work / "div.dat", sim.measures(text)


def search_run(header, cells, folder, fin, tank=None):
    """True when one search run divides by both moduli of its plan."""
    _, vdd, _ = sim.corner()
    switches, stop = plan(fin)
    path, _ = run(header, cells, folder, fin, (switches[1][0], 2 * stop), stop, tank=tank)
    return divides(path, fin, switches, stop, vdd)


def delay_run(header, cells, folder, fin=NOMINAL, tank=None):
    _, vdd, _ = sim.corner()
    stop = DELAY_CYCLES * FIRST / fin
    switches = tuple(cycles * FIRST / fin for cycles in DELAY_SWITCHES)
    path, values = run(header, cells, Path(folder) / "delay", fin, switches, stop, FIRST, FIRST, tank=tank)
    time, record = load(path)

    # every cycle after the settling ones must hold the modulus, or the delay means nothing
    inputs = rising(time, record[:, 0], 0.0)
    falls = rising(time, record[:, -1], vdd / 2, up=False)
    if wrong := wrong_cycles(inputs, rising(time, record[:, -1], vdd / 2), falls, [(0.0, FIRST)], stop):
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

def grid_search(check, start, bottom=BOTTOM, top=TOP):
    """Highest grid step that divides, and the lowest above it that fails (None at the top).

    check runs a list of steps side by side and returns whether each divides. The
    first round runs start and the step above it. While every step run divides,
    the next round runs 1, 2 and 3 times as far above the highest as that lies
    above start (at least one step), and while none does, as far below the
    lowest. Between a step that divides and one that fails a round runs the
    middle and both quarter points. A divider is taken to divide at every step
    below one that divides. A bottom that fails raises.
    """
    seen = {}

    def ask(steps):
        new = [step for step in dict.fromkeys(steps) if step not in seen]
        seen.update(zip(new, check(new)))

    start = min(max(start, bottom), top)
    ask([start, min(start + 1, top)])
    while True:
        failing = [step for step, divided in seen.items() if not divided]
        high = min(failing, default=None)
        low = max((step for step, divided in seen.items() if divided and (high is None or step < high)),
                  default=None)
        if low is None:
            if high == bottom:
                raise DividerError(f"the divider fails at step {bottom}, the bottom of the search")
            ask([max(high - jump * max(start - high, 1), bottom) for jump in (1, 2, 3)])
        elif high is None:
            if low == top:
                return top, None
            ask([min(low + jump * max(low - start, 1), top) for jump in (1, 2, 3)])
        elif high == low + 1:
            return low, high
        else:
            middle = (low + high) // 2
            ask([middle, (low + middle) // 2, (middle + high) // 2])
        if len(seen) > top - bottom + 1:
            raise DividerError("the search ran past its grid")


def tank_levels(folder):
    """Single-ended peak-to-peak swing and common mode of the I tank in the VCO run."""
    found = sorted(Path(folder).glob("*/tank.dat"))
    if len(found) != 1:
        raise DividerError(f"expected one tank record under {folder}, found {len(found)}")
    _, tank = sim.wrdata(found[0], 4)
    swing = 0.5 * (numpy.ptp(tank[:, 0]) + numpy.ptp(tank[:, 1]))
    common = float(numpy.mean(tank[:, :2]))
    return float(swing), common


def vco_top(header, netlist, cells, folder, vdd):
    """Highest VCO frequency at the corner, the tuning voltage that gives it, and the I tank's
    swing and common mode there."""
    switches = tuple(cycles * FIRST / NOMINAL for cycles in DELAY_SWITCHES)
    _, levels = run(header, cells, Path(folder) / "bias", NOMINAL, switches, BIAS_PERIODS / NOMINAL, FIRST, FIRST)
    vtune = levels["vhi"] + TUNE_OVER
    vco_folder = Path(folder) / "vco"
    vco_folder.mkdir(parents=True, exist_ok=True)
    vco_cells = sim.with_levels(netlist, vco_folder, ("qvco",))
    f_vco = vco.point(header, vco_cells, vco_folder, BAND, vtune, vdd)["freq"]
    return f_vco, vtune, tank_levels(vco_folder)


def main():
    header, netlist = sim.inputs()
    corner, vdd, _ = sim.corner()
    folder = sim.workdir("div")
    cells = blocks(netlist, folder)
    f_vco, vtune, tank = vco_top(header, netlist, cells, folder, vdd)

    # highest grid step dividing by both moduli, with the chain delay at the
    # loop frequency run beside the first round
    frequency = lambda step: f_vco * (1 + STEP * step)
    delay_found = []

    def one(job):
        if job is None:
            return delay_run(header, cells, folder, tank=tank)
        return search_run(header, cells, folder / "search", frequency(job), tank=tank)

    def check(steps):
        jobs = ([] if delay_found else [None]) + list(steps)
        results = sim.parallel(one, jobs)
        if not delay_found:
            delay_found.append(results.pop(0))
        for step, result in zip(steps, results):
            print(f"  {frequency(step) / 1e9:.4f} GHz (step {step}) {'divides' if result else 'fails'}",
                  file=sys.stderr)
        runs.extend(steps)
        return results

    runs = []
    low, high = grid_search(check, EXPECTED.get(corner, UNKNOWN))
    chain, values = delay_found[0]
    power_mw = -values["idiv"] * vdd * 1e3

    print(f"corner {corner}: vhi {vtune - TUNE_OVER:.4f} V, tank swing {tank[0]:.3f} V p-p "
          f"at {tank[1]:.3f} V")
    print(f"f_vco_max {f_vco / 1e9:.4f} GHz (band {BAND}, vtune {vtune:.4f} V)")
    print(f"f_divider_max {frequency(low) / 1e9:.4f} GHz"
          + (f", fails at {frequency(high) / 1e9:.4f} GHz" if high is not None else ", top of the search"))
    print(f"delay {chain * 1e12:.1f} ps at {NOMINAL / 1e9:.1f} GHz, mmd power {power_mw:.2f} mW")
    print(f"{len(runs) + 3} runs, {len(runs)} of the search")
    print(f"margin_pct = {100 * STEP * low:.2f}")


if __name__ == "__main__":
    sim.entry(main)
