# ----------------------------------------------------------------------------
# cosim.py: builds the d_cosim libraries with Verilator
# ----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "cosim"

# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------
# name: (top module, sources with the top last, Verilator parameters)
LIBRARIES = {
    "loop_logic": ("loop_logic", ["rtl/mash.sv", "rtl/loop_logic.sv"], []),
    "behav_div":  ("behav_div",  ["rtl/mash.sv", "rtl/loop_logic.sv", "bench/behav_div.sv"], []),
}

# The loop model takes one logic library a value of N (N_INT_RESET, FRACTION_RESET).
# Verilator reads a -G value as a 32-bit constant, so the truncation warning
# on the sized parameters is off for these builds.
LOGIC_N = {"n26": (26, 0), "n26p67": (26, 11184811), "n27p33": (27, 5536481)}
LOGIC_TOP = "lanepll_logic_cosim"


def logic_sources(folder=ROOT / "rtl"):
    """The modulator and every lanepll_logic source, the d_cosim wrapper last."""
    folder = Path(folder)
    top = folder / f"{LOGIC_TOP}.sv"
    others = sorted(path for path in folder.glob("*.sv") if path.name not in ("loop_logic.sv", top.name))
    return [str(path) for path in [*others, top]]


def table_halves(table):
    """The two 24-bit halves of a pump-code table of 16 codes (band 0 in the lowest bits)."""
    if len(table) != 16 or any(not 0 <= int(code) <= 7 for code in table):
        raise BuildError(f"a pump-code table holds 16 codes of 0 to 7, not {list(table)}")
    packed = sum(int(code) << (3 * band) for band, code in enumerate(table))
    return packed & 0xFFFFFF, packed >> 24


def table_tag(table):
    """Library name suffix of a pump-code table: its codes, band 0 first."""
    table_halves(table)
    return "t" + "".join(str(int(code)) for code in table)


def logic_name(name, table=None):
    """Library name of the loop model's logic for one N (a key of LOGIC_N) and pump-code table."""
    return f"logic_{name}" + ("" if table is None else f"_{table_tag(table)}")


def logic_libraries(folder=ROOT / "rtl", table=None):
    """Library entries of the loop model's logic, one a value of N; a pump-code table (16 codes, band 0
    first) replaces the registers' reset table, and its codes join the library's name."""
    sources = logic_sources(folder)
    extra = []
    if table is not None:
        low, high = table_halves(table)
        extra = [f"-GICP_LOW_RESET={low}", f"-GICP_HIGH_RESET={high}"]
    return {logic_name(name, table): (LOGIC_TOP, sources, ["-Wno-WIDTHTRUNC", f"-GN_INT_RESET={integer}",
                                                          f"-GFRACTION_RESET={fraction}", *extra])
            for name, (integer, fraction) in LOGIC_N.items()}


FAILED = re.compile(r"^%Error|^\s*error:|Error \d+$|Can not find|are required", re.M)


class BuildError(RuntimeError):
    pass


def clean_environment():
    # Make reads CXXFLAGS and friends from the environment. They are dropped
    # so that no host-tuned flag (-march=native) reaches the build.
    environment = dict(os.environ)
    for variable in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "OPT", "OPT_FAST", "OPT_GLOBAL"):
        environment.pop(variable, None)
    return environment


def build(name, top, sources, parameters, output=OUTPUT):
    """Run ngspice's vlnggen script on one top; returns the library path."""
    for tool in ("ngspice", "verilator", "c++"):
        if shutil.which(tool) is None:
            raise BuildError(f"{tool} is not on PATH")

    # vlnggen names the library after the first argument ending in .v, so the
    # top is linked in under that name. Verilator still reads it as
    # SystemVerilog, and its file name warning is off because the link's name
    # need not match the module's.
    folder = output / f"{name}.build"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    paths = [str(ROOT / source) for source in sources[:-1]]
    (folder / f"{name}.v").symlink_to(ROOT / sources[-1])
    if not (ROOT / sources[-1]).exists():
        raise BuildError(f"{name}: no source {sources[-1]}")
    paths.append(f"{name}.v")

    library = output / f"{name}.so"
    library.unlink(missing_ok=True)
    command = ["ngspice", "vlnggen", "--", "--top-module", top, "-Wall",
               "-Wno-PINCONNECTEMPTY", "-Wno-UNUSEDSIGNAL", "-Wno-DECLFILENAME", *parameters, *paths]
    log = folder / "build.log"
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=out,
                              stderr=subprocess.STDOUT, env=clean_environment())
    text = log.read_text(errors="replace")

    # vlnggen quits with status 0 when Verilator or the compiler fails, so the
    # log and the library itself are checked as well.
    built = folder / f"{name}.so"
    if done.returncode != 0 or (bad := FAILED.search(text)) or not built.exists():
        reason = bad.group(0).strip() if done.returncode == 0 and bad else f"exit {done.returncode}"
        if not built.exists():
            reason += ", no library written"
        raise BuildError(f"{name}: build failed ({reason}), see {log}")
    if "-march=native" in text:
        raise BuildError(f"{name}: -march=native reached the compiler, see {log}")

    shutil.copy2(built, library)
    return library


def stale(name, output=OUTPUT):
    """True when the library is missing or older than any of its sources."""
    library = output / f"{name}.so"
    if not library.exists():
        return True
    _, sources, _ = LIBRARIES[name]
    newest = max((ROOT / source).stat().st_mtime for source in sources)
    return library.stat().st_mtime < newest


def ensure(names, output=OUTPUT):
    """Build each library that is missing or stale; returns their paths."""
    paths = []
    for name in names:
        top, sources, parameters = LIBRARIES[name]
        if stale(name, output):
            build(name, top, sources, parameters, output)
        if stale(name, output):
            raise BuildError(f"{name}: the library is still older than its sources after a build")
        paths.append(output / f"{name}.so")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the d_cosim libraries into build/cosim")
    parser.add_argument("names", nargs="*", help="libraries to build (default: all)")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)

    libraries = dict(LIBRARIES)
    if (ROOT / "rtl" / f"{LOGIC_TOP}.sv").exists():
        libraries.update(logic_libraries())
    names = options.names or list(libraries)
    unknown = [name for name in names if name not in libraries]
    if unknown:
        parser.error(f"unknown library: {', '.join(unknown)}")

    options.output.mkdir(parents=True, exist_ok=True)
    try:
        for name in names:
            top, sources, parameters = libraries[name]
            print(f"cosim: {build(name, top, sources, parameters, options.output.resolve())}")
    except BuildError as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
