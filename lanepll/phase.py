# ----------------------------------------------------------------------------
# phase.py: VCO phase, frequency and divider count measurements
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy

INTERVAL_LIMITS  = (0.75, 1.25)     # VCO edge interval, in ideal periods
FREQUENCY_CYCLES = 75               # reference cycles in the frequency window
DRIFT_CYCLES     = 36               # reference cycles in each phase window


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, name, minimum=2):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} holds {array.size} points, at least {minimum} are needed")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _increasing(array, name):
    steps = numpy.diff(array)
    if numpy.any(steps <= 0):
        where = int(numpy.argmax(steps <= 0))
        raise MeasureError(f"{name} is not strictly increasing at index {where + 1} "
                           f"({array[where]:.6g} then {array[where + 1]:.6g})")


def _positive(value, name):
    value = float(value)
    if not numpy.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, got {value}")
    return value


def _finite(value, name):
    value = float(value)
    if not numpy.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value}")
    return value


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def record_text(path, count, what):
    """Text of a whole ngspice record; a missing, empty or cut file raises."""
    if count < 1:
        raise MeasureError(f"{what} must be at least 1, got {count}")
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path} is empty")

    # A run that was stopped leaves its last line without a newline, and that
    # line can still parse when the cut falls inside an exponent.
    if not text.endswith("\n"):
        raise MeasureError(f"{path} is truncated (last line has no newline)")
    return text


def read_waveform(path, columns):
    """Read an ngspice wrdata file of time and value pairs.

    Returns the time vector and an array of values with one column per vector.
    """
    path = Path(path)
    text = record_text(path, columns, "columns")
    lines = text.rstrip().split("\n")
    width = 2 * columns
    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if len(tokens) != width:
            raise MeasureError(f"{path} line {number}: expected {width} fields, found {len(tokens)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {line.strip()!r}") from None

    data = numpy.array(rows)
    if data.shape[0] < 2:
        raise MeasureError(f"{path} holds {data.shape[0]} line, at least 2 are needed")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or infinite values")

    time = data[:, 0]
    if not numpy.array_equal(data[:, 0::2], numpy.repeat(time[:, None], columns, axis=1)):
        raise MeasureError(f"{path}: the time columns disagree")
    return time, data[:, 1::2]


EVENT_LEVELS = {"0": 0, "1": 1, "u": -1, "z": -1, "x": -1}
EVENT_STRENGTHS = "srzu"


def read_events(path, nodes):
    """Read an ngspice eprint file of one or more digital nodes.

    Returns the event times and an integer array with one column per node,
    holding 0, 1, or -1 for an unknown or high-impedance state.
    """
    path = Path(path)
    text = record_text(path, nodes, "nodes")

    # Header: a title, "Time or Step" and one line per node name
    lines = text.split("\n")
    try:
        start = next(number for number, line in enumerate(lines) if line.strip() == "Time or Step") + 1
    except StopIteration:
        raise MeasureError(f"{path}: no eprint header") from None
    names = []
    while start < len(lines) and lines[start].strip():
        names.append(lines[start].strip())
        start += 1
    if len(names) != nodes:
        raise MeasureError(f"{path}: {len(names)} nodes in the header, {nodes} expected")

    # eprint closes the record with its message and statistics sections, so
    # a file without them was cut short.
    try:
        end = next(number for number in range(start, len(lines)) if lines[number].startswith("****"))
    except StopIteration:
        raise MeasureError(f"{path} is truncated (no section after the events)") from None
    body = [(number + 1, lines[number]) for number in range(start, end) if lines[number].strip()]
    times, states = [], []
    for number, line in body:
        tokens = line.split()
        if len(tokens) != nodes + 1:
            raise MeasureError(f"{path} line {number}: expected {nodes + 1} fields, found {len(tokens)}")
        try:
            time = float(tokens[0])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a time in {line.strip()!r}") from None
        row = []
        for token in tokens[1:]:
            level = EVENT_LEVELS.get(token[0].lower())
            if level is None or len(token) != 2 or token[1].lower() not in EVENT_STRENGTHS:
                raise MeasureError(f"{path} line {number}: unreadable state {token!r}")
            row.append(level)
        times.append(time)
        states.append(row)

    if len(times) < 1:
        raise MeasureError(f"{path} holds no events")
    times = numpy.array(times)
    if not numpy.all(numpy.isfinite(times)):
        raise MeasureError(f"{path} holds NaN or infinite times")
    if numpy.any(numpy.diff(times) < 0):
        where = int(numpy.argmax(numpy.diff(times) < 0))
        raise MeasureError(f"{path}: event times go back at event {where + 1}")
    return times, numpy.array(states, dtype=int)


