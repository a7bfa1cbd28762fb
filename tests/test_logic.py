# ----------------------------------------------------------------------------
# test_logic.py: parsing of the logic bench and reset test
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from lanepll import logic

CASES = Path(__file__).resolve().parent / "cases"


def bench_text():
    # A missing record must fail here, never skip.
    return (CASES / "logic_bench.txt").read_text()


def reset_text():
    return (CASES / "logic_reset.txt").read_text()


def verdict(text, name, new):
    changed, count = re.subn(rf"^(case {re.escape(name)}\s+)pass", rf"\g<1>{new}", text, flags=re.M)
    assert count == 1, name
    return changed


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
def test_bench_record():
    failures, cases = logic.parse_bench(bench_text())
    assert failures == 0
    assert [name for name, _, _ in cases] == list(logic.CASES)
    assert all(verdict == "pass" for _, verdict, _ in cases)
    assert dict((name, detail) for name, _, detail in cases)["cold_26.667"].startswith("lock ")


def test_bench_failed_checks():
    # Two failed checks in one case count as two.
    text = verdict(bench_text(), "forced_slip", "FAIL [one lol, relock]")
    text = text.replace("failures = 0", "failures = 2")
    failures, cases = logic.parse_bench(text)
    assert failures == 2
    assert [name for name, verdict, _ in cases if verdict == "FAIL"] == ["forced_slip"]


def test_bench_count_disagrees():
    text = verdict(bench_text(), "overshoot", "FAIL")
    with pytest.raises(logic.LogicError, match="failed cases"):
        logic.parse_bench(text)
    with pytest.raises(logic.LogicError, match="failed cases"):
        logic.parse_bench(bench_text().replace("failures = 0", "failures = 3"))


def test_bench_missing_case():
    # A run that stops part way leaves cases out.
    lines = [line for line in bench_text().splitlines() if not line.startswith("case band_override")]
    with pytest.raises(logic.LogicError, match="band_override"):
        logic.parse_bench("\n".join(lines))


def test_bench_repeated_case():
    text = bench_text()
    first = next(line for line in text.splitlines() if line.startswith("case range_miss"))
    with pytest.raises(logic.LogicError, match="case lines"):
        logic.parse_bench(text.replace(first, first + "\n" + first))


@pytest.mark.parametrize("figure", ["", "failures = 0\nfailures = 0", "failures = 0.5", "failures = -1",
                                    "failures = nan", "failures ="])
def test_bench_garbled_figure(figure):
    text = bench_text().replace("failures = 0", figure)
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text)


def test_bench_empty():
    with pytest.raises(logic.LogicError):
        logic.parse_bench("")


# ----------------------------------------------------------------------------
# Reset test output
# ----------------------------------------------------------------------------
def test_reset_record():
    assert logic.parse_reset(reset_text()) == (0, 820)


def test_reset_unknowns_counted():
    text = "unknown lock in reset\nunknown p in reset\nchecks = 820\nreset_unknowns = 2\n"
    assert logic.parse_reset(text) == (2, 820)


@pytest.mark.parametrize("text", ["checks = 0\nreset_unknowns = 0\n", "checks = 820\n",
                                  "reset_unknowns = 0\n", "checks = 820\nreset_unknowns = x\n", ""])
def test_reset_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)
