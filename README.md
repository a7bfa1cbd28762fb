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

The table below gives the figures of `signoff run signoff/lanepll.toml` as run by
`.ci/run` on a clean clone at commit bd88c2f, at every corner (a later commit changed only
how the start-up bench finds zero crossings and runs its pool; its tt figure was unchanged); it ended SIGNOFF OPEN. Every figure
is from the schematic: no block is drawn yet, so nothing is extracted, and the
loop model is not built yet. The limits are the specification's; signoff/pending
lists every row that is not met or not built, with its reason.

| Row | Figure (bench) | tt | slow | fast | Limit | Status |
|---|---|---|---|---|---|---|
| range_low | f_min_ghz (vco) | 3.643 | 3.497 | 3.761 | ≤ 3.9 GHz | met |
| range_high | f_max_ghz (vco) | 4.506 | 4.538 | 4.426 | ≥ 4.1 GHz | met |
| band_overlap | overlap_min_pct (vco) | 53.4 | 54.5 | 59.7 | ≥ 30 % | met on the schematic bank |
| device_stress | soa_margin_v (vco) | −0.642 | −0.095 | −0.953 | ≥ 0 V | not met (pending) |
| iq_order | q_lag_min_deg (startup) | 89.17 | 89.03 | 89.03 | ≥ 45° | met |
| lock_typical_frequency, lock_frequency | freq_error_ppm (loop, settling run) | 3.68 | 0.57 | 0.68 | ≤ 20 ppm | met |
| lock_typical_phase, lock_phase | phase_drift_ps (loop, settling run) | 0.913 | 0.049 | 0.103 | ≤ 5 ps | met |
| lock_typical_count, lock_count | count_errors (loop, transistor run) | 0 | 0 | 0 | 0 | met |
| lock_typical_sign, lock_sign | sign_errors (loop, transistor run) | 0 | 0 | 0 | 0 | met |
| model_agreement | step_mismatch_pct (loop) | – | – | – | ≤ 20 % | not built (pending) |

The loop figures come from the loop bench's two runs ("lanepll closed-loop bench", section 1):
freq_error_ppm and phase_drift_ps from the settling run (behavioural oscillator
fitted at the corner and behavioural divider, every other analog block as
transistors), count_errors and sign_errors from ten reference cycles of the
whole transistor deck started in lock with a 0.5 ns step. In that run the loop
bench chose band 7, 6 and 8 and pump code 3, 3 and 4 at tt, slow and fast from
the fitted Kvco of 291, 395 and 239 MHz/V, and the settling run's lock offset was
1.02, 1.09 and 0.78 ns. At tt the settling run also shows one divider cycle of
28 where the modulator's period-9 pattern gives 27, about 1.3 us into the run; the
loop recovers the 250 ps phase hit before the measured window, and the cause is
still open (see "lanepll closed-loop bench", section 4).
q_lag_min_deg is the least lag of Q behind I over the ten starts of the start-up
bench at each corner (supply ramps and tanks driven in the Q-first mode, at band
codes 0, 7, 8 and 15, eight of them on fixed-seed mismatch samples). The other
rows of the specification (divider speed, phase noise, quadrature, spur, power,
the model rows, jitter, the logic bench and the flow) are not built yet.

The plots below were made by `make plots` (lanepll/plots.py) from that run:
doc/plots/tuning_tt.png, tuning_slow.png and tuning_fast.png (all 16 bands of the
vco bench) and doc/plots/lock_tt.png (the settling run at tt).

![Tuning curves at tt](doc/plots/tuning_tt.png)
![Settling after the 0.5 ns step at tt](doc/plots/lock_tt.png)

## 3 Commands

The two commands below do all the set-up on a fresh machine (Python packages from
requirements.txt, the d_cosim libraries under build/cosim).

| Command | What it does |
|---|---|
| `make loop` | Main job: the closed loop at the typical corner (`signoff sim signoff/lanepll.toml loop --corner tt`), printing its figures |
| `make test` | Tests: unit tests, then `signoff run signoff/lanepll.toml` whole, then the pending list (what `.ci/run` calls) |

Other targets: `make vco` (the VCO bench at tt), `make startup` (the
start-up bench at tt), `make tables` (gm/ID and delay
tables), `make svaricap` (the kit's accumulation varactor at 125 °C),
`make slice` (the 20 ns whole-transistor timing slice at slow) and
`make settle-transistors` (the whole-transistor settling run, hours a corner).

## 4 Tools

The project needs, on PATH: `signoff` (the sign-off command; only a last line of
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is
on signoff/pending), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog,
Python 3 with the packages of requirements.txt, and the IHP SG13G2 kit under
$PDK_ROOT.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file; qvco.sp, mmd.sp and lanepll.sp are the levels above the leaf blocks |
| rtl/ | Modulator and the logic top of the loop runs |
| bench/ | Testbench decks, behavioural stand-ins, the behavioural divider |
| lanepll/ | Bench scripts (vco, startup, loop), the phase measurement, the table generator, the d_cosim build |
| tables/ | gm/ID and delay tables (generated by lanepll/tables.py) |
| signoff/ | Sign-off configuration, the locked limits, the pending list |
| doc/ | Datasheet notes, design review, design failures |
| tests/ | Unit tests; tests/cases holds the inputs the project writes |
