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
clone of commit 2a3b4db (`make test`, 2026-12-23), the first in which every
bench simulates both switched banks extracted from their layout (capacitance
only) and every other block as a schematic. That run's spec check ended with
two errors, both at fast: the −0.5 ns transistor step run of the loop bench
stopped on a time step too small, and the pn bench's kick linearity check
failed. The loop rows at fast and the phase noise at fast therefore have no
figure from it, and the run was stopped in its faults check. A transistor run
that stops this way is now run again at trtol 1, a repair that came after that
run and was checked by a hand run only (below the table). The phase noise at
fast stays without a figure and is on signoff/pending, which lists every row
that is not met or not built, with its reason.

| Row | Figure (bench) | tt | slow | fast | Limit | Status |
|---|---|---|---|---|---|---|
| range_low | f_min_ghz (vco) | 3.5672 | 3.4227 | 3.6817 | ≤ 3.9 GHz | met, extracted bank |
| range_high | f_max_ghz (vco) | 4.228 | 4.1462 | 4.3015 | ≥ 4.1 GHz | met, extracted bank |
| band_overlap | overlap_min_pct (vco) | 48.07 | 55.43 | 51.18 | ≥ 30 % | met, extracted bank |
| device_stress | soa_margin_v (vco) | −0.6203 | −0.2231 | −0.9103 | ≥ 0 V | not met (pending) |
| iq_order | q_lag_min_deg (startup) | 89.38 | 89.04 | 89.36 | ≥ 45° | met |
| divider_speed | margin_pct (div, to 2.5 %) | 40 | 25 | 40 | ≥ 10 % | met |
| quadrature | error_deg (quad, worst of 16 mismatch samples) | – | 1.469 | – | ≤ 3° | met, extracted bank |
| quadrature_stretch | error_deg (quad) | – | 1.469 | – | ≤ 1.5° | met (stretch, gates nothing) |
| phase_noise | l_1mhz_dbc (pn, estimate) | −117.67 | −111.13 | no figure | ≤ −112 dBc/Hz | not met at slow (pending) |
| power | total_mw (power) | 48.79 | – | – | ≤ 90 mW | met (tt only) |
| lock_typical_*, lock_frequency | freq_error_ppm (loop, settling run) | 3.944 | 2.859 | no figure | ≤ 20 ppm | met at tt and slow |
| lock_typical_*, lock_phase | phase_drift_ps (loop, settling run) | 0.7268 | 0.598 | no figure | ≤ 5 ps | met at tt and slow |
| lock_typical_*, lock_count | count_errors (loop, transistor runs) | 0 | 0 | no figure | 0 | met at tt and slow |
| lock_typical_*, lock_sign | sign_errors (loop, transistor runs) | 0 | 0 | no figure | 0 | met at tt and slow |
| model_agreement | step_mismatch_pct (loop, worst of three comparisons) | 19.21 | 19.71 | no figure | ≤ 20 % | met at tt and slow |
| cold_start | lock_time_us (model, from power-up) | 24.343 | 24.343 | 24.343 | ≤ 30 us | met (model) |
| ramp_loss_of_lock | ramp_lol_flags (model) | 0 | 0 | 0 | 0 | met (model) |
| ramp_cycle_slips | ramp_slips (model) | 0 | 0 | 0 | 0 | met (model) |
| bias_wait | wait_margin_us (biasstart; the project's own row) | 1.3992 | 1.0741 | 1.7356 | ≥ 0 us | met |
| bank_q_on | q_on (bank, signoff/bank.toml; the project's own row) | 76.67 | 59.84 | 91.65 | ≥ 40 | met, extracted bank |
| logic_bench | failures (logic) | 0 | – | – | 0 | met (no corners) |
| logic_reset | reset_unknowns (logic) | 0 | – | – | 0 | met (no corners) |

signoff/bank.toml, run whole in the same CI run, ended SIGNOFF PASS: zero DRC
errors in the kit's deck, an LVS match of the drawn bank against its schematic,
the bank_q_on row at every corner and its layout fault caught. The quad and pn
figures depend on the extracted bank, and so do the vco, start-up, loop and
model figures, since the QVCO is in all of them.

The −0.5 ns transistor step run at fast of that CI run, which stopped at 58.7 ns
on a time step too small at trtol 3, ran to its end by hand from the same deck
at trtol 1 (1,574 s of CPU) and at trtol 2, with the same retimed codes in all
17 divider cycles ("lanepll closed-loop bench", section 3). The loop bench now
runs such a run again at trtol 1; it has not been run whole at fast since, so
the loop rows at fast have no figure from this release's bank.

The loop's bandwidth, as the model bench prints it over the 16 bands at
N = 26 2/3 with the pump code of the loop-gain rule and the Kvco measured at the
corner (same CI run): unity gain 1.89 to 2.10 MHz at tt, 1.75 to 2.01 MHz at
slow and 2.02 to 2.25 MHz at fast, with at least 63.9, 62.8 and 63.3 deg of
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
coupling not crossed, the bias hold switches drawn narrow) were last run whole
in the CI run of commit c28c4ba, which caught all five; the CI run of 2a3b4db
was stopped in its faults check. The layout fault of the bank (the last strip
of each switch row left uncontacted) was caught by LVS in the CI run of
2a3b4db. In that run the unit tests, the bank's configuration and the spec check
took 64 minutes of wall time on 8 cores (spec check 3,857 s), against 73
minutes 12 seconds for the whole CI run of c28c4ba (datasheet, section 7).

The plots below were made by lanepll/plots.py (`make plots`) from the CI run of
commit 2a3b4db (schematics with both banks extracted), and the bank's picture
by layout/plot.py (`make layout-plot`) from its GDS.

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
