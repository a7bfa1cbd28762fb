# ----------------------------------------------------------------------------
# test_rtl.py: modulator and divider testbenches, d_cosim runs
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from lanepll import cosim, logic

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "tests" / "rtl"
PATTERN = ROOT / "tests" / "cases" / "mash_pattern.txt"
MEASURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)
LOAD_FAILED = re.compile(r"Cannot open shared library|failed to load|^\s*Error", re.M)


def require(tool):
    # A missing simulator must fail the run, never skip it.
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def icarus(folder, name, sources, defines=(), plusargs=()):
    require("iverilog")
    require("vvp")
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *defines,
                               *[str(source) for source in sources]],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "FAIL" not in output, output
    assert f"PASS {name}" in output, output
    return output


def library(name):
    path = cosim.OUTPUT / f"{name}.so"
    if not path.exists():
        top, sources, parameters = cosim.LIBRARIES[name]
        cosim.build(name, top, sources, parameters)
    return path


def ngspice(deck, folder, cwd):
    require("ngspice")
    path = folder / "deck.cir"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=cwd)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not LOAD_FAILED.search(output), output
    return {name: float(value) for name, value in MEASURE.findall(output)}


# ----------------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------------
def test_mash(tmp_path):
    pattern = tmp_path / "pattern.txt"
    sequence = tmp_path / "sequence.txt"
    icarus(tmp_path, "mash_tb", [ROOT / "rtl/mash.sv", ROOT / "rtl/loop_logic.sv", RTL / "mash_tb.sv"],
           plusargs=[f"+pattern={pattern}", f"+sequence={sequence}"])

    # committed pattern must be what the RTL gives today
    assert pattern.read_text() == PATTERN.read_text(), "tests/cases/mash_pattern.txt is stale"

    # third-order shaping: about 60 dB a decade at low frequency
    moduli = numpy.loadtxt(sequence)[8:8 + 2 ** 15]
    error = moduli - moduli.mean()
    power = numpy.abs(numpy.fft.rfft(error * numpy.hanning(error.size))) ** 2
    frequency = numpy.arange(power.size) / error.size

    def band(low, high):
        return 10 * numpy.log10(power[(frequency >= low) & (frequency < high)].mean())

    slope = band(0.1, 0.2) - band(0.01, 0.02)
    assert slope > 50, f"shaping slope {slope:.1f} dB a decade"
    assert band(0.4, 0.5) - band(0.001, 0.002) > 100


def test_lint():
    require("verilator")
    for top, sources in (("loop_logic", ["rtl/mash.sv", "rtl/loop_logic.sv"]),
                         ("behav_div", ["rtl/mash.sv", "rtl/loop_logic.sv", "bench/behav_div.sv"])):
        done = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-PINCONNECTEMPTY", "-Wno-UNUSEDSIGNAL",
                               "--top-module", top, *sources], capture_output=True, text=True, cwd=ROOT)
        assert done.returncode == 0, done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Logic top
# ----------------------------------------------------------------------------
def test_logic_synthesis(tmp_path):
    require("yosys")
    script = f"read_slang {' '.join(logic.RTL)}; synth -top lanepll_logic; check -assert; stat"
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=ROOT)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-4000:]
    assert "=== lanepll_logic ===" in output, output[-4000:]
    assert not re.search(r"^ERROR", output, re.M), output[-4000:]


def test_search_retries_and_sticky_loss(tmp_path):
    # Failed searches use every try before cal_fail; STATUS[3] holds a loss
    # until a write of 1 clears it, and a loss in the clearing cycle wins.
    icarus(tmp_path, "status_tb", [ROOT / "rtl/regs.sv", ROOT / "rtl/sequencer.sv", RTL / "status_tb.sv"])


# Reset ratios of the d_cosim libraries: 26.0, 26 2/3 and 27.33
@pytest.mark.parametrize("n_int, fraction", [(26, 0), (26, 11184811), (27, 5536481)])
def test_logic_lint(n_int, fraction):
    require("verilator")
    # The top takes sized values, the wrapper the plain integers of a d_cosim build.
    for top, sources, values in (("lanepll_logic", logic.RTL, (f"5'd{n_int}", f"24'd{fraction}")),
                                 ("lanepll_logic_cosim", logic.COSIM, (n_int, fraction))):
        done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top,
                               f"-GN_INT_RESET={values[0]}", f"-GFRACTION_RESET={values[1]}", *sources],
                              capture_output=True, text=True, cwd=ROOT)
        assert done.returncode == 0, done.stdout + done.stderr
        assert "%Warning" not in done.stdout + done.stderr


