# ----------------------------------------------------------------------------
# test_bank.py: bank configuration corners and layout sizes
# ----------------------------------------------------------------------------
import importlib.util
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def corners(path):
    return tomllib.loads((ROOT / path).read_text())["corner"]


def drawing():
    spec = importlib.util.spec_from_file_location("bank_drawing", ROOT / "layout" / "bank.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bank_corners_equal_the_locked_corners():
    assert corners("signoff/bank.toml") == corners("signoff/lanepll.limits.toml")


def test_drawing_reads_every_bank_device_from_the_schematic():
    sizes = drawing().sizes()
    assert sizes["xcfix"] == {"w": 16.5, "l": 16.5}
    assert sizes["xs3"] == {"w": 704.0, "l": 0.13, "ng": 352.0}
    assert sizes["xrx0"] == {"w": 0.5, "l": 40.0}
    assert len(sizes) == 29


def test_drawing_snaps_to_the_kit_grid():
    snap = drawing().snap
    assert snap(0.1234) == 0.125
    assert snap(-11.627) == -11.625


# ----------------------------------------------------------------------------
# Merged extraction
# ----------------------------------------------------------------------------
def merged():
    spec = importlib.util.spec_from_file_location("bank_merge", ROOT / "layout" / "merge.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.merge((ROOT / "tests" / "cases" / "bank" / "extracted.spice").read_text())


def test_merge_joins_equal_fingers_in_either_orientation():
    text, before, after = merged()
    assert (before, after) == (5, 3)
    devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert [words[-1] for words in devices] == ["m=3", "m=1", "m=1"]


def test_merge_keeps_every_other_line():
    text, _, _ = merged()
    assert "X5 a x0 vss cap_rfcmim l=7.9u w=7.9u wfeed=2u" in text
    assert "Cw0 x0 y0 2.79e-15" in text


def test_vco_walk_finds_the_switches_of_the_merged_bank():
    from lanepll import vco
    text, _, _ = merged()
    cells = vco.subcircuits(vco.logical_lines(text))
    rated = {"sg13_lv_nmos": {"type": 1}}
    devices = vco.transistors(cells, rated, "bank", "xvco.xbanki", ("ip", "in", "b0", "0"))
    switches = vco.switches(devices)
    assert [(name, pins, bit) for name, _, pins, bit in switches] == [
        ("xvco.xbanki.xm1", ("xvco.xbanki.x0", "b0", "xvco.xbanki.y0", "0"), 0),
        ("xvco.xbanki.xm2", ("xvco.xbanki.y0", "b0", "xvco.xbanki.x0", "0"), 0)]
