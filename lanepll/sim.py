# ----------------------------------------------------------------------------
# sim.py: ngspice runs for the project's benches
# ----------------------------------------------------------------------------
import contextlib
import fcntl
import os
import random
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lanepll import phase

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lanepll.limits.toml"
CONFIG = ROOT / "signoff" / "lanepll.toml"
LEVELS = ("qvco", "mmd", "lanepll")
WIRES = "wires"                  # the top level's wire loads, which every bench deck reads
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Include lines of a bench deck run by hand after `make headers`; a command
# bench puts the corner's header and netlist in their place.
HAND_MODELS = "../build/headers/models.spice"
HAND_CELLS = "../build/headers/cells.sp"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"Cannot open shared library|"
                   r"event is in the past|impossible delay|XSPICE time is behind|"
                   r"mismatched XSPICE/co-simulator|failed to load simulation binary|no entry function|"
                   r"Event queue overflow|some error occured|interrupted due to error", re.M)
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)
CPU_LINE = "ngspice cpu seconds"
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.M | re.I)


class SimError(RuntimeError):
    pass


def entry(main):
    """Run a bench's main; a SimError ends it with its message and exit status 1. The
    bench's CPU line is printed last either way, for the CPU table of make test."""
    try:
        main()
    except SimError as failure:
        print(f"Error: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_cpu()


def print_cpu():
    from lanepll import cpu

    print(cpu.bench_line(), flush=True)


def corner():
    """Corner name, supply and temperature that signoff passes down (tt, or SIGNOFF_CORNER, by hand)."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if "SIGNOFF_VDD" in os.environ:
        return name, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    entry = corners()[name]
    return name, float(entry["vdd"]), float(entry["temp"])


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
    return execute(folder, name, [path.name])


def bench(deck, folder, params=None, header=None, cells=None, name=None):
    """Run bench/DECK.cir in folder with the corner's header and cells in place of the hand-run
    includes, $ROOT as the project's root, and the parameters as a second input file, whose
    .param lines take precedence."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = name or deck
    source = ROOT / "bench" / f"{deck}.cir"
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), source.read_text())
    swaps = {HAND_MODELS: header, HAND_CELLS: cells}
    for hand, actual in swaps.items():
        if actual is None:
            continue
        text, count = re.subn(rf"^\.include\s+\"?{re.escape(hand)}\"?\s*$", f'.include "{actual}"', text, flags=re.M)
        if count != 1:
            raise SimError(f"{source}: expected one .include {hand}, found {count}")
    (folder / f"{name}.cir").write_text(text)
    files = [f"{name}.cir"]
    if params:
        lines = [f"* parameters of {name}"] + [f".param {key}={value}" for key, value in params.items()]
        (folder / f"{name}.params.sp").write_text("\n".join(lines) + "\n")
        files.append(f"{name}.params.sp")
    return execute(folder, name, files)


@contextlib.contextmanager
def slot(name=None, folder=None, count=None, first=None, poll=0.2):
    """One of count ngspice slots shared by every bench on the machine, held while a run lasts.

    The Makefile sets LANEPLL_SLOT_DIR, LANEPLL_SLOTS (the machine's cores) and
    LANEPLL_FIRST, the decks whose runs take a free slot before any other: the
    long runs at the ends of the loop and model benches, which start last.
    Each slot is a lock file, and the kernel drops a lock when its holder ends,
    so a killed bench leaves no slot taken. Waiters queue on a lock file of
    their class, and the head of a queue polls the slots; the head of the
    plain queue takes one only while no first run waits. With neither folder
    nor count set, runs are not limited (a deck or bench run by hand). Signoff
    runs some twenty ngspice processes at once otherwise, and eight cores
    shared by twice their number spent 17 % more CPU time on the same
    divider run."""
    folder = folder or os.environ.get("LANEPLL_SLOT_DIR")
    count = count or os.environ.get("LANEPLL_SLOTS")
    first = os.environ.get("LANEPLL_FIRST", "").split() if first is None else first
    if not folder and not count:
        yield None
        return
    if not folder or not count or int(count) < 1:
        raise SimError(f"LANEPLL_SLOT_DIR ({folder!r}) and LANEPLL_SLOTS ({count!r}) must be set together")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    order = list(range(int(count)))

    def free():
        random.shuffle(order)
        for index in order:
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        return None

    ahead = name in first
    with open(folder / ("first" if ahead else "queue"), "a") as queue, open(folder / "first", "a") as gate:
        fcntl.flock(queue, fcntl.LOCK_EX)
        try:
            held = None
            while held is None:
                if ahead:
                    held = free()
                else:
                    # a first run waiting holds the gate
                    try:
                        fcntl.flock(gate, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        pass
                    else:
                        held = free()
                        fcntl.flock(gate, fcntl.LOCK_UN)
                if held is None:
                    time.sleep(poll)
        finally:
            fcntl.flock(queue, fcntl.LOCK_UN)
    try:
        yield held
    finally:
        held.close()


def execute(folder, name, files):
    log = Path(folder) / f"{name}.log"
    with slot(name), open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", *files], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    path = Path(folder) / files[0]
    if process.returncode != 0:
        raise SimError(f"ngspice exited {process.returncode} on {path}")
    if bad := ERROR.search(text):
        raise SimError(f"{path}: {bad.group(0).strip()}")
    if failed := FAILED.search(text):
        raise SimError(f"{path}: measure {failed.group(1) or failed.group(2)} failed")
    return text + f"\n{CPU_LINE} {usage.ru_utime + usage.ru_stime:.2f}\n"


def cpu_seconds(text):
    """CPU time of the ngspice run whose log execute returned."""
    found = re.search(rf"^{CPU_LINE} (\S+)$", text, re.M)
    if not found:
        raise SimError("no CPU time in the run's text")
    return float(found.group(1))


def children_cpu():
    """User and system CPU seconds of the finished child processes (ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parallel(task, jobs):
    """Runs in a pool of LANEPLL_JOBS workers (the Makefile sets it); the first failure cancels
    the runs not yet started."""
    pool = ThreadPoolExecutor(int(os.environ.get("LANEPLL_JOBS", 2)))
    try:
        return list(pool.map(task, jobs))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def measures(text):
    return {name.lower(): float(value) for name, value in MEASURE.findall(text)}


def wrdata(path, columns):
    """Columns written by ngspice's wrdata: time and value pairs; returns time and the values."""
    try:
        return phase.read_waveform(path, columns)
    except phase.MeasureError as failure:
        raise SimError(str(failure)) from None


def with_levels(netlist, folder, levels=LEVELS):
    """The leaf blocks of the signoff netlist and the levels above them, as one file to include."""
    path = Path(folder) / "blocks.sp"
    lines = [f'.include "{netlist}"', *(f'.include "{ROOT / "spice" / name}.sp"' for name in (WIRES, *levels))]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Corners and hand-run headers
# ----------------------------------------------------------------------------
def corners():
    """Corners of the locked limits: name -> process, res, cap, hbt, temp, vdd and parameters."""
    found = {}
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        found[entry["name"]] = {"process": entry["process"], "temp": entry["temp"], "vdd": entry["vdd"],
                                "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"),
                                "hbt": entry.get("hbt", "typ"), "params": entry.get("params", {})}
    return found


