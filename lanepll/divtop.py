# ----------------------------------------------------------------------------
# divtop.py: divider counts at 16 and 31 above the VCO's top
# ----------------------------------------------------------------------------
from lanepll import div, sim

# Input at 1.2 f_vco_max. The specification's row asks 10 %, and the clean
# chain divides to 25 % at slow (div bench), so a slip that takes half of
# the chain's headroom fails here before it fails that row.
MARGIN = 0.20

# Count plan: two cycles of 16 checked after the first from the operating
# point, the switch at 4.5 cycles, between the falls of the fourth and fifth
# fdiv edges, and two cycles of 31 checked from the retimed one
LEAD_CYCLES = 4.5
SECOND_CYCLES = 3
START_CYCLES = 1
CHECKED_CYCLES = 2


def plan(fin):
    return div.plan(fin, lead=LEAD_CYCLES, cycles=SECOND_CYCLES)


def counts(path, fin, vdd):
    """Input periods of each checked cycle, a segment a modulus, and the cycles off their modulus."""
    switches, stop = plan(fin)
    segments = div.segment_counts(*div.edges(path, fin, stop, vdd), switches, stop, START_CYCLES, retimed=True)
    return segments, div.count_errors(segments, CHECKED_CYCLES)


def main():
    header, netlist = sim.inputs()
    corner, vdd, _ = sim.corner()
    folder = sim.workdir("divtop")
    cells = div.blocks(netlist, folder)
    f_vco, vtune, tank = div.vco_top(header, netlist, cells, folder, vdd)

    # one run at the margin, 16 then 31
    fin = f_vco * (1 + MARGIN)
    switches, stop = plan(fin)
    path, _ = div.run(header, cells, folder / "count", fin, (switches[1][0], 2 * stop), stop, tank=tank)
    segments, wrong = counts(path, fin, vdd)

    print(f"corner {corner}: f_vco_max {f_vco / 1e9:.4f} GHz (band {div.BAND}, vtune {vtune:.4f} V), "
          f"tank swing {tank[0]:.3f} V p-p at {tank[1]:.3f} V")
    print(f"input {fin / 1e9:.4f} GHz, {100 * MARGIN:.1f} % above f_vco_max")
    for _, modulus, found in segments:
        print(f"  modulus {modulus}: {' '.join(str(count) for count in found) or 'no whole cycle'}")
    print(f"wrong_cycles = {wrong}")


if __name__ == "__main__":
    sim.entry(main)
