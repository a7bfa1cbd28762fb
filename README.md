# lanepll

lanepll is a fractional-N charge-pump PLL IP on IHP SG13G2. It gives four
quadrature phases (I, Q, Ib, Qb) at 3.9 to 4.1 GHz from a 150 MHz reference, for
the half-rate receivers of the serial lanes of an SG13G2 transceiver, and runs from
1.2 V ±5 % over −40 to 125 °C. The oscillator is a series-coupled, tail-less NMOS
quadrature LC VCO: two cross-coupled cores on centre-tapped coils, each switching
device in series with a coupling device driven by the other core, and a filter coil
at each core's common source. Every analog block is a hand-written SPICE subcircuit
on the kit's devices; the modulator is SystemVerilog.

## 1 Block diagram

```
 ref 150 MHz ─► refbuf ─► pfd ─up/dn─► cp ─► lpf ──vtune──► qvco ─I,Q─► outbuf ×2 ─► I Ib Q Qb (100 fF)
  (50 Ω)          │        ▲                 │               │  │
                  │        │           vtcomp ×2 (vlo, vhi)  │  └─► divbuf (dummy load on Q)
                  │        │                                 └────► divbuf ─► div23cml ─► cml2cmos ─► div23tspc ×3
                  │        └────────── fdiv ◄── retime ×4 ◄── P[3:0] ◄──────────────────────────────┐
                  └──────────────────────────────────────────────► logic: MASH 1-1-1 (falling edge) ┘
                                                      bias: constant-gm, vbn, vlo/vmid/vhi, vbias
```

## 2 Results

The table below gives the figures of the whole sign-off run of CI on a clean
clone of commit 10e7e9a (`make test`, 2026-12-24), which ended SIGNOFF OPEN.
Every bench simulates both switched banks extracted from their layout
(capacitance only, no wiring resistance) and every other block as a schematic.
signoff/pending lists every row that is not met or not built, with its reason.