def event_edges(times, levels, rising=True):
    """Rising (or falling) transitions of one node from known 0 to 1 (or 1 to 0)."""
    times = numpy.asarray(times, dtype=float)
    levels = numpy.asarray(levels, dtype=int)
    if times.shape != levels.shape or times.ndim != 1:
        raise MeasureError("times and levels must be one-dimensional and of one length")
    known = levels >= 0
    times, levels = times[known], levels[known]
    change = numpy.nonzero(levels[1:] != levels[:-1])[0] + 1
    wanted = change[levels[change] == (1 if rising else 0)]
    return times[wanted]


def bus_values(times, states, instants):
    """Value of a bus (MSB first) in force just before each instant; -1 where a bit is unknown."""
    times = numpy.asarray(times, dtype=float)
    states = numpy.asarray(states, dtype=int)
    index = numpy.searchsorted(times, numpy.asarray(instants, dtype=float), side="left") - 1
    if numpy.any(index < 0):
        raise MeasureError("an instant lies before the first event of the bus")
    rows = states[index]
    weights = 1 << numpy.arange(rows.shape[1] - 1, -1, -1)
    values = rows @ weights
    return numpy.where(numpy.any(rows < 0, axis=1), -1, values)


def crossings(time, value, level, rising=True):
    """Times at which a sampled waveform crosses a level, linearly interpolated."""
    time = _vector(time, "time")
    value = _vector(value, "value")
    if time.size != value.size:
        raise MeasureError(f"time holds {time.size} points but value holds {value.size}")
    _increasing(time, "time")
    level = _finite(level, "level")

    before, after = value[:-1], value[1:]
    if rising:
        index = numpy.nonzero((before < level) & (after >= level))[0]
    else:
        index = numpy.nonzero((before > level) & (after <= level))[0]
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:g} in the record")

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ----------------------------------------------------------------------------
# VCO phase and frequency
# ----------------------------------------------------------------------------

def phase_error(vco_edges, f_ref, ratio):
    """VCO phase error in seconds at each rising edge against the ideal train.

    The ideal period is 1/(ratio*f_ref) and the offset is set by the first edge.
    A positive error is a late (lagging) VCO edge. An interval outside 0.75 to
    1.25 ideal periods raises, as a lost, false or half-period-shifted edge.
    """
    edges = _vector(vco_edges, "vco_edges")
    period = 1.0 / (_positive(ratio, "ratio") * _positive(f_ref, "f_ref"))
    _increasing(edges, "vco_edges")

    # The limits sit a quarter period from nominal. A lost edge gives 2 and a false
    # one less than 1, while a falling edge taken for a rising one gives 1.5 or 0.5
    # give or take the duty cycle, which a limit placed there would pass by chance.
    intervals = numpy.diff(edges) / period
    low, high = INTERVAL_LIMITS
    bad = (intervals < low) | (intervals > high)
    if numpy.any(bad):
        where = int(numpy.argmax(bad))
        interval = intervals[where]
        if abs(interval - 1.5) < 0.25 or abs(interval - 0.5) < 0.25:
            kind = "edge half a period off (falling taken for rising)"
        elif interval > high:
            kind = "gap (lost edge)"
        else:
            kind = "doubled edge"
        raise MeasureError(f"{kind} at {edges[where + 1]:.6g} s: interval of "
                           f"{interval:.3f} ideal periods")

    return (edges - edges[0]) - numpy.arange(edges.size) * period


def _window(edges, f_ref, ratio, t_end, cycles):
    """Start of a window of whole reference cycles ending at t_end, after a coverage check."""
    t_end = _finite(t_end, "t_end")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"a window must hold a whole number of reference cycles, got {cycles}")
    start = t_end - cycles / f_ref
    period = 1.0 / (ratio * f_ref)
    if edges[0] > start:
        raise MeasureError(f"edge record starts at {edges[0]:.6g} s, after the window start "
                           f"at {start:.6g} s ({cycles} reference cycles before t_end)")
    if edges[-1] < t_end - INTERVAL_LIMITS[1] * period:
        raise MeasureError(f"edge record ends at {edges[-1]:.6g} s, before t_end at {t_end:.6g} s")
    return start