def leaf_cells():
    return tomllib.loads(CONFIG.read_text())["library"]["cells"]


def cell_source(name):
    """The netlist of a block for hand runs: its extraction once it is drawn (a [[cell]]
    with a layout in the configuration), else its schematic."""
    drawn = {entry["name"]: entry for entry in tomllib.loads(CONFIG.read_text()).get("cell", []) if entry.get("layout")}
    if name not in drawn:
        return ROOT / "spice" / f"{name}.sp"
    path = ROOT / drawn[name].get("extracted", f"build/extracted/{name}.spice")
    if not path.is_file():
        raise SimError(f"{path} not found: the drawn {name} is extracted by make extract")
    return path


def model_lines(corner):
    """The kit's model sections and the corner's parameters (no temperature, no options)."""
    kit = os.environ.get("PDK_ROOT", "")
    if not kit or not (Path(kit) / "ihp-sg13g2").is_dir():
        raise SimError("PDK_ROOT must point at a folder holding ihp-sg13g2")
    models = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    entry = corners()[corner]
    process = entry["process"]
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{entry['res']}",
             f".lib {models}/cornerCAP.lib cap_{entry['cap']}",
             f".lib {models}/cornerHBT.lib hbt_{entry['hbt']}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".include {models}/sg13g2_bondpad.lib",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return lines


def init_lines(temp=None):
    """The kit's .spiceinit for a run folder; temp sets the temperature of a hand run."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines.append(f"setcs sourcepath = ( $sourcepath {kit}/libs.ref/sg13g2_stdcell/spice )")
    if temp is not None:
        lines.append(f"option temp={temp}")
    return lines


def hand_headers(folder, corner="tt"):
    """models.spice, cells.sp and .spiceinit for decks run by hand at one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(f"* models at {corner}, written by make headers\n"
                                         + "\n".join(model_lines(corner)) + "\n")
    # Paths relative to the folder, so that a copy of the project with its build
    # folder (signoff's fault runs of a deck) reads its own blocks
    cells = [*leaf_cells(), WIRES, *LEVELS]
    (folder / "cells.sp").write_text("* blocks, written by make headers\n"
                                     + "\n".join(f'.include "{os.path.relpath(cell_source(name), folder)}"'
                                                  for name in cells)
                                     + f'\n.include "{os.path.expandvars(STDCELLS)}"\n')
    (folder / ".spiceinit").write_text("\n".join(init_lines(corners()[corner]["temp"])) + "\n")

    # A command bench run by hand takes these as its header and netlist
    (folder / "corner.spice").write_text(f"* header at {corner}, written by make headers\n"
                                         + "\n".join(model_lines(corner))
                                         + f"\n.option seed=1\n.temp {corners()[corner]['temp']}\n")
    (folder / "leaf.sp").write_text("* leaf blocks, written by make headers\n"
                                    + "\n".join(f'.include "{cell_source(name)}"' for name in leaf_cells())
                                    + f'\n.include "{os.path.expandvars(STDCELLS)}"\n')
    return folder


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    print(f"headers: {hand_headers(ROOT / 'build' / 'headers', corner)} at {corner}")