| Row | Figure (bench) | tt | slow | fast | Limit | Status |
|---|---|---|---|---|---|---|
| range_low | f_min_ghz (vco) | 3.5658 | 3.4235 | 3.6812 | ≤ 3.9 GHz | met, extracted bank |
| range_high | f_max_ghz (vco) | 4.2279 | 4.1455 | 4.3013 | ≥ 4.1 GHz | met, extracted bank |
| band_overlap | overlap_min_pct (vco) | 48.13 | 55.81 | 51.27 | ≥ 30 % | met, extracted bank |
| device_stress | soa_margin_v (vco) | −0.6127 | −0.2473 | −0.8894 | ≥ 0 V | not met (pending) |
| iq_order | q_lag_min_deg (startup) | 89.36 | 89.20 | 89.35 | ≥ 45° | met, extracted bank |
| qfirst_order | q_lag_deg (qfirst; the project's own row) | 90.01 | 89.96 | 90.02 | ≥ 45° | met, extracted bank |
| divider_speed | margin_pct (div, to 2.5 %) | 40 | 25 | 40 | ≥ 10 % | met, extracted bank |
| divider_top | wrong_cycles (divtop, at 1.2 f_vco_max; the project's own row) | 0 | 0 | 0 | 0 | met, extracted bank |
| quadrature | error_deg (quad, worst of 16 mismatch samples) | – | 1.49 | – | ≤ 3° | met, extracted bank |
| quadrature_stretch | error_deg (quad) | – | 1.49 | – | ≤ 1.5° | met (stretch, gates nothing) |
| phase_noise | l_1mhz_dbc (pn, estimate) | −119.11 | −112.58 | −122.56 | ≤ −112 dBc/Hz | met, extracted bank |
| power | total_mw (power) | 48.77 | – | – | ≤ 90 mW | met (tt only) |
| lock_typical_*, lock_frequency | freq_error_ppm (loop, settling run) | 1.862 | 3.858 | 0.09721 | ≤ 20 ppm | met |
| lock_typical_*, lock_phase | phase_drift_ps (loop, settling run) | 0.519 | 0.9498 | 0.03912 | ≤ 5 ps | met |
| lock_typical_*, lock_count | count_errors (loop, transistor runs) | 0 | 0 | 0 | 0 | met |
| lock_typical_*, lock_sign | sign_errors (loop, transistor runs) | 0 | 0 | 0 | 0 | met |
| model_agreement | step_mismatch_pct (loop, worst of three comparisons) | 19.27 | 19.85 | 16.92 | ≤ 20 % | met |
| cold_start | lock_time_us (coldstart, model from power-up) | 24.343 | 24.343 | 24.343 | ≤ 30 us | met (model) |
| ramp_loss_of_lock | ramp_lol_flags (model) | 0 | 0 | 0 | 0 | met (model) |
| ramp_cycle_slips | ramp_slips (model) | 0 | 0 | 0 | 0 | met (model) |
| bias_wait | wait_margin_us (biasstart; the project's own row) | 1.3992 | 1.0741 | 1.7356 | ≥ 0 us | met |
| bank_q_on | q_on (bank, signoff/bank.toml; the project's own row) | 76.67 | 59.84 | 91.65 | ≥ 40 | met, extracted bank (capacitance only) |
| logic_bench | failures (logic) | 0 | – | – | 0 | met (no corners) |
| logic_reset | reset_unknowns (logic) | 0 | – | – | 0 | met (no corners) |
| ref_spur, jitter, flow_* | – | – | – | – | – | not built (pending) |

The vco bench reads overlap_min_pct with trap at xmu = 0.4 and a 4 ps step,
which damps the swing and reads the tuning span of each band high, most at
slow, so the overlap figures above, the slow one most, are high.

signoff/bank.toml, run whole in the same CI run, ended SIGNOFF PASS: zero DRC
errors in the kit's deck, an LVS match of the drawn bank against its schematic,
the bank_q_on row at every corner and its layout fault caught. The bank's
figures leave out its wiring resistance, which its capacitance-only extraction
does not hold.

The loop figures come from the loop bench's runs ("lanepll closed-loop bench"):
freq_error_ppm and phase_drift_ps from the settling run (fitted behavioural
oscillator, behavioural divider with the div bench's delay, the other analog
blocks as transistors), count_errors and sign_errors from the +0.5 ns and
−0.5 ns step runs of the whole transistor deck, and step_mismatch_pct from the
loop model's step run in the same fitted band, the worst of its comparisons with
the settling run and with each transistor step run from that run's state. A
transistor run that stops on a time step too small is run again at trtol 2,
then 1; at fast the −0.5 ns run needed trtol 2. The logic figures come from the
logic bench's own behavioural loop ("lanepll logic"). The power figure is from
the power bench, pump disabled and the modulus fixed, logic not included
("lanepll charge pump, loop filter and power"). The vco, start-up and qfirst
figures are from "lanepll QVCO tuning and start-up benches", the divider's from
"lanepll multi-modulus divider", the phase noise (an estimate from the impulse
sensitivity function and .noise, cycle and pushing runs at 200 steps a cycle)
from "lanepll QVCO phase-noise bench". The cold_start figure comes from the
coldstart bench ("lanepll cold-start bench"), the ramp figures from the loop
model bench ("lanepll loop model"): both run the phase-domain model with the
project's logic in d_cosim, the pump-code table of the loop-gain rule and block
values measured at the corner. lock_time_us is the worst of three cold starts
and two end-code starts.

The five planted faults of the sign-off configuration were caught in the same
run, each on a short row: the logic window on the rising edge (logic_bench),
the comparator inputs swapped (cold_start), the divider latch loads drawn
narrow (divider_top, at every corner), the Q core's coupling not crossed
(qfirst_order) and the bias hold switches drawn narrow (bias_wait). The run
took 54.6 minutes of wall time on 8 cores and 368.4 CPU minutes (datasheet,
section 7), against the 178 of the budget and the 240 that a two-core machine
allows (pending, ci-cpu-budget).

The plots below were made by lanepll/plots.py (`make plots`) from the CI run of
commit 2a3b4db (schematics with both banks extracted), before the cuts of this
release, and the bank's picture by layout/plot.py (`make layout-plot`) from its
GDS.

![Tuning curves at tt](doc/plots/tuning_tt.png)
![Settling after the 0.5 ns step at tt](doc/plots/lock_tt.png)
![Phase noise by source at slow, estimate](doc/plots/pn_sources.png)
![The I and Q banks](doc/plots/bank_layout.png)

## 3 Commands

The two commands below do all the set-up on a fresh machine (Python packages from
requirements.txt, the d_cosim libraries under build/cosim).

| Command | What it does |
|---|---|
| `make loop` | Main job: the closed loop at the typical corner (`signoff sim signoff/lanepll.toml loop --corner tt`), printing its figures |
| `make test` | Tests: unit tests, then `signoff run signoff/bank.toml` and `signoff run signoff/lanepll.toml` whole, then the pending list and the CPU table by bench, corner and fault (what `.ci/run` calls) |

The Makefile limits the ngspice runs on the machine to one a core
(LANEPLL_SLOTS, from `nproc`), over every bench, corner and fault copy that
signoff runs side by side, and lets the loop bench's settling and transistor
runs and the model's runs take a free core first (LANEPLL_FIRST).

Other targets: `make vco`, `make startup` and `make logic` (one bench at tt),
`make headers CORNER=slow` and `make deck BENCH=div CORNER=slow` (a bench deck run
by hand), `make model CORNER=tt` (the loop model by hand), `make tables` (gm/ID and
delay tables), `make svaricap` (the kit's accumulation varactor at 125 °C),
`make slice` (the 20 ns whole-transistor timing slice at slow) and
`make settle-transistors` (the whole-transistor settling run, hours a corner),
`make layout` (the bank's GDS), `make extract` (its extraction, with parallel fingers
merged, that every bench simulates), `make layout-plot` (the bank pair's picture),
`make pn CORNER=slow` (the phase-noise bench at one corner) and `make pn-plot CORNER=slow`
(its plot of phase noise by source).

## 4 Tools

The project needs, on PATH: `signoff` (the sign-off command; only a last line of
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is
on signoff/pending), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog,
OpenVAF (the loop model's oscillators), Python 3 with the packages of requirements.txt, and the IHP SG13G2 kit under
$PDK_ROOT.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file; qvco.sp, mmd.sp and lanepll.sp are the levels above the leaf blocks, wires.sp the top level's estimated wire loads |
| layout/ | The bank's gdstk drawing, the merge of its extracted fingers and its picture |
| rtl/ | The logic: registers, sequencer, band search, modulator, lock detector, tracker, synchronisers, its d_cosim wrapper |
| bench/ | Bench decks (run by hand after `make headers`), the loop model's decks and Verilog-A oscillator, the behavioural divider, the logic bench |
| lanepll/ | Bench scripts (vco, startup, div, quad, pn, loop, model, logic), the loop-gain model, the phase measurement, the table generator, the d_cosim build |
| tables/ | gm/ID and delay tables (generated by lanepll/tables.py) |
| signoff/ | Sign-off configurations (lanepll.toml for the IP, bank.toml for the drawn bank), the locked limits, the pending list |
| doc/ | Datasheet notes, design review, design failures |
| tests/ | Unit tests; tests/cases holds the inputs the project writes |
