# ----------------------------------------------------------------------------
# logic.py: logic bench around the loop model and reset test
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lanepll import sim
from lanepll.cosim import clean_environment

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
# Leaves first, top last: the order Yosys, Verilator and Icarus read them in
RTL = ["rtl/sync_reset.sv", "rtl/sync_bit.sv", "rtl/sync_gray.sv", "rtl/div_count.sv",
       "rtl/regs.sv", "rtl/sequencer.sv", "rtl/bandsearch.sv", "rtl/lockdet.sv",
       "rtl/tracker.sv", "rtl/mash.sv", "rtl/lanepll_logic.sv"]
COSIM = RTL + ["rtl/lanepll_logic_cosim.sv"]
BENCH = ["bench/logic/loop_model.cpp", "bench/logic/logic_bench.cpp"]
BENCH_HEADERS = ["bench/logic/loop_model.h"]
RESET = ["bench/logic/reset_tb.sv"]

# Cases the bench must report, in its order
CASES = ("cold_26.0", "cold_26.667", "cold_27.33", "range_miss", "lock_impossible",
         "pump_up_dead", "commit_in_search", "commit_in_lock", "end_code_3.9GHz", "end_code_4.1GHz",
         "end_code_lockdet", "handover_above_vhi", "overshoot",
         "locked_windows_-200ps", "locked_windows_-100ps", "locked_windows_+0ps",
         "locked_windows_+100ps", "locked_windows_+200ps", "forced_slip", "registers",
         "band_override")

CASE_LINE = re.compile(r"^case\s+(\S+)\s+(pass|FAIL)\b(.*)$", re.M)
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", re.M)


class LogicError(sim.SimError):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def figure(text, name):
    """The one integer printed as 'name = N'; anything else raises."""
    values = [value for key, value in FIGURE.findall(text) if key == name]
    if len(values) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def parse_bench(text, cases=CASES):
    """Failures and the case lines of the bench; a missing, repeated or unknown case raises."""
    failures = figure(text, "failures")
    found = CASE_LINE.findall(text)
    names = [name for name, _, _ in found]
    if names != list(cases):
        missing = [name for name in cases if name not in names]
        extra = [name for name in names if name not in cases]
        raise LogicError(f"case lines do not match the bench's cases (missing {missing}, extra {extra}, "
                         f"{len(names)} lines)")
    failed = [name for name, verdict, _ in found if verdict == "FAIL"]
    if bool(failed) != bool(failures):
        raise LogicError(f"failures = {failures} against {len(failed)} failed cases")
    return failures, [(name, verdict, detail.strip()) for name, verdict, detail in found]


def parse_reset(text):
    """Unknown outputs of the reset test; a run with no checks raises."""
    checks = figure(text, "checks")
    if checks == 0:
        raise LogicError("the reset test made no checks")
    return figure(text, "reset_unknowns"), checks


# ----------------------------------------------------------------------------
# Build and runs
# ----------------------------------------------------------------------------
def require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")


def run(command, cwd, what):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, env=clean_environment())
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise LogicError(f"{what} exited {done.returncode}:\n{output[-3000:]}")
    return output


def build_bench(folder):
    # The folder is emptied first, so every run builds from the sources.
    require("verilator", "make", "c++")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "-O2", "-Wall",
         "--top-module", "lanepll_logic", "-CFLAGS", "-O2 -std=c++17",
         "-CFLAGS", f"-I{ROOT / 'bench' / 'logic'}", "-Mdir", str(folder),
         "-o", "logic_bench", *[str(ROOT / path) for path in RTL + BENCH]],
        folder, "Verilator build of the logic bench")
    binary = folder / "logic_bench"
    if not binary.exists():
        raise LogicError("the Verilator build wrote no logic_bench")
    return binary


def build_reset(folder):
    require("iverilog", "vvp")
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset_tb.vvp"
    binary.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / path) for path in RTL + RESET]],
        folder, "Icarus build of the reset test")
    return binary


def main():
    folder = BUILD
    bench = build_bench(folder / "bench")
    output = run([str(bench)], folder, "logic bench")
    failures, cases = parse_bench(output)

    reset = build_reset(folder / "reset")
    reset_output = run(["vvp", "-n", str(reset)], folder / "reset", "reset test")
    unknowns, checks = parse_reset(reset_output)

    for name, verdict, detail in cases:
        print(f"case {name:<22} {verdict:<4} {detail}")
    print(f"reset test: {checks} output checks")
    print(f"cpu time: {sim.children_cpu():.1f} s (builds and runs)")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    sys.stdout.flush()


if __name__ == "__main__":
    sim.entry(main)
