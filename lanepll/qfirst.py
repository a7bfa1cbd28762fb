# ----------------------------------------------------------------------------
# qfirst.py: Q lag after a start kicked with Q first
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy

from lanepll import phase, sim, startup, vco

RECORD = "tank.dat"
SETTLE = 0.2e-9          # the kick's own ringing, left out of the kicked lag
KICKED_CYCLES = 4        # I cycles after the kick in which Q must still lead
STEPS_A_CYCLE = 200      # least time steps a cycle over the end window (trap)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def kicked_lag(time, tank):
    """Mean lag of Q behind I over the first I cycles after the kick, each edge against its
    own cycle, in degrees."""
    i = tank[:, 0] - tank[:, 1]
    q = tank[:, 2] - tank[:, 3]
    rising_i = phase.crossings(time, i, 0.0)
    rising_q = phase.crossings(time, q, 0.0)
    rising_i = rising_i[rising_i >= SETTLE]
    if len(rising_i) < KICKED_CYCLES + 1:
        raise sim.SimError(f"only {len(rising_i)} I edges after the kick")
    lags = []
    for edge, following in zip(rising_i[:KICKED_CYCLES], rising_i[1:KICKED_CYCLES + 1]):
        later = rising_q[rising_q >= edge]
        if not len(later):
            raise sim.SimError(f"no Q edge after the I edge at {edge * 1e9:.3f} ns")
        degrees = 360 * (later[0] - edge) / (following - edge)
        lags.append(degrees if degrees <= 180 else degrees - 360)
    return float(numpy.mean(lags))


def fine_end(time, freq):
    """The record's last startup.MEASURE must be stepped at STEPS_A_CYCLE a cycle; a record
    cut short ends inside or before that window."""
    window = time >= time[-1] - startup.MEASURE
    largest = float(numpy.max(numpy.diff(time[window])))
    if largest * freq * STEPS_A_CYCLE > 1 + 1e-6:
        raise sim.SimError(f"{1 / (largest * freq):.0f} steps a cycle in the record's last "
                           f"{startup.MEASURE * 1e9:.0f} ns, under {STEPS_A_CYCLE}: cut short or run too coarse")


def measure(time, tank):
    """Lag of Q behind I just after the kick and at the end of the record, in degrees."""
    kicked = kicked_lag(time, tank)
    if not startup.DRIVEN_LAG[0] <= kicked <= startup.DRIVEN_LAG[1]:
        raise sim.SimError(f"not Q-first after the kick: Q lags I by {kicked:.1f} deg")
    final, spread, freq = startup.q_lag(time, tank, time[-1])
    fine_end(time, freq)
    return kicked, final, spread, freq


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, tank = vco.distinct(*sim.wrdata(folder / RECORD, 4))
        kicked, final, spread, freq = measure(time, tank)
    except (sim.SimError, phase.MeasureError) as failure:
        print(f"Error: {failure}", file=sys.stderr)
        sys.exit(1)
    print(f"note: Q lags I by {kicked:.1f} deg after the kick, {final:.2f} deg (spread {spread:.2f}) "
          f"over the last {startup.MEASURE * 1e9:.0f} ns at {freq / 1e9:.4f} GHz")
    print(f"q_lag_deg = {final:.2f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        sim.print_cpu()
