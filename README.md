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

The table below gives the figures of the schematic at every corner, each from
`signoff sim signoff/lanepll.toml BENCH --corner C` on 2026-12-22 on the
revision named in the bench notes (doc/). Nothing is extracted yet. The whole
`signoff run` of this release was started on a clean clone but its result is
not recorded here. signoff/pending lists every row that is not met or not
built, with its reason.

| Row | Figure (bench) | tt | slow | fast | Limit | Status |
|---|---|---|---|---|---|---|
| range_low | f_min_ghz (vco) | 3.638 | 3.492 | 3.756 | ≤ 3.9 GHz | met |
| range_high | f_max_ghz (vco) | 4.499 | 4.530 | 4.423 | ≥ 4.1 GHz | met |
| band_overlap | overlap_min_pct (vco) | 53.40 | 54.91 | 59.76 | ≥ 30 % | met on the schematic bank |
| device_stress | soa_margin_v (vco) | −0.644 | −0.090 | −0.960 | ≥ 0 V | not met (pending) |
| iq_order | q_lag_min_deg (startup) | 89.33 | 87.69 | 89.28 | ≥ 45° | met |
| divider_speed | margin_pct (div) | 30.00 | 13.75 | 36.25 | ≥ 10 % | met |
| power | total_mw (power) | 51.05 | – | – | ≤ 90 mW | met (tt only) |
| lock_typical_*, lock_frequency | freq_error_ppm (loop, settling run) | 1.474 | 1.617 | 0.927 | ≤ 20 ppm | met |
| lock_typical_*, lock_phase | phase_drift_ps (loop, settling run) | 0.248 | 0.186 | 0.144 | ≤ 5 ps | met |
| lock_typical_*, lock_count | count_errors (loop, transistor runs) | 0 | 0 | 0 | 0 | met |
| lock_typical_*, lock_sign | sign_errors (loop, transistor runs) | 0 | 0 | 0 | 0 | met |
| logic_bench | failures (logic) | 0 | – | – | 0 | met (no corners) |
| logic_reset | reset_unknowns (logic) | 0 | – | – | 0 | met (no corners) |
| model_agreement | step_mismatch_pct (loop) | 4.12 | 4.606 | 4.202 | ≤ 20 % | met (model against the settling run, 0ad2c36) |
| cold_start | lock_time_us (model) | 22.636 | 22.636 | 22.636 | ≤ 30 us | met (model) |
| ramp_loss_of_lock | ramp_lol_flags (model) | 0 | 0 | 0 | 0 | met (model) |
| ramp_cycle_slips | ramp_slips (model) | 0 | 0 | 0 | 0 | met (model) |

The loop figures come from the loop bench's two runs ("lanepll closed-loop
bench"): freq_error_ppm and phase_drift_ps from the settling run (fitted
behavioural oscillator, behavioural divider with the div bench's delay, the
other analog blocks as transistors), count_errors and sign_errors from the
+0.5 ns and −0.5 ns step runs of the whole transistor deck. The loop rows above
were run on the one-cell divider; the two-cell divider (div rows) came after
them. The logic figures come from the logic bench's own behavioural loop
("lanepll logic"). The power figure is from the power bench, pump disabled and
the modulus fixed, logic not included ("lanepll charge pump, loop filter and
power"). The vco and start-up figures are from "lanepll QVCO tuning and
start-up benches", the divider's from "lanepll divider". The cold_start and ramp
figures come from the loop model bench (phase-domain model with the project's
logic in d_cosim and block values measured at the corner, "lanepll loop model",
section 5).

The plots below were made by `make plots` (lanepll/plots.py) from the CI run of
the previous release and were not regenerated.

![Tuning curves at tt](doc/plots/tuning_tt.png)
![Settling after the 0.5 ns step at tt](doc/plots/lock_tt.png)

## 3 Commands

The two commands below do all the set-up on a fresh machine (Python packages from
requirements.txt, the d_cosim libraries under build/cosim).

| Command | What it does |
|---|---|
| `make loop` | Main job: the closed loop at the typical corner (`signoff sim signoff/lanepll.toml loop --corner tt`), printing its figures |
| `make test` | Tests: unit tests, then `signoff run signoff/lanepll.toml` whole, then the pending list (what `.ci/run` calls) |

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
