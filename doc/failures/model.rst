==============
Model failures
==============

Divider cycles held 30.95 VCO cycles for a modulus of 31
---------------------------------------------------------

The first oscillator took each modulus off its count with a flat 1 ns pulse from a
dac_bridge with 5 ps edges. ngspice put no time point at the end of either ramp, and
often stepped over the whole falling ramp, so the integrated area of the pulse was
wrong by up to half a ramp. At a fixed 3.72 GHz with the band search's modulus of 31,
every divider cycle held 30.952 VCO cycles at the default tolerances and 31.03 at
reltol = 1e-6 (stand-in logic, 3 us runs). The pulse is now a triangle, and the
oscillator bounds its own step so that a time point falls just past each corner.

One-shot was 1 ps longer than its buffer delay
----------------------------------------------

With the corners placed, every cycle held 32.55 VCO cycles: the one-shot's output
stays high for its buffer delay plus the flop's reset delay, so the pulse was
21 ps where the oscillator assumed 20 ps. The buffer delay is now the width less
2 ps, and the open-loop check of the bench run guards it.

Trapezoidal error at the apex of the triangle
---------------------------------------------

The step that reached the apex of the triangle ended 2 fs past it, which left
3e-4 of a cycle a divider cycle (10 ppm) at a 20 ps width. The step now ends
1e-17 s past each corner, and the error is about 3e-8 of a cycle a divider cycle
(31.000001 for 31 over 387 cycles).

Bounding the step on each half of the triangle
----------------------------------------------

A fast dac_bridge copy of the one-shot was tried, to tell the oscillator which half
of the triangle it was on so that each step could land just past the next corner.
The bridge's 1 fs ramp was not honoured (ngspice took 0.7 ps over it), the run took
150 time points a reference cycle instead of 99, and the count error rose to
3e-4 of a cycle. It was taken out.

The oscillator ignored its fitted constant
------------------------------------------

