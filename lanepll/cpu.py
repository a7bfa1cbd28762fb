# ----------------------------------------------------------------------------
# cpu.py: CPU table of a whole sign-off run
# ----------------------------------------------------------------------------
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
BENCH_LINE = re.compile(r"^bench cpu: ([0-9.]+) s\b", re.M)
NGSPICE_LINE = re.compile(r"^ngspice cpu: ([0-9.]+) s\b", re.M)
TIMES_LINE = re.compile(r"^cpu ([0-9.]+) ([0-9.]+) wall ([0-9.]+)$", re.M)

# signoff runs these checks one after another, after the others have ended
LAST_CHECKS = ("levels", "goals", "faults", "record")


class CpuError(RuntimeError):
    pass


def bench_line():
    """The line a command bench or post script prints last: its own CPU and its children's."""
    import resource

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return f"bench cpu: {seconds:.1f} s (its own process and every run it waited for)"


# ----------------------------------------------------------------------------
# Logs of one run folder
# ----------------------------------------------------------------------------
def run_seconds(folder):
    """CPU seconds of one bench run folder: a command bench's log, or a deck's
    ngspice log and its post script's log."""
    folder = Path(folder)
    command, deck, post = folder / "command.log", folder / "run.log", folder / "post.log"
    if command.is_file():
        return last_figure(command, BENCH_LINE)
    if not deck.is_file():
        raise CpuError(f"{folder} holds neither command.log nor run.log")
    seconds = last_figure(deck, NGSPICE_LINE)
    if post.is_file():
        seconds += last_figure(post, BENCH_LINE)
    return seconds


def last_figure(log, pattern):
    found = pattern.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise CpuError(f"{log} has no CPU line")
    return float(found[-1])


def corner_of(name):
    """Corner of a run folder's name: tt, slow_sample_3 or fast_temp=125."""
    corner = re.split(r"[_ ]", name, maxsplit=1)[0]
    if corner not in CORNERS:
        raise CpuError(f"run folder {name} names no corner")
    return corner


def spec_table(spec):
    """{bench: {corner: seconds}} over every run folder under a spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise CpuError(f"{spec} is missing")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            row = table.setdefault(bench.name, {})
            corner = corner_of(run.name)
            row[corner] = row.get(corner, 0.0) + run_seconds(run)
    return table


# ----------------------------------------------------------------------------
# Reports and the time files of the Makefile
# ----------------------------------------------------------------------------
def times(path):
    """User, system and wall seconds that /usr/bin/time wrote (the Makefile's format)."""
    found = TIMES_LINE.findall(Path(path).read_text()) if Path(path).is_file() else []
    if len(found) != 1:
        raise CpuError(f"{path} holds no time line")
    user, system, wall = (float(value) for value in found[0])
    return user + system, wall


def wall_seconds(report):
    """Wall time of a signoff run from its report: the checks that run side by side,
    then the last ones in turn."""
    try:
        checks = json.loads(Path(report).read_text())["checks"]
        first = [entry["seconds"] for name, entry in checks.items() if name not in LAST_CHECKS]
        last = [entry["seconds"] for name, entry in checks.items() if name in LAST_CHECKS]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CpuError(f"{report} can't be read: {error}") from None
    return max(first, default=0.0) + sum(last)


def fault_table(faults):
    """{fault: seconds} of each fault's reruns."""
    faults = Path(faults)
    found = {}
    if not faults.is_dir():
        return found
    for fault in sorted(path for path in faults.iterdir() if path.is_dir() and not path.name.startswith("clean-")):
        spec = fault / "run" / "spec"
        found[fault.name] = sum(sum(row.values()) for row in spec_table(spec).values()) if spec.is_dir() else 0.0
    return found


def summary(build):
    build = Path(build)
    lanepll, bank = build / "signoff" / "lanepll", build / "signoff" / "bank"
    benches = spec_table(lanepll / "spec")
    faults = fault_table(lanepll / "faults")
    unit_cpu, unit_wall = times(build / "unit.time")
    bank_cpu, _ = times(build / "bank.time")
    lanepll_cpu, _ = times(build / "lanepll.time")
    walls = {"unit tests": unit_wall, "bank": wall_seconds(bank / "report.json"),
             "lanepll": wall_seconds(lanepll / "report.json")}
    return {"benches": benches, "faults": faults, "unit": unit_cpu, "bank": bank_cpu, "lanepll": lanepll_cpu,
            "walls": walls}


def render(found):
    lines = ["CPU seconds of the sign-off run, by bench and corner (benches: their own CPU lines; decks: the",
             "ngspice process's user and system time, which the deck reads from /proc before it ends)",
             f"{'bench':<14}" + "".join(f"{corner:>9}" for corner in CORNERS) + f"{'sum':>9}"]
    bench_sum = 0.0
    for bench, row in found["benches"].items():
        total = sum(row.values())
        bench_sum += total
        lines.append(f"{bench:<14}" + "".join(f"{row[corner]:>9.0f}" if corner in row else f"{'-':>9}"
                                              for corner in CORNERS) + f"{total:>9.0f}")
    fault_sum = sum(found["faults"].values())
    lines.append(f"{'benches':<41}{bench_sum:>9.0f}")
    for fault, seconds in found["faults"].items():
        lines.append(f"{'fault ' + fault:<41}{seconds:>9.0f}")
    lines.append(f"{'faults':<41}{fault_sum:>9.0f}")
    rest = found["lanepll"] - bench_sum - fault_sum
    lines.append(f"{'signoff itself and other tools':<41}{rest:>9.0f}")
    lines.append(f"{'unit tests':<41}{found['unit']:>9.0f}")
    lines.append(f"{'bank configuration':<41}{found['bank']:>9.0f}")
    total = found["unit"] + found["bank"] + found["lanepll"]
    wall = sum(found["walls"].values())
    lines.append(f"CPU of the whole test run: {total / 60:.1f} minutes (user and system, /usr/bin/time)")
    lines.append("wall time: " + ", ".join(f"{name} {seconds / 60:.1f}" for name, seconds in found["walls"].items())
                 + f", {wall / 60:.1f} minutes in all (signoff's reports)")
    return "\n".join(lines)


def main(argv):
    build = Path(argv[0]) if argv else ROOT / "build"
    try:
        print(render(summary(build)))
    except CpuError as error:
        print(f"no CPU table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
