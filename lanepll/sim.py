# ----------------------------------------------------------------------------
# sim.py: ngspice runs for the project's benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"Cannot open shared library", re.M)
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.M | re.I)


class SimError(RuntimeError):
    pass


def entry(main):
    """Run a bench's main; a SimError ends it with its message and exit status 1."""
    try:
        main()
    except SimError as failure:
        print(f"Error: {failure}", file=sys.stderr)
        sys.exit(1)


def corner():
    """Corner name, supply and temperature that signoff passes down (tt by hand)."""
    return (os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ.get("SIGNOFF_VDD", 1.2)),
            float(os.environ.get("SIGNOFF_TEMP", 27)))


def inputs():
    """Header (models, corner) and netlist (the blocks) that the bench must include."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimError(f"{missing} is not set: run the bench through signoff, or set it by hand") from None


def workdir(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "hand")) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder, name):
    """Write and run one deck in batch mode; any ngspice error or failed measure raises."""
    folder = Path(folder)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimError(f"ngspice exited {done.returncode} on {path}")
    if bad := ERROR.search(text):
        raise SimError(f"{path}: {bad.group(0).strip()}")
    if failed := FAILED.search(text):
        raise SimError(f"{path}: measure {failed.group(1) or failed.group(2)} failed")
    return text


def measures(text):
    return {name.lower(): float(value) for name, value in MEASURE.findall(text)}


def wrdata(path, columns):
    """Columns written by ngspice's wrdata: time and value pairs; returns time and the values."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return data[:, 0], data[:, 1::2]


def with_levels(netlist, folder, levels=("qvco", "mmd", "lanepll")):
    """The leaf blocks of the signoff netlist and the levels above them, as one file to include."""
    path = Path(folder) / "blocks.sp"
    lines = [f'.include "{netlist}"', *(f'.include "{ROOT / "spice" / name}.sp"' for name in levels)]
    path.write_text("\n".join(lines) + "\n")
    return path
