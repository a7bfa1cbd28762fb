# ----------------------------------------------------------------------------
# logic.py: logic bench around the loop model and reset test
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lanepll import loopgain, sim
from lanepll.cosim import clean_environment

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
BIAS_NETLIST = ROOT / "spice" / "bias.sp"
VALUES_HEADER = "loop_values.h"

# A logic run has no corner of its own, so its loop closes on the typical one.
CORNER = "tt"

# Oscillator of the vco bench at tt (lanepll overview, section 2): band 15 at
# vlo, band 0 at vhi and the least overlap of adjacent bands
VCO_TYPICAL = {"f_min": 3.5785e9, "f_max": 4.3587e9, "overlap": 0.4315}
BANDS = 16
TAPS = ("vlo", "vmid", "vhi")

# Kvco span over which the pump-code rule is tabulated for the bench
RULE_SPAN = (1e6, 1e11)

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
CASES = ("cold_26.0", "cold_26.667", "cold_27.33", "range_miss", "search_retry", "lock_impossible",
         "pump_up_dead", "pump_open", "commit_in_search", "commit_in_lock", "end_code_3.9GHz", "end_code_4.1GHz",
         "end_code_lockdet", "handover_above_vhi", "overshoot",
         "locked_windows_-700ps", "locked_windows_-200ps", "locked_windows_-100ps", "locked_windows_+0ps",
         "locked_windows_+100ps", "locked_windows_+200ps", "forced_slip", "lol_sticky", "registers",
         "band_override")

CASE_LINE = re.compile(r"^case\s+(\S+)\s+(pass|FAIL|MISS)\b(.*)$", re.M)

# Cases whose premise the design's loop no longer meets. The bench prints them as
# MISS and counts no failure; any other case printed as MISS fails the parse.
LISTED_MISSES = {
    "overshoot": "on the 2 MHz loop a bank step's overshoot stays above the vlo threshold with opposed "
                 "3 sigma comparator offsets, so the case cannot hold vtune below vlo for the filter's "
                 "16 samples (design review, finding R10)",
}
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", re.M)


class LogicError(sim.SimError):
    pass


# ----------------------------------------------------------------------------
# Loop values
# ----------------------------------------------------------------------------
def subcircuit_devices(netlist, name):
    """(instance, nodes, model) of every instance line in one .subckt of a netlist."""
    text = Path(netlist).read_text()
    block = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise LogicError(f"{netlist}: no subcircuit {name}")
    devices = []
    for line in block.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words if "=" not in word]
        if len(plain) < 3:
            raise LogicError(f"{netlist}: can't read {line.strip()!r}")
        devices.append((plain[0], plain[1:-1], plain[-1]))
    return devices


def ladder_taps(netlist=BIAS_NETLIST):
    """vlo, vmid and vhi as shares of vdd: the rppd units below each tap over the units of the whole
    ladder. The ladder is the chain of rppd through the taps, up to the first node that another
    device or a third resistor joins; at a tap, where other resistors may join (the preset
    divider on vmid), it goes on through the one resistor as wide as the last. Its units must be
    alike, within 10 % in length."""
    resistors = {}
    joined = {}
    for instance, nodes, model in subcircuit_devices(netlist, "bias"):
        if model == "rppd":
            resistors[instance] = nodes[:2]
            for node in nodes[:2]:
                joined.setdefault(node, []).append(instance)
        elif not model.startswith("cap_"):
            for node in nodes:
                joined.setdefault(node, []).append(None)

    def inner(node):
        return node in TAPS or (len(joined.get(node, [])) == 2 and None not in joined[node])

    widths = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in resistors:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            widths[words[0]] = loopgain.spice_number(params["w"])

    def walk(node, came):
        units = []
        while True:
            ahead = [instance for instance in joined[node] if instance and instance != came]
            if node in TAPS and came:
                ahead = [instance for instance in ahead if widths[instance] == widths[came]]
            if units and not inner(node) or len(ahead) != 1:
                return units, node
            came = ahead[0]
            units.append(came)
            a, b = resistors[came]
            node = b if a == node else a

    if any(len([i for i in joined.get(tap, []) if i]) < 2 for tap in TAPS):
        raise LogicError(f"{netlist}: each of {', '.join(TAPS)} must sit between two ladder resistors")
    first, second = [instance for instance in joined["vlo"] if instance]
    down, low_end = walk("vlo", second)
    up, high_end = walk("vlo", first)
    if high_end == "vss":
        down, up, low_end, high_end = up, down, high_end, low_end
    if low_end != "vss":
        raise LogicError(f"{netlist}: the ladder through vlo does not end at vss")
    chain = list(reversed(down)) + up

    lengths = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in chain:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            lengths[words[0]] = loopgain.spice_number(params["l"]) / loopgain.spice_number(params["w"])
    if max(lengths.values()) > 1.1 * min(lengths.values()):
        raise LogicError(f"{netlist}: the ladder's units differ by more than 10 %")

    # The chain runs up from vss, so a tap's first resistor is the last unit below it.
    shares = {}
    for tap in TAPS:
        below = next((index for index, instance in enumerate(chain) if tap in resistors[instance]), None)
        if below is None:
            raise LogicError(f"{netlist}: {tap} is not on the ladder's chain")
        below += 1
        shares[tap] = below / len(chain)
    if not shares["vlo"] < shares["vmid"] < shares["vhi"]:
        raise LogicError(f"{netlist}: the taps are out of order: {shares}")
    return shares