def frequency_offset_ppm(vco_edges, f_ref, ratio, t_end, cycles=FREQUENCY_CYCLES):
    """Signed mean VCO frequency error in ppm over the last reference cycles."""
    error = phase_error(vco_edges, f_ref, ratio)
    edges = numpy.asarray(vco_edges, dtype=float)
    f_ref, ratio = float(f_ref), float(ratio)
    start = _window(edges, f_ref, ratio, t_end, cycles)

    # Take the least-squares slope of the phase error, because an end-to-end count
    # carries the residual modulator pattern at both ends (about 2 ppm rms for 0.8 ps).
    inside = (edges >= start) & (edges < t_end)
    slope = numpy.polyfit(edges[inside] - t_end, error[inside], 1)[0]
    return -slope * 1e6


def freq_error_ppm(vco_edges, f_ref, ratio, t_end, cycles=FREQUENCY_CYCLES):
    """Absolute mean VCO frequency error in ppm over the last reference cycles."""
    return abs(frequency_offset_ppm(vco_edges, f_ref, ratio, t_end, cycles))


def phase_change_ps(vco_edges, f_ref, ratio, t_end, window=DRIFT_CYCLES):
    """Signed change in ps of the mean phase error between the last two windows.

    Positive when the VCO edges of the later window lag those of the earlier one.
    """
    error = phase_error(vco_edges, f_ref, ratio)
    edges = numpy.asarray(vco_edges, dtype=float)
    f_ref, ratio = float(f_ref), float(ratio)
    start = _window(edges, f_ref, ratio, t_end, 2 * window)
    middle = t_end - window / f_ref

    early = error[(edges >= start) & (edges < middle)]
    late = error[(edges >= middle) & (edges < t_end)]
    return (late.mean() - early.mean()) * 1e12


def phase_drift_ps(vco_edges, f_ref, ratio, t_end, window=DRIFT_CYCLES):
    """Absolute change in ps of the mean phase error between the last two windows."""
    return abs(phase_change_ps(vco_edges, f_ref, ratio, t_end, window))


# ----------------------------------------------------------------------------
# Divider counts
# ----------------------------------------------------------------------------

def wrong_counts(vco_edges, div_edges, moduli):
    """Divider cycles whose VCO edge count differs from the modulus in force.

    Returns the cycle indices and the counts found in them.
    """
    vco = _vector(vco_edges, "vco_edges", minimum=1)
    div = _vector(div_edges, "div_edges")
    _increasing(vco, "vco_edges")
    _increasing(div, "div_edges")
    moduli = numpy.asarray(moduli)
    if moduli.ndim != 1 or moduli.size != div.size - 1:
        raise MeasureError(f"{div.size} divider edges bound {div.size - 1} cycles "
                           f"but {moduli.size} moduli were given")
    if vco[0] > div[0] or vco[-1] < div[-1]:
        raise MeasureError(f"VCO edges ({vco[0]:.6g} to {vco[-1]:.6g} s) do not cover the "
                           f"divider cycles ({div[0]:.6g} to {div[-1]:.6g} s)")

    counts = numpy.diff(numpy.searchsorted(vco, div, side="left"))
    index = numpy.nonzero(counts != moduli)[0]
    return index, counts[index]


def count_errors(vco_edges, div_edges, moduli):
    """Number of divider cycles whose VCO edge count differs from the modulus in force."""
    return int(wrong_counts(vco_edges, div_edges, moduli)[0].size)


# ----------------------------------------------------------------------------
# Pump charge
# ----------------------------------------------------------------------------

def net_charge(time, current, t_from, t_to):
    """Trapezoidal integral of the pump current from t_from to t_to, in coulombs."""
    time = _vector(time, "time")
    current = _vector(current, "current")
    if time.size != current.size:
        raise MeasureError(f"time holds {time.size} points but current holds {current.size}")
    _increasing(time, "time")
    t_from, t_to = _finite(t_from, "t_from"), _finite(t_to, "t_to")
    if t_to <= t_from:
        raise MeasureError(f"empty window: {t_from:.6g} to {t_to:.6g} s")
    if t_from < time[0] or t_to > time[-1]:
        raise MeasureError(f"window {t_from:.6g} to {t_to:.6g} s is outside the record "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")

    inside = (time > t_from) & (time < t_to)
    points = numpy.concatenate(([t_from], time[inside], [t_to]))
    values = numpy.interp(points, time, current)
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)))


def sign_error(charge, expected):
    """True when a net charge is zero or has the opposite sign to the expected one (+1 or -1)."""
    if expected not in (1, -1):
        raise MeasureError(f"expected sign must be +1 or -1, got {expected}")
    charge = _finite(charge, "charge")
    return charge * expected <= 0
