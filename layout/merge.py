# ----------------------------------------------------------------------------
# merge.py: extracted bank with identical parallel fingers merged
# ----------------------------------------------------------------------------
import re
import sys
from collections import Counter
from pathlib import Path

SYMMETRIC = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def logical(text):
    """Lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def key(words):
    """Nodes, model and parameters of a MOS line; drain and source are put in order
    where the device is symmetric in them (equal areas and perimeters)."""
    nodes, model = words[1:5], words[5]
    params = dict(word.split("=", 1) for word in words[6:])
    if "m" in params:
        raise SystemExit(f"{words[0]} already has m={params['m']}")
    drain, gate, source, bulk = nodes
    if params.get("ad") == params.get("as") and params.get("pd") == params.get("ps") and source < drain:
        drain, source = source, drain
    return (drain, gate, source, bulk, model, tuple(sorted(params.items())))


def merge(text):
    """The netlist with MOS devices of equal nodes and sizes written once with m, in
    first-seen order; every other line kept as it is."""
    lines = logical(text)
    counts = Counter()
    order = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and words[5] in SYMMETRIC:
            found = key(words)
            if found not in counts:
                order.append(found)
            counts[found] += 1
    out, written = [], set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and words[5] in SYMMETRIC:
            found = key(words)
            if found in written:
                continue
            written.add(found)
            drain, gate, source, bulk, model, params = found
            values = " ".join(f"{name}={value}" for name, value in params)
            out.append(f"XM{len(written)} {drain} {gate} {source} {bulk} {model} {values} m={counts[found]}")
        else:
            out.append(line)
    return "\n".join(out) + "\n", sum(counts.values()), len(order)


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise SystemExit(f"{source} not found: run signoff extract first")
    text, before, after = merge(source.read_text())
    if not re.search(r"^\.subckt\s", text, re.M) or before == 0:
        raise SystemExit(f"{source}: no subcircuit with MOS devices")
    target.write_text(text.replace("extracted by Magic", f"extracted by Magic, {before} MOS fingers merged into {after} devices", 1))
    print(f"wrote {target}: {before} MOS fingers as {after} devices")


if __name__ == "__main__":
    main()