def pump_rule(span=RULE_SPAN, steps=200):
    """loopgain's pump-code rule as (bounds, codes): codes[i] holds for Kvco between bounds[i - 1] and
    bounds[i]. The table is checked against the rule at every step of a log grid over span."""
    grid = [span[0] * (span[1] / span[0]) ** (index / steps) for index in range(steps + 1)]
    codes = [loopgain.pump_code(kvco) for kvco in grid]
    bounds, table = [], [codes[0]]
    for low, high, code_low, code_high in zip(grid, grid[1:], codes, codes[1:]):
        if code_low == code_high:
            continue
        bound = math.exp(loopgain.bisect(lambda x: 1.0 if loopgain.pump_code(math.exp(x)) == code_low else -1.0,
                                         math.log(low), math.log(high)))
        bounds.append(bound)
        table.append(code_high)
    for kvco, code in zip(grid, codes):
        found = table[sum(kvco > bound for bound in bounds)]
        if found != code:
            raise LogicError(f"the pump-code rule gives code {code} at {kvco / 1e6:.1f} MHz/V, "
                             f"the table {found}")
    return bounds, table


def loop_values(corner=CORNER, typical=VCO_TYPICAL, netlist=BIAS_NETLIST):
    """Window, filter, pump, pump-code rule and band plan of the design at a corner."""
    entry = sim.corners()[corner]
    vdd = float(entry["vdd"])
    window = {tap: share * vdd for tap, share in ladder_taps(netlist).items()}
    try:
        filt = loopgain.filter_values(entry["res"], entry["cap"], entry["temp"])
        codes = list(loopgain.CODES)
        currents = {code: loopgain.pump_current(code, corner) for code in codes}
        bounds, table = pump_rule()
    except loopgain.LoopGainError as failure:
        raise LogicError(str(failure)) from None
    if min(codes) < 0 or max(codes) > 7:
        raise LogicError(f"pump codes {min(codes)} to {max(codes)} do not fit the registers' three bits")

    # Sixteen alike bands that reach from f_min to f_max with the least overlap
    span = (typical["f_max"] - typical["f_min"]) / (1 + (BANDS - 1) * (1 - typical["overlap"]))
    kvco = span / (window["vhi"] - window["vlo"])
    return {"corner": corner, "vdd": vdd, **window, "filter": filt, "currents": currents,
            "offset_ratio": loopgain.OFFSET_RATIO, "bounds": bounds, "codes": table, "kvco": kvco,
            "top": typical["f_max"] - kvco * (window["vhi"] - window["vmid"]), "overlap": typical["overlap"]}


