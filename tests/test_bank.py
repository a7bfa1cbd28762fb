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
