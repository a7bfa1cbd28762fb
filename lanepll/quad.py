# ----------------------------------------------------------------------------
# quad.py: quadrature error of the four buffer outputs
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy

from lanepll import phase, sim

OUTPUTS      = ("I", "Q", "Ib", "Qb")      # columns of the record, in phase order
RECORD       = "outputs.dat"
SPACING      = 90.0                       # ideal spacing of neighbours in the order, deg
MIN_SWING    = 0.2                        # least single-ended peak-to-peak, V
MIN_HOLD     = 0.97                       # least ratio of the later half's swing to the earlier's
MIN_CYCLES   = 8                          # least whole periods of I in the window
MAX_DRIFT    = 0.1                        # largest change of a spacing between the halves, deg
MEAN_POINTS  = 20001                      # samples of the whole-period mean


class QuadratureError(phase.MeasureError):
    pass


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def whole_period_mean(time, value):
    """Mean of one output over the whole periods in the record, between its first and last
    rising crossing of the mid level."""
    middle = (numpy.max(value) + numpy.min(value)) / 2
    edges = phase.crossings(time, value, middle)
    if edges.size < 2:
        raise QuadratureError("fewer than two rising edges: no whole period in the record")
    grid = numpy.linspace(edges[0], edges[-1], MEAN_POINTS)
    return float(numpy.mean(numpy.interp(grid, time, value)))


def output_edges(time, values):
    """Crossing level and rising edges of each output, each checked as a steady edge train."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != (time.size, len(OUTPUTS)):
        raise QuadratureError(f"record must hold {len(OUTPUTS)} outputs against time, "
                              f"got shapes {time.shape} and {values.shape}")
    if not numpy.all(numpy.isfinite(values)):
        raise QuadratureError("record holds NaN or infinite values")

    levels, trains = [], []
    for column, name in enumerate(OUTPUTS):
        value = values[:, column]
        swing = float(numpy.ptp(value))
        if swing < MIN_SWING:
            raise QuadratureError(f"{name} swings {swing:.3f} V, under {MIN_SWING} V: no oscillation")

        # Each output is timed at its own mean over whole periods, the level
        # about which its fundamental swings. A level common to the four
        # would add each buffer's output offset to its phase through the
        # edge's slope (about 0.2 deg a millivolt at 4 GHz and 0.54 V).
        level = whole_period_mean(time, value)
        edges = phase.crossings(time, value, level)
        if edges.size < MIN_CYCLES + 1:
            raise QuadratureError(f"{name} has {edges.size} rising edges, at least {MIN_CYCLES + 1} are needed")
        intervals = numpy.diff(edges)
        typical = numpy.median(intervals)
        low, high = phase.INTERVAL_LIMITS
        bad = (intervals < low * typical) | (intervals > high * typical)
        if numpy.any(bad):
            where = int(numpy.argmax(bad))
            raise QuadratureError(f"{name} edge at {edges[where + 1]:.6g} s is {intervals[where] / typical:.3f} "
                                  f"periods after the one before: a lost or false edge")
        levels.append(level)
        trains.append(edges)
    return levels, trains


# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------
def lags(trains):
    """Lag of each output behind I in degrees over each whole period of I, edge by edge:
    one row an I edge, one column an output, each in [0, 360)."""
    reference = trains[0]
    rows = []
    for start, stop in zip(reference[:-1], reference[1:]):
        row = []
        for edges in trains:
            later = edges[(edges >= start) & (edges < stop)]
            if later.size != 1:
                break
            row.append((later[0] - start) / (stop - start) * 360.0)
        else:
            rows.append(row)
    if len(rows) < MIN_CYCLES:
        raise QuadratureError(f"only {len(rows)} periods of I hold one edge of every output")
    return numpy.array(rows)


def circular_mean(degrees):
    """Mean angle in degrees, in (-180, 180], of angles that may wrap."""
    radians = numpy.radians(degrees)
    return float(numpy.degrees(numpy.arctan2(numpy.mean(numpy.sin(radians)), numpy.mean(numpy.cos(radians)))))


def spacings(lag_rows):
    """Mean spacing in degrees of each output to the next in the order (I to Q, Q to Ib, Ib to
    Qb, Qb to I), and each output's mean lag behind I in (-180, 180]."""
    mean_lags = numpy.array([circular_mean(lag_rows[:, column]) for column in range(len(OUTPUTS))])
    following = numpy.roll(mean_lags, -1)
    gaps = numpy.mod(following - mean_lags, 360.0)

    # Outputs in the right order go once around the circle in steps of less
    # than a half turn. An order with Q ahead of I, or Ib ahead of Q, goes
    # round twice or takes a step of a half turn or more.
    if not numpy.isclose(numpy.sum(gaps), 360.0) or numpy.any(gaps <= 0) or numpy.any(gaps >= 180):
        described = ", ".join(f"{name} {lag:+.1f}" for name, lag in zip(OUTPUTS[1:], mean_lags[1:]))
        raise QuadratureError(f"phase order is not {', '.join(OUTPUTS)}: lags behind I of {described} deg")
    return gaps, mean_lags