def test_logic_lint_with_a_pump_table():
    require("verilator")
    low, high = cosim.table_halves([7, 6, 5, 4, 3, 2, 1, 0, 1, 2, 3, 4, 5, 6, 7, 7])
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "lanepll_logic_cosim",
                           "-GN_INT_RESET=27", "-GFRACTION_RESET=5536481", f"-GICP_LOW_RESET={low}",
                           f"-GICP_HIGH_RESET={high}", *logic.COSIM], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stdout + done.stderr


def test_pump_table_halves_and_names():
    table = [4] * 16
    assert cosim.table_halves(table) == (0o44444444, 0o44444444)
    table = [1] + [0] * 15
    assert cosim.table_halves(table) == (1, 0)
    table = [0] * 8 + [7] + [0] * 7
    assert cosim.table_halves(table) == (0, 7)
    assert cosim.table_tag([4] * 15 + [7]) == "t" + "4" * 15 + "7"
    names = cosim.logic_libraries(table=[5] * 16)
    assert sorted(names) == sorted(f"logic_{name}_t{'5' * 16}" for name in cosim.LOGIC_N)
    assert "-GICP_LOW_RESET=11983725" in names[f"logic_n26_t{'5' * 16}"][2]
    for bad in ([4] * 15, [4] * 15 + [8], [4] * 15 + [-1]):
        with pytest.raises(cosim.BuildError):
            cosim.table_halves(bad)


def test_logic_cosim_build(tmp_path):
    # The d_cosim wrapper at N = 27.33, built as the model builds it
    library = cosim.build("lanepll_logic_27_33", "lanepll_logic_cosim", logic.COSIM,
                          ["-GN_INT_RESET=27", "-GFRACTION_RESET=5536481"], tmp_path)
    assert library.exists()


# ----------------------------------------------------------------------------
# Behavioural divider
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("latency", [0, 1, 2])
def test_behav_div(tmp_path, latency):
    output = icarus(tmp_path, "behav_div_tb",
                    [ROOT / "rtl/mash.sv", ROOT / "rtl/loop_logic.sv", ROOT / "bench/behav_div.sv", RTL / "behav_div_tb.sv"],
                    defines=[f"-Pbehav_div_tb.LATENCY={latency}"])
    assert f"latency {latency}" in output


# ----------------------------------------------------------------------------
# d_cosim
# ----------------------------------------------------------------------------
def test_cosim_smoke(tmp_path):
    library("loop_logic")
    figures = ngspice((ROOT / "bench" / "cosim_smoke.cir").read_text(), tmp_path, ROOT)
    assert abs(figures["p_mean"] - 32 / 3) < 0.01, figures
    assert 7 <= figures["p_min"] and figures["p_max"] <= 15, figures


DIVIDER_DECK = """* behav_div in d_cosim at 4 GHz against 150 MHz
vref     ref      0  pulse(0 1.2 0 150p 150p 3.1833n 6.6667n)
vreset   reset_n  0  pwl(0 0 20n 0 20.1n 1.2)
vcontrol control  0  0
avco     control  dvco  vco
aref     [ref reset_n]  [dref dreset_n]  to_digital
adiv     [dvco dref dreset_n]  [ddiv dp3 dp2 dp1 dp0]  divider
aout     [ddiv]  [div]  to_analog
.model vco         d_osc       (cntl_array=[0 1] freq_array=[4e9 4e9] duty_cycle=0.5 init_phase=0
+                               rise_delay=1p fall_delay=1p)
.model to_digital  adc_bridge  (in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model divider     d_cosim     (simulation="{library}" delay=1p)
.model to_analog   dac_bridge  (out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=10p t_fall=10p)
.option method=trap
.tran 10p 3u
.meas tran t_first  when v(div)=0.6 rise=10
.meas tran t_last   when v(div)=0.6 rise=410
.end
"""


def test_behav_div_cosim(tmp_path):
    figures = ngspice(DIVIDER_DECK.format(library=library("behav_div")), tmp_path, tmp_path)
    period = (figures["t_last"] - figures["t_first"]) / 400

    # 400 cycles of the modulator's running sum, a few VCO periods at most
    assert abs(period - 1 / 150e6) < 3e-12, period

    # edges of div on VCO edges: 125 ps phase, 1 ps oscillator, 1 ps
    # d_cosim and 5 ps to the bridge's midpoint
    phase = (figures["t_first"] % 250e-12)
    assert abs(phase - 132e-12) < 2e-12, phase
