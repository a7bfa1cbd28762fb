# ----------------------------------------------------------------------------
# biasstart.py: varactor bias settling against the bias wait
# ----------------------------------------------------------------------------
import os
import re
from pathlib import Path

import numpy

from lanepll import sim
from lanepll.loop import F_REF

BAND = 2e-3           # settled within 2 mV of the final value
TAIL = 0.2e-3         # largest change over a record's last quarter for its end to count as final
DISCHARGED = 10e-3    # largest gate or vbias voltage before the enable
RELEASE_READ = 1e-6   # the release step is read this long after preset falls
GATE_COLUMNS = 4      # gates.txt and release.txt: four gates, then vbias
NAMES = ("xvari.ga", "xvari.gb", "xvarq.ga", "xvarq.gb", "vbias")
TUNE_NAMES = ("vtune", "vmid")
LOGIC = sim.ROOT / "rtl" / "lanepll_logic.sv"
SEQUENCER = sim.ROOT / "rtl" / "sequencer.sv"
DEFAULT = re.compile(r"\bparameter\s+int\s+BIAS_CYCLES\s*=\s*(\d+)\s*[,)]")


# ----------------------------------------------------------------------------
# Bias wait
# ----------------------------------------------------------------------------
def bias_cycles(logic=LOGIC, sequencer=SEQUENCER):
    """BIAS_CYCLES from the default in the logic's top, which the sequencer's own default must equal."""
    found = []
    for path in (Path(logic), Path(sequencer)):
        if not path.is_file():
            raise sim.SimError(f"{path} not found")
        values = DEFAULT.findall(path.read_text())
        if len(values) != 1:
            raise sim.SimError(f"{path}: {len(values)} BIAS_CYCLES defaults, expected one")
        found.append(int(values[0]))
    if found[0] != found[1]:
        raise sim.SimError(f"BIAS_CYCLES is {found[0]} in {Path(logic).name} but {found[1]} in {Path(sequencer).name}")
    if found[0] < 1:
        raise sim.SimError(f"BIAS_CYCLES of {found[0]}")
    return found[0]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def check_final(time, values, names):
    """A record whose every column moves by less than TAIL over its last quarter, so that its
    last sample stands for the final value."""
    last = time >= time[-1] - (time[-1] - time[0]) / 4
    if numpy.count_nonzero(last) < 2:
        raise sim.SimError("too few points in the last quarter of the record")
    drift = numpy.max(numpy.abs(values[last] - values[-1]), axis=0)
    worst = int(numpy.argmax(drift))
    if drift[worst] >= TAIL:
        raise sim.SimError(f"{names[worst]} still moves by {drift[worst] * 1e3:.3f} mV over the last quarter "
                           f"of the run: too short for a final value")
    return float(drift[worst])


def settling(time, values, names, band=BAND):
    """Last time that any column lies more than band from its last sample: (time, column name).
    A column that never leaves the band counts from the start of the record."""
    if len(time) < 2 or values.shape != (len(time), len(names)):
        raise sim.SimError("settling record has the wrong shape")
    worst = None
    for column, name in enumerate(names):
        off = numpy.abs(values[:, column] - values[-1, column])
        outside = numpy.flatnonzero(off > band)
        if len(outside) == 0:
            moment = float(time[0])
        else:
            index = int(outside[-1])
            span = time[index + 1] - time[index]
            share = (off[index] - band) / (off[index] - off[index + 1]) if span > 0 else 1.0
            moment = float(time[index] + share * span)
        if worst is None or moment > worst[0]:
            worst = (moment, name)
    return worst


def discharged(time, values, names):
    """Largest voltage of any column before time zero, which must be under DISCHARGED."""
    before = time < 0
    if not numpy.any(before):
        raise sim.SimError("record has no point before the enable")
    level = numpy.max(numpy.abs(values[before]), axis=0)
    worst = int(numpy.argmax(level))
    if level[worst] >= DISCHARGED:
        raise sim.SimError(f"{names[worst]} at {level[worst]:.4f} V before the enable: not a discharged start")
    return float(level[worst])


def release(time, values, names, read=RELEASE_READ):
    """Gate change from just before preset falls (time zero) to read after it, and to the end:
    the worst of each over the gates, signed, in volts, with the gate's name."""
    before = numpy.flatnonzero(time < 0)
    if len(before) == 0 or time[-1] <= read:
        raise sim.SimError("release record does not span the release")
    start = values[before[-1], :GATE_COLUMNS]
    soon = numpy.array([numpy.interp(read, time, values[:, column]) for column in range(GATE_COLUMNS)])
    figures = []
    for change in (soon - start, values[-1, :GATE_COLUMNS] - start):
        worst = int(numpy.argmax(numpy.abs(change)))
        figures.append((float(change[worst]), names[worst]))
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, gates = sim.wrdata(folder / "gates.txt", len(NAMES))
    tune_time, tune = sim.wrdata(folder / "tune.txt", len(TUNE_NAMES))
    release_time, released = sim.wrdata(folder / "release.txt", len(NAMES))

    start = discharged(time, gates, NAMES)
    gate_drift = check_final(time, gates, NAMES)
    tune_drift = check_final(tune_time, tune[:, :1], TUNE_NAMES[:1])
    check_final(release_time, released, NAMES)

    gate_time, gate_name = settling(time, gates, NAMES)
    tune_time_s, _ = settling(tune_time, tune[:, :1], TUNE_NAMES[:1])
    settle, last = max((gate_time, gate_name), (tune_time_s, "vtune"))
    cycles = bias_cycles()
    wait = cycles / F_REF
    (step, step_name), (drift, drift_name) = release(release_time, released, NAMES)

    print(f"note: discharged start, largest gate or vbias voltage {start * 1e3:.3f} mV before the enable")
    print(f"note: final values {', '.join(f'{name} {value:.5f} V' for name, value in zip(NAMES, gates[-1]))}, "
          f"vtune {tune[-1, 0]:.5f} V")
    print(f"note: last-quarter change {gate_drift * 1e3:.4f} mV (gates, vbias), {tune_drift * 1e3:.4f} mV (vtune)")
    print(f"note: last node to settle {last}; BIAS_CYCLES {cycles} at {F_REF / 1e6:.0f} MHz")
    print(f"note: release, worst step {step_name}, worst drift {drift_name}")
    print(f"gates_settle_us = {gate_time * 1e6:.4f}")
    print(f"vtune_settle_us = {tune_time_s * 1e6:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"bias_wait_us = {wait * 1e6:.4f}")
    print(f"wait_margin_us = {(wait - settle) * 1e6:.4f}")
    print(f"release_step_mv = {step * 1e3:.4f}")
    print(f"release_drift_mv = {drift * 1e3:.4f}")


if __name__ == "__main__":
    sim.entry(main)
