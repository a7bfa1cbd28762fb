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

The table below gives the figures of the schematic at every corner from the
whole sign-off run of CI on a clean clone (`make test`, commit c28c4ba,
2026-12-23), which ended SIGNOFF OPEN. Nothing is extracted yet. signoff/pending
lists every row that is not met or not built, with its reason.

| Row | Figure (bench) | tt | slow | fast | Limit | Status |
|---|---|---|---|---|---|---|
| range_low | f_min_ghz (vco) | 3.579 | 3.4337 | 3.6947 | ≤ 3.9 GHz | met |
| range_high | f_max_ghz (vco) | 4.3557 | 4.2763 | 4.4284 | ≥ 4.1 GHz | met |
| band_overlap | overlap_min_pct (vco) | 41.27 | 50.65 | 44.52 | ≥ 30 % | met on the schematic bank |
| device_stress | soa_margin_v (vco) | −0.627 | −0.2384 | −0.9101 | ≥ 0 V | not met (pending) |
| iq_order | q_lag_min_deg (startup) | 89.12 | 89.02 | 89.05 | ≥ 45° | met |
| divider_speed | margin_pct (div, to 2.5 %) | 35 | 22.5 | 35 | ≥ 10 % | met |
| power | total_mw (power) | 48.87 | – | – | ≤ 90 mW | met (tt only) |
| lock_typical_*, lock_frequency | freq_error_ppm (loop, settling run) | 1.414 | 2.948 | 2.38 | ≤ 20 ppm | met |
| lock_typical_*, lock_phase | phase_drift_ps (loop, settling run) | 0.1456 | 0.5502 | 0.4394 | ≤ 5 ps | met |
| lock_typical_*, lock_count | count_errors (loop, transistor runs) | 0 | 0 | 0 | 0 | met |
| lock_typical_*, lock_sign | sign_errors (loop, transistor runs) | 0 | 0 | 0 | 0 | met |
| model_agreement | step_mismatch_pct (loop, worst of three comparisons) | 16.43 | 18.06 | 14.16 | ≤ 20 % | met |
| cold_start | lock_time_us (model, from power-up) | 24.343 | 24.343 | 24.343 | ≤ 30 us | met (model) |
| ramp_loss_of_lock | ramp_lol_flags (model) | 0 | 0 | 0 | 0 | met (model) |
| ramp_cycle_slips | ramp_slips (model) | 0 | 0 | 0 | 0 | met (model) |
| bias_wait | wait_margin_us (biasstart; the project's own row) | 1.3992 | 1.0741 | 1.7356 | ≥ 0 us | met |
| logic_bench | failures (logic) | 0 | – | – | 0 | met (no corners) |
| logic_reset | reset_unknowns (logic) | 0 | – | – | 0 | met (no corners) |

The loop's bandwidth, as the model bench prints it over the 16 bands at
N = 26 2/3 with the pump code of the loop-gain rule and the Kvco measured at the
corner (same run): unity gain 1.89 to 2.10 MHz at tt, 1.75 to 2.01 MHz at
slow and 2.01 to 2.24 MHz at fast, with at least 63.9, 62.7 and 63.4 deg of
phase margin ("lanepll loop model").

The loop figures come from the loop bench's runs ("lanepll closed-loop bench"):
freq_error_ppm and phase_drift_ps from the settling run (fitted behavioural
oscillator, behavioural divider with the div bench's delay, the other analog
blocks as transistors), count_errors and sign_errors from the +0.5 ns and
−0.5 ns step runs of the whole transistor deck, and step_mismatch_pct from the
loop model's step run in the same fitted band, the worst of its comparisons with
the settling run and with each transistor step run from that run's state. The
logic figures come from the logic bench's own behavioural loop ("lanepll
logic"). The power figure is from the power bench, pump disabled and the
modulus fixed, logic not included ("lanepll charge pump, loop filter and
power"). The vco and start-up figures are from "lanepll QVCO tuning and
start-up benches", the divider's from "lanepll multi-modulus divider". The
cold_start and ramp figures come from the loop model bench (phase-domain model
with the project's logic in d_cosim, the pump-code table of the loop-gain rule
and block values measured at the corner, "lanepll loop model", sections 4 and
5); lock_time_us is the worst of three cold starts and two end-code starts, and
ramp_lol_flags also needs the end-code lock-detection run to pass. The five
planted faults of the sign-off configuration (logic window on the rising edge,
comparator inputs swapped, divider latch loads drawn narrow, the Q core's
coupling not crossed, the bias hold switches drawn narrow) are run by the same
CI run, and all five were caught. It
took 73 minutes 12 seconds of wall time on 8 cores and 513.5 CPU minutes (datasheet, section 7).

The plots below were made by lanepll/plots.py (`make plots`) from the CI run of
commit edc92c8 (schematic).

![Tuning curves at tt](doc/plots/tuning_tt.png)
![Settling after the 0.5 ns step at tt](doc/plots/lock_tt.png)

## 3 Commands

The two commands below do all the set-up on a fresh machine (Python packages from
requirements.txt, the d_cosim libraries under build/cosim).

| Command | What it does |
|---|---|
| `make loop` | Main job: the closed loop at the typical corner (`signoff sim signoff/lanepll.toml loop --corner tt`), printing its figures |
| `make test` | Tests: unit tests, then `signoff run signoff/bank.toml` and `signoff run signoff/lanepll.toml` whole, then the pending list and the CPU of the whole sign-off run (what `.ci/run` calls) |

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
merged, that every bench simulates) and `make layout-plot` (the bank pair's picture).

## 4 Tools

The project needs, on PATH: `signoff` (the sign-off command; only a last line of
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is
on signoff/pending), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog,
OpenVAF (the loop model's oscillators), Python 3 with the packages of requirements.txt, and the IHP SG13G2 kit under
$PDK_ROOT.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file; qvco.sp, mmd.sp and lanepll.sp are the levels above the leaf blocks |
| rtl/ | The logic: registers, sequencer, band search, modulator, lock detector, tracker, synchronisers, its d_cosim wrapper |
| bench/ | Bench decks (run by hand after `make headers`), the loop model's decks and Verilog-A oscillator, the behavioural divider, the logic bench |
| lanepll/ | Bench scripts (vco, startup, div, loop, model, logic), the loop-gain model, the phase measurement, the table generator, the d_cosim build |
| tables/ | gm/ID and delay tables (generated by lanepll/tables.py) |
| signoff/ | Sign-off configuration, the locked limits, the pending list |
| doc/ | Datasheet notes, design review, design failures |
| tests/ | Unit tests; tests/cases holds the inputs the project writes |
