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
whole sign-off run of CI on a clean clone (`make test`, commit 0046b0d,
2026-12-23), which ended SIGNOFF OPEN. Nothing is extracted yet. signoff/pending
lists every row that is not met or not built, with its reason.

| Row | Figure (bench) | tt | slow | fast | Limit | Status |
|---|---|---|---|---|---|---|
| range_low | f_min_ghz (vco) | 3.5785 | 3.4333 | 3.6940 | ≤ 3.9 GHz | met |
| range_high | f_max_ghz (vco) | 4.3587 | 4.2796 | 4.4313 | ≥ 4.1 GHz | met |
| band_overlap | overlap_min_pct (vco) | 43.15 | 51.34 | 46.47 | ≥ 30 % | met on the schematic bank |
| device_stress | soa_margin_v (vco) | −0.6312 | −0.2429 | −0.9190 | ≥ 0 V | not met (pending) |
| iq_order | q_lag_min_deg (startup) | 90.00 | 89.77 | 90.01 | ≥ 45° | met |
| divider_speed | margin_pct (div, to 2.5 %) | 35.00 | 22.50 | 35.00 | ≥ 10 % | met |
| power | total_mw (power) | 47.95 | – | – | ≤ 90 mW | met (tt only) |
| lock_typical_*, lock_frequency | freq_error_ppm (loop, settling run) | 0.548 | 2.231 | 0.4477 | ≤ 20 ppm | met |
| lock_typical_*, lock_phase | phase_drift_ps (loop, settling run) | 0.2222 | 0.3426 | 0.08223 | ≤ 5 ps | met |
| lock_typical_*, lock_count | count_errors (loop, transistor runs) | 0 | 0 | 0 | 0 | met |
| lock_typical_*, lock_sign | sign_errors (loop, transistor runs) | 0 | 0 | 0 | 0 | met |
| model_agreement | step_mismatch_pct (loop, model against settling run) | 4.379 | 4.523 | 4.486 | ≤ 20 % | met |
| cold_start | lock_time_us (model) | 22.636 | 22.636 | 22.636 | ≤ 30 us | met (model) |
| ramp_loss_of_lock | ramp_lol_flags (model) | 0 | 0 | 0 | 0 | met (model) |
| ramp_cycle_slips | ramp_slips (model) | 0 | 0 | 0 | 0 | met (model) |
| logic_bench | failures (logic) | 0 | – | – | 0 | met (no corners) |
| logic_reset | reset_unknowns (logic) | 0 | – | – | 0 | met (no corners) |

The loop figures come from the loop bench's runs ("lanepll closed-loop bench"):
freq_error_ppm and phase_drift_ps from the settling run (fitted behavioural
oscillator, behavioural divider with the div bench's delay, the other analog
blocks as transistors), count_errors and sign_errors from the +0.5 ns and
−0.5 ns step runs of the whole transistor deck, and step_mismatch_pct from the
loop model's step run in the same fitted band against the settling run. The
logic figures come from the logic bench's own behavioural loop ("lanepll
logic"). The power figure is from the power bench, pump disabled and the
modulus fixed, logic not included ("lanepll charge pump, loop filter and
power"). The vco and start-up figures are from "lanepll QVCO tuning and
start-up benches", the divider's from "lanepll multi-modulus divider". The
cold_start and ramp figures come from the loop model bench (phase-domain model
with the project's logic in d_cosim, the pump-code table of the loop-gain rule
and block values measured at the corner, "lanepll loop model", sections 4 and
5); lock_time_us is the worst of three cold starts and two end-code starts, and
ramp_lol_flags also needs the end-code lock-detection run to pass. The four
planted faults of the sign-off configuration (logic window on the rising edge,
comparator inputs swapped, divider latch loads drawn narrow, the Q core's
coupling not crossed) are run by the same CI run, and all four were caught. It
took 56 minutes 11 seconds of wall time on 8 cores (datasheet, section 7).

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
| `make test` | Tests: unit tests, then `signoff run signoff/lanepll.toml` whole, then the pending list and the CPU of the whole sign-off run (what `.ci/run` calls) |

The Makefile limits the ngspice runs on the machine to one a core
(LANEPLL_SLOTS, from `nproc`), over every bench, corner and fault copy that
signoff runs side by side, and lets the loop bench's settling and transistor
runs and the model's runs take a free core first (LANEPLL_FIRST).

Other targets: `make vco`, `make startup` and `make logic` (one bench at tt),
`make headers CORNER=slow` and `make deck BENCH=div CORNER=slow` (a bench deck run
by hand), `make model CORNER=tt` (the loop model by hand), `make tables` (gm/ID and
delay tables), `make svaricap` (the kit's accumulation varactor at 125 °C),
`make slice` (the 20 ns whole-transistor timing slice at slow) and
`make settle-transistors` (the whole-transistor settling run, hours a corner).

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