def values_header(values):
    """Text of the bench's generated header of loop values."""
    filt = values["filter"]
    current = [values["currents"].get(code, 0.0) for code in range(8)]
    number = lambda value: f"{value:.6e}"
    listed = lambda items: ", ".join(items)
    lines = [
        "// " + "-" * 76,
        f"// {VALUES_HEADER}: design loop values of the logic bench",
        "// " + "-" * 76,
        f"// Generated by lanepll/logic.py at {values['corner']} from spice/bias.sp, spice/lpf.sp, lanepll/loopgain.py",
        "// and the vco bench's typical figures. Every logic run writes it again.",
        "#pragma once",
        "",
        f"constexpr double VDD          = {number(values['vdd'])};",
        f"constexpr double VLO          = {number(values['vlo'])};",
        f"constexpr double VMID         = {number(values['vmid'])};",
        f"constexpr double VHI          = {number(values['vhi'])};",
        "",
        f"constexpr double R1           = {number(filt.r1)};",
        f"constexpr double C1           = {number(filt.c1)};",
        f"constexpr double C2           = {number(filt.c2)};",
        f"constexpr double R3           = {number(filt.r3)};",
        f"constexpr double C3           = {number(filt.c3_total)};",
        "",
        f"constexpr double PUMP_CURRENT[8] = {{{listed(number(value) for value in current)}}};",
        f"constexpr double OFFSET_RATIO = {number(values['offset_ratio'])};",
        f"constexpr int    RULE_BOUNDS  = {len(values['bounds'])};",
        f"constexpr double RULE_KVCO[{max(1, len(values['bounds']))}] = "
        f"{{{listed(number(value) for value in values['bounds']) or '0.0'}}};",
        f"constexpr int    RULE_CODE[{len(values['codes'])}]  = {{{listed(str(code) for code in values['codes'])}}};",
        "",
        f"constexpr double KVCO         = {number(values['kvco'])};",
        f"constexpr double BAND_TOP     = {number(values['top'])};",
        f"constexpr double OVERLAP      = {number(values['overlap'])};",
    ]
    return "\n".join(lines) + "\n"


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


def parse_bench(text, cases=CASES, listed=LISTED_MISSES):
    """Failures and the case lines of the bench; a missing, repeated or unknown case raises, and so
    does a miss of a case that is not listed."""
    failures = figure(text, "failures")
    found = CASE_LINE.findall(text)
    names = [name for name, _, _ in found]
    if names != list(cases):
        missing = [name for name in cases if name not in names]
        extra = [name for name in names if name not in cases]
        raise LogicError(f"case lines do not match the bench's cases (missing {missing}, extra {extra}, "
                         f"{len(names)} lines)")
    unlisted = [name for name, verdict, _ in found if verdict == "MISS" and name not in listed]
    if unlisted:
        raise LogicError(f"cases {unlisted} printed a miss but are not listed misses")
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


def build_bench(folder, values):
    # The folder is emptied first, so every run builds from the sources.
    require("verilator", "make", "c++")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / VALUES_HEADER).write_text(values_header(values))
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "-O2", "-Wall",
         "--top-module", "lanepll_logic", "-CFLAGS", "-O2 -std=c++17",
         "-CFLAGS", f"-I{ROOT / 'bench' / 'logic'}", "-CFLAGS", f"-I{folder}", "-Mdir", str(folder),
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
    values = loop_values()
    bench = build_bench(folder / "bench", values)
    output = run([str(bench)], folder, "logic bench")
    failures, cases = parse_bench(output)

    reset = build_reset(folder / "reset")
    reset_output = run(["vvp", "-n", str(reset)], folder / "reset", "reset test")
    unknowns, checks = parse_reset(reset_output)

    for name, verdict, detail in cases:
        print(f"case {name:<22} {verdict:<4} {detail}")
        if verdict == "MISS":
            print(f"note: listed miss of case {name}, not counted in failures: {LISTED_MISSES[name]}")
    filt = values["filter"]
    print(f"loop values at {values['corner']}: window {values['vlo']:.3f} / {values['vmid']:.3f} / {values['vhi']:.3f} V, "
          f"R1 {filt.r1 / 1e3:.3f} kohm, C1 {filt.c1 * 1e12:.1f} pF, C2 {filt.c2 * 1e12:.2f} pF, "
          f"R3 {filt.r3 / 1e3:.3f} kohm, C3 {filt.c3_total * 1e12:.2f} pF with its load, "
          f"Kvco {values['kvco'] / 1e6:.1f} MHz/V, band 0 at {values['top'] / 1e9:.4f} GHz")
    print(f"reset test: {checks} output checks")
    print(f"cpu time: {sim.children_cpu():.1f} s (builds and runs)")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    sys.stdout.flush()


if __name__ == "__main__":
    sim.entry(main)