def quadrature(time, values):
    """Quadrature error and its parts from a record of the four outputs.

    The error is the largest departure from 90 deg of the four spacings of neighbours in the
    order I, Q, Ib, Qb, each the mean over the window of the rising edges of its two outputs.
    Ib is timed on its own edges rather than as the inverse of I, so the duty cycle of each
    pair counts as well as the I to Q skew. The halves of the window must agree within
    MAX_DRIFT, so a figure is only given for a settled oscillator.
    """
    levels, trains = output_edges(time, values)
    rows = lags(trains)
    gaps, mean_lags = spacings(rows)

    half = rows.shape[0] // 2
    early, _ = spacings(rows[:half])
    late, _ = spacings(rows[half:])
    drift = numpy.abs(late - early)
    if numpy.max(drift) > MAX_DRIFT:
        worst = int(numpy.argmax(drift))
        raise QuadratureError(f"spacing {pair_name(worst)} moved by {drift[worst]:.3f} deg between the halves "
                              f"of the window: not settled")

    middle = time >= time[0] + (time[-1] - time[0]) / 2
    swings = numpy.ptp(values[middle], axis=0)
    before = numpy.ptp(values[~middle], axis=0)
    for name, swing, earlier in zip(OUTPUTS, swings, before):
        if swing < MIN_HOLD * earlier:
            raise QuadratureError(f"{name} swing falling: {earlier:.3f} V then {swing:.3f} V")

    departures = gaps - SPACING
    worst = int(numpy.argmax(numpy.abs(departures)))
    reference = trains[0]
    return {"error_deg": float(abs(departures[worst])),
            "worst": pair_name(worst),
            "spacings": gaps,
            "lags": mean_lags,
            "spread": numpy.array([numpy.std(numpy.mod(rows[:, column] - mean_lags[column] + 180, 360) - 180)
                                   for column in range(len(OUTPUTS))]),
            "drift": float(numpy.max(drift)),
            "freq": (reference.size - 1) / (reference[-1] - reference[0]),
            "periods": rows.shape[0],
            "swings": swings,
            "levels": numpy.array(levels)}


def pair_name(index):
    return f"{OUTPUTS[index]}-{OUTPUTS[(index + 1) % len(OUTPUTS)]}"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, values = phase.read_waveform(folder / RECORD, len(OUTPUTS))
        found = quadrature(time, values)
    except phase.MeasureError as failure:
        print(f"Error: {failure}", file=sys.stderr)
        sys.exit(1)

    pairs = ", ".join(f"{pair_name(index)} {gap:.3f}" for index, gap in enumerate(found["spacings"]))
    print(f"note: spacings {pairs} deg over {found['periods']} periods, "
          f"worst {found['worst']}, largest change between the window's halves {found['drift']:.3f} deg")
    print(f"note: lags behind I {', '.join(f'{name} {lag % 360:.3f}' for name, lag in zip(OUTPUTS[1:], found['lags'][1:]))} deg, "
          f"edge spread (rms) {', '.join(f'{name} {value:.3f}' for name, value in zip(OUTPUTS[1:], found['spread'][1:]))} deg")
    print(f"note: swing {', '.join(f'{name} {value:.3f}' for name, value in zip(OUTPUTS, found['swings']))} V "
          f"peak-to-peak, crossing levels {', '.join(f'{name} {value:.4f}' for name, value in zip(OUTPUTS, found['levels']))} V")
    print(f"freq_ghz = {found['freq'] / 1e9:.4f}")
    print(f"error_deg = {found['error_deg']:.3f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        sim.print_cpu()