The first cold starts at tt chose band 0 for N = 26 2/3, where the QVCO gives
4.42 GHz. The oscillator ran at 3.66 GHz in band 8 instead of 3.97 GHz, because
ngspice dropped the first parameter of the card ``vco_phase(a0=...``, so a0 kept
its default. A small deck confirmed it: the same card with a space before the
bracket, or with any other parameter first, takes every value. The model cards of
the OSDI block now have the space. The open-loop check had passed, because its
fixed frequency of 4 GHz is exactly the default.

The 2 ms ramps ran ngspice out of memory
----------------------------------------

The first bench run at tt with 2 ms ramps lost two ramp runs after 8 minutes: the
kernel stopped ngspice at 15.7 GB, since it kept every node vector at each of the
ramp's 30 million time points. The decks now keep vtune alone, interpolated at a
10 ns print step; every figure comes from the event records (eprint). A 200 us
run then peaked at 94 MB.

Open-loop drift of −1.9 ppm at slow
-----------------------------------

The bench run at slow (stand-in logic) stopped at its open-loop check: the worst
divider cycle was 0.036 cycle off its modulus, inside the 0.05 allowed, but the
9555 cycles of the 60 us record held 1.9 ppm fewer VCO cycles than the moduli
issued, against the 1 ppm allowed; at tt the same check gave −0.40 ppm.

The cause is the first step after a breakpoint, which ngspice takes with backward
Euler instead of the trapezoidal rule. Every bridge event is a breakpoint, so the
steps that start at the triangle's foot and at its apex, and any step that starts
at another event (a pump edge) inside the triangle, integrate g with an error of
half the step squared times its slope. At the apex this came to an estimated 1.5e-5 of a
cycle a divider cycle with 20 fs steps, and 0.006 of a cycle once the steps near
the corners were made longer (a trial at tt with the corners placed by the sign of
x). Placing the corners alone does not fix it.

The pulse is now g = g1 − g2 from two bridges that start on the same event with
the same slope (g1 to 2 over 2 ps, g2 to 1 over 1 ps), so g stays flat across each
of its own bridge events and bends only where a ramp ends, which is no
breakpoint. The oscillator places a time point on each of those four corners from
the two levels. A foreign event inside a 1 ps ramp still costs a backward-Euler
step, which the short ramps keep to a few thousandths of a cycle in the rare
cycle where it happens. The bench's open-loop check then gave a worst cycle of
6.5e-3 cycle and a drift of +0.128 ppm at tt (commit f902192), 6.8e-4 cycle and
+0.151 ppm at slow (da0a9d4) and 5.6e-4 cycle and +0.153 ppm at fast (0bac15c),
over 8791 to 9080 divider cycles.

Shorter modulus pulse lost 0.09 cycle a divider cycle
------------------------------------------------------

To save time points, a pulse of 6 ps with 0.5 ps ramps, an injection delay of 8 ps
and a blind step of 2 ps was tried at tt (hand runs with the fits of a tt block
run). Every open-loop cycle of modulus 31 held 30.909 VCO cycles, a drift of
−2,900 ppm, and the runs took more time points than with the 20 ps pulse. The
cause is not known, so the deck keeps W = 20 ps and 1 ps
ramps.

Cold starts failed on the charging varactor gates at tt
-------------------------------------------------------

Until this release every model run started with the varactor gates settled. With
the gate error of a transistor run of today's bias block and both varactor pairs
from bias_en rising (bench/biasstart.cir at tt), ``signoff sim
signoff/lanepll.toml model --corner tt`` on commits 79c39c8, 97c42e0 and
94c2746 (schematic, 2026-12-23) printed no lock_time_us, so row cold_start failed and the ramps were
not run. The gates start 987 mV below their operating point and come within 2 mV
of it only 99 us after the enable. They are still 960 mV low when the band search
starts about 1 us after power-up, and 210 mV low at 30 us, so the search counts an
oscillator far above its settled frequency (in the model, at the top of the fit's
span for the first 27 us). The starts gave the results below, against those of
the same block values with the gates settled.

=============================  =============================  ========================
Start                          Charging gates                 Gates settled
=============================  =============================  ========================
Cold start, N = 26.0           No lock in 50 us, band 8       Lock 22.64 us, band 8
Cold start, N = 26 2/3         Lock 29.89 us, band 6          Lock 22.64 us, band 6
Cold start, N = 27.33          Lock 29.89 us, band 4          Lock 22.64 us, band 4
End-code start, N = 26.0       cal_fail, band 15              Lock 18.80 us, band 15
End-code start, N = 27.33      Lock 44.82 us, band 0          Lock 18.80 us, band 0
=============================  =============================  ========================

At N = 26.0 the search ended on band 9 at 20.1 us, after which the tracker
stepped between bands 8 and 9 three times as the gates rose, and the lock
time-out ended the try at 30.5 us. The retry's search, on gates still 200 mV low,
had not ended at 50 us. The end-code start at N = 26.0 stopped with cal_fail, the
case that the design review's finding M1 predicts. The runs with settled gates
were hand runs of ``lanepll.model.cold_start`` on the block values of a tt block
run of the same code. The model bounds the gates' push to the fit's span, and a
QVCO run with the gates 400 mV low ran 21 MHz above that bound (doc/model.rst,
section 2), so the QVCO would see a larger error than the model.

The fix belongs to the bias block: the ladder and the varactor gates must sit at
their final value whenever the supply is up, or switches must short the slow bias
paths while preset is high. The transistor run of that repair takes the place of
bench/biasstart.cir, and the same bench run then shows whether the cold starts
meet 30 us.

Every comparator mismatch run gave the same offset at slow
----------------------------------------------------------

The first bench run at slow with the mismatch runs printed σ = 0 for both
comparators: all 16 runs decided on the same clock edge. signoff's header sets
the seed on one line with another option (``.option seed=1 method=trap``), the
mismatch header appended its own ``.option seed`` below it, and ngspice kept the
first. The seed is now replaced in place on whatever option line carries it, two
hand runs at slow then gave different offsets, and a spread of zero fails the
bench. The ramps of that run carried the nominal offsets, so its ramp figures
are not counted.
