# ----------------------------------------------------------------------------
# test_cpu.py: CPU table of a sign-off run
# ----------------------------------------------------------------------------
import json

import pytest

from lanepll import cpu


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def command_run(folder, seconds):
    write(folder / "command.log", f"note: a run\nfigure = 1\nbench cpu: {seconds} s (its own process)\n")


def deck_run(folder, ngspice, post=None):
    write(folder / "run.log", f"x = 1\nTotal elapsed time (seconds) = 999 \nngspice cpu: {ngspice} s\n")
    if post is not None:
        write(folder / "post.log", f"bench cpu: {post} s (its own process)\n")


def report(path, seconds):
    write(path, json.dumps({"checks": {name: {"seconds": value} for name, value in seconds.items()}}))


def build_tree(root):
    spec = root / "signoff" / "lanepll" / "spec"
    command_run(spec / "loop" / "tt", 100.0)
    command_run(spec / "loop" / "slow", 250.5)
    command_run(spec / "loop" / "fast", 90.0)
    deck_run(spec / "quad" / "slow_sample_1", 20.0, 0.5)
    deck_run(spec / "quad" / "slow_sample_2", 30.0, 0.5)
    command_run(spec / "logic" / "tt", 15.0)
    faults = root / "signoff" / "lanepll" / "faults"
    command_run(faults / "swapped" / "run" / "spec" / "coldstart" / "tt", 10.0)
    command_run(faults / "swapped" / "run" / "spec" / "coldstart" / "fast", 12.0)
    write(faults / "clean-spec" / "run.log", "")
    report(root / "signoff" / "lanepll" / "report.json", {"lock": 1.0, "spec": 300.0, "faults": 40.0})
    report(root / "signoff" / "bank" / "report.json", {"drc": 20.0, "lvs": 30.0, "spec": 25.0})
    write(root / "unit.time", "cpu 40.0 3.0 wall 45.0\n")
    write(root / "bank.time", "cpu 50.0 10.0 wall 31.0\n")
    write(root / "lanepll.time", "cpu 600.0 30.0 wall 341.0\n")
    return root


def test_benches_by_corner(tmp_path):
    found = cpu.summary(build_tree(tmp_path))
    assert found["benches"]["loop"] == {"tt": 100.0, "slow": 250.5, "fast": 90.0}
    assert found["benches"]["quad"] == {"slow": 51.0}
    assert found["benches"]["logic"] == {"tt": 15.0}


def test_faults_and_totals(tmp_path):
    found = cpu.summary(build_tree(tmp_path))
    assert found["faults"] == {"swapped": 22.0}
    assert found["unit"] == 43.0 and found["bank"] == 60.0 and found["lanepll"] == 630.0
    # checks side by side, then the faults check alone
    assert found["walls"]["lanepll"] == 340.0
    assert found["walls"]["bank"] == 30.0


def test_render_sums(tmp_path):
    text = cpu.render(cpu.summary(build_tree(tmp_path)))
    assert "CPU of the whole test run: 12.2 minutes" in text
    assert "wall time: unit tests 0.8, bank 0.5, lanepll 5.7, 6.9 minutes in all" in text
    line = next(line for line in text.splitlines() if line.startswith("loop"))
    assert line.split() == ["loop", "100", "250", "90", "440"]
    assert next(line for line in text.splitlines() if line.startswith("fault swapped")).split()[-1] == "22"


def test_last_cpu_line_counts(tmp_path):
    folder = tmp_path / "run"
    write(folder / "command.log", "bench cpu: 5.0 s (first)\nbench cpu: 7.5 s (last)\n")
    assert cpu.run_seconds(folder) == 7.5


@pytest.mark.parametrize("text", ["figure = 1\n", "bench cpu: s\n", ""])
def test_missing_cpu_line_fails(tmp_path, text):
    write(tmp_path / "run" / "command.log", text)
    with pytest.raises(cpu.CpuError):
        cpu.run_seconds(tmp_path / "run")


def test_deck_without_cpu_line_fails(tmp_path):
    write(tmp_path / "run" / "run.log", "x = 1\nTotal elapsed time (seconds) = 3.0 \n")
    with pytest.raises(cpu.CpuError):
        cpu.run_seconds(tmp_path / "run")


def test_empty_folder_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(cpu.CpuError):
        cpu.run_seconds(tmp_path / "run")


def test_unknown_corner_fails(tmp_path):
    command_run(tmp_path / "spec" / "loop" / "nokit", 1.0)
    with pytest.raises(cpu.CpuError):
        cpu.spec_table(tmp_path / "spec")


@pytest.mark.parametrize("text", ["", "cpu 1 2\n", "cpu a b wall c\n", "cpu 1 2 wall 3\ncpu 1 2 wall 3\n"])
def test_garbled_time_file_fails(tmp_path, text):
    write(tmp_path / "unit.time", text)
    with pytest.raises(cpu.CpuError):
        cpu.times(tmp_path / "unit.time")


def test_missing_report_fails(tmp_path):
    tree = build_tree(tmp_path)
    (tree / "signoff" / "bank" / "report.json").unlink()
    with pytest.raises(cpu.CpuError):
        cpu.summary(tree)


def test_garbled_report_fails(tmp_path):
    write(tmp_path / "report.json", "{\"checks\": {\"spec\": {}}}")
    with pytest.raises(cpu.CpuError):
        cpu.wall_seconds(tmp_path / "report.json")


def test_main_fails_without_runs(tmp_path, capsys):
    assert cpu.main([str(tmp_path)]) == 1
    assert "no CPU table" in capsys.readouterr().err
