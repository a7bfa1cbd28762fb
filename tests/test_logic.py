# ----------------------------------------------------------------------------
# test_logic.py: parsing of the logic bench and reset test
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from lanepll import logic, loopgain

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


def test_bench_listed_miss():
    # A listed case's premise miss counts no failure; the same miss of another case fails the parse.
    text = verdict(bench_text(), "overshoot", "MISS [premise]")
    failures, cases = logic.parse_bench(text)
    assert failures == 0
    assert [name for name, verdict, _ in cases if verdict == "MISS"] == ["overshoot"]
    with pytest.raises(logic.LogicError, match="not listed"):
        logic.parse_bench(verdict(bench_text(), "forced_slip", "MISS [premise]"))
    with pytest.raises(logic.LogicError, match="not listed"):
        logic.parse_bench(text, listed={})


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


# ----------------------------------------------------------------------------
# Loop values
# ----------------------------------------------------------------------------
LADDER = (logic.BIAS_NETLIST).read_text()


def ladder(tmp_path, text):
    path = tmp_path / "bias.sp"
    path.write_text(text)
    return path


def test_ladder_taps():
    # Twenty units with the taps 7, 10 and 13 units above vss
    assert logic.ladder_taps() == {"vlo": 0.35, "vmid": 0.5, "vhi": 0.65}


def test_ladder_one_unit_less_below_vlo(tmp_path):
    # xr20 gone and xr19 taken to vss: 19 units, vlo 6 above vss
    text = re.sub(r"^xr20 .*\n", "", LADDER, flags=re.M).replace("xr19   t2   t1 ", "xr19   t2   vss")
    taps = logic.ladder_taps(ladder(tmp_path, text))
    assert taps == pytest.approx({"vlo": 6 / 19, "vmid": 9 / 19, "vhi": 12 / 19})


def test_ladder_divider_on_a_tap(tmp_path):
    # The preset divider joins vmid with 2 um units; a divider as wide as the ladder's units would
    # leave the chain ambiguous there
    assert "xrpre1 ptop vmid" in LADDER
    assert logic.ladder_taps(ladder(tmp_path, LADDER)) == {"vlo": 0.35, "vmid": 0.5, "vhi": 0.65}
    same = LADDER.replace("xrpre1 ptop vmid    vss rppd w=2u", "xrpre1 ptop vmid    vss rppd w=1u", 1)
    assert same != LADDER
    with pytest.raises(logic.LogicError):
        logic.ladder_taps(ladder(tmp_path, same))


@pytest.mark.parametrize("change", [("xr10   t11  vmid", "xr10   t11  vmix"),
                                    ("l=7.5u", "l=15u"),
                                    ("xr20   t1   vss", "xr20   t1   t0"),
                                    (".subckt bias", ".subckt other")])
def test_ladder_garbled(tmp_path, change):
    with pytest.raises(logic.LogicError):
        logic.ladder_taps(ladder(tmp_path, LADDER.replace(*change, 1)))


def test_pump_rule_follows_loopgain():
    bounds, codes = logic.pump_rule()
    assert bounds == sorted(bounds) and len(codes) == len(bounds) + 1
    for kvco in (150e6, 227e6, 300e6, 400e6, 600e6, 2e9):
        assert codes[sum(kvco > bound for bound in bounds)] == loopgain.pump_code(kvco), kvco
    # (4 + k) steps of 75 uA against 142,000 A Hz/V: 355 uA at 400 MHz/V lies nearest code 1
    # (375 uA), 626 uA at the bench's 227 MHz/V nearest code 4 (600 uA)
    assert codes[sum(400e6 > bound for bound in bounds)] == 1
    assert codes[sum(227e6 > bound for bound in bounds)] == 4


def test_pump_rule_of_another_rule(monkeypatch):
    # A changed rule flows through: codes 2 and 1 split at 500 MHz/V
    monkeypatch.setattr(loopgain, "pump_code", lambda kvco: 2 if kvco < 500e6 else 1)
    bounds, codes = logic.pump_rule()
    assert codes == [2, 1]
    assert bounds[0] == pytest.approx(500e6, rel=1e-6)


def test_loop_values_at_tt():
    values = logic.loop_values()
    assert (values["vlo"], values["vmid"], values["vhi"]) == pytest.approx((0.42, 0.60, 0.78))
    filt = values["filter"]
    assert filt.r1 == pytest.approx(2.5e3, rel=0.05) and filt.c1 == pytest.approx(200e-12, rel=0.05)
    assert filt.c2 == pytest.approx(5e-12, rel=0.05) and filt.r3 == pytest.approx(2e3, rel=0.05)
    assert filt.c3_total > filt.c3
    assert values["currents"] == {code: loopgain.pump_current(code, "tt") for code in loopgain.CODES}
    # 780.2 MHz over 1 + 15 (1 - 0.4315) band spans of 0.36 V
    assert values["kvco"] == pytest.approx(227.5e6, rel=1e-3)
    assert values["top"] == pytest.approx(4.3587e9 - 0.18 * values["kvco"])


def test_band_plan_from_other_figures():
    values = logic.loop_values(typical={"f_min": 3.6e9, "f_max": 4.4e9, "overlap": 0.5})
    assert values["kvco"] == pytest.approx(0.8e9 / 8.5 / 0.36)
    assert values["top"] == pytest.approx(4.4e9 - 0.18 * values["kvco"])


def test_pump_codes_beyond_three_bits(monkeypatch):
    monkeypatch.setattr(loopgain, "CODES", range(1, 9))
    monkeypatch.setattr(loopgain, "pump_current", lambda code, corner="tt": 50e-6 * code)
    with pytest.raises(logic.LogicError, match="three bits"):
        logic.loop_values()


def test_values_header():
    values = logic.loop_values()
    text = logic.values_header(values)
    assert text.splitlines()[1].startswith("// loop_values.h:")
    assert "Generated by lanepll/logic.py" in text
    numbers = dict(re.findall(r"constexpr \w+\s+(\w+)\s*=\s*([-+.\de]+);", text))
    assert float(numbers["R1"]) == pytest.approx(values["filter"].r1, rel=1e-6)
    assert float(numbers["C3"]) == pytest.approx(values["filter"].c3_total, rel=1e-6)
    assert float(numbers["VHI"]) == pytest.approx(0.78)
    assert float(numbers["KVCO"]) == pytest.approx(values["kvco"], rel=1e-6)
    currents = re.search(r"PUMP_CURRENT\[8\] = \{(.*)\};", text).group(1).split(", ")
    # code 0 carries the base of four steps
    assert loopgain.pump_current(0) > 0
    assert float(currents[0]) == pytest.approx(loopgain.pump_current(0), rel=1e-6)
    assert float(currents[7]) == pytest.approx(loopgain.pump_current(7), rel=1e-6)
    codes = re.search(r"RULE_CODE\[\d+\]\s*=\s*\{(.*)\};", text).group(1).split(", ")
    assert [int(code) for code in codes] == logic.pump_rule()[1]
