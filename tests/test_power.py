# ----------------------------------------------------------------------------
# test_power.py: power bench instances against the top level
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def instances(path, start=None, end=None):
    """Instance name -> (nodes and subcircuit or device) of every x line in path, or between
    the .subckt and .ends lines of one subcircuit."""
    found = {}
    inside = start is None
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if start is not None and words[0].lower() == ".subckt" and words[1] == start:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0].lower().startswith("x"):
            found[words[0].lower()] = words[1:]
    if not found:
        raise ValueError(f"{path}: no instances")
    return found


def top_as_bench(words, name):
    """A top-level instance as the power bench writes it: vss on 0 and vdd on the block's own supply."""
    return [("0" if word == "vss" else f"vdd_{name[1:]}" if word == "vdd" else word) for word in words]


def test_power_bench_instantiates_the_top_level():
    top = instances(ROOT / "spice" / "lanepll.sp", start="lanepll")
    bench = instances(ROOT / "bench" / "power.cir")
    for name, words in top.items():
        assert name in bench, name
        assert bench[name] == top_as_bench(words, name), name


def test_top_as_bench_catches_a_moved_net():
    top = {"xcp": ["up", "dn", "upb", "dnb", "pump_en", "ic0", "ic1", "ic2", "vcp", "ibp", "vdd", "vss", "cp"]}
    bench = {"xcp": ["up", "dn", "upb", "dnb", "pump_en", "ic0", "ic1", "ic2", "vtune", "ibp", "vdd_cp", "0", "cp"]}
    assert bench["xcp"] != top_as_bench(top["xcp"], "xcp")
    bench["xcp"][8] = "vcp"
    assert bench["xcp"] == top_as_bench(top["xcp"], "xcp")


def test_instances_of_empty_file_raise(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* nothing\n")
    with pytest.raises(ValueError):
        instances(path)
