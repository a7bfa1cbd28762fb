===========================
lanepll closed-loop bench
===========================

1 Two-run form
==============

The closed loop is judged in two runs at each corner, because the whole transistor
deck is far too slow to settle in one (section 3). Both runs are made by one command
bench (``python3 -m lanepll.loop``), which includes the signoff header and the
corner's netlist of every leaf block.

1. The settling run. The reference buffer, bias, phase detector, pump, filter and
   the two varactors are transistors. The oscillator is an XSPICE d_osc whose
   tuning curve is fitted at the corner from the VCO bench (band preset, five
   vtune points of that band), and the divider is a behavioural multi-modulus
   counter with the modulator in d_cosim (bench/behav_div.sv), retiming its
   modulus on its own output edge as the transistor divider does. The run starts
   with the preset vtune that gives 4.0 GHz on the fit, the divider aligned 0.5 ns
   behind the lock offset (reference leading), and runs 480 reference cycles.
   The pump code is chosen from the fitted Kvco so that Icp times Kvco stays at
   200 uA times 250 MHz/V, the 2 MHz design point.
   It gives freq_error_ppm and phase_drift_ps, both taken from the oscillator's
   edges against the ideal N f_ref edge train (lanepll/phase.py).
2. The transistor run. Every block is transistors (spice/lanepll.sp), the modulator
   runs in d_cosim and drives the retime flops. The oscillator starts from a small
   initial tank current with band and vtune preset, and runs with the pump off
   until the divider runs on the modulator's pattern. A burst of nine reference
   cycles at 2 ns while the oscillator starts takes the modulator through its
   reset pipeline, so that no reset moduli reach the compared cycles. A short
   first run finds the divider edges. In the second run, identical up to that
   point, the reference takes a phase jump that leaves it leading the divider by
   the nominal lock offset plus 0.5 ns, and the pump is enabled 0.2 ns after the
   divider edge before it, when the detector is idle. Where the divider led the
   reference before the jump, one reference edge is placed 0.3 ns ahead of that
   divider edge so that the detector is idle there too. Ten reference cycles
   follow. count_errors counts divider cycles whose number of VCO cycles (zero
   crossings of I minus Ib) differs from 16 + P read on the retime flops just
   before the cycle starts. sign_errors is 1 when the net pump charge over the ten
   cycles, taken from the filter's capacitor voltages, does not have the sign of
   the phase error that the run started from (measured against the settling
   run's lock offset).

The settling run fails the bench when vtune leaves vlo..vhi from loop closure to
the end of the run. The band code is a constant of the testbench in both runs.

2 Bring-up
==========

The settling run was first closed with every block as a behavioural stand-in
(bench/models.sp), and the blocks were then swapped for their transistors one at a
time, keeping the loop locked at each swap. The figures below are from those runs
at tt on the schematic, with a fixed 250 MHz/V oscillator fit.

Each row below is one settling run at tt (schematic, 540 reference cycles), made
with the block set shown as transistors and every other block a stand-in, which is
what ``make bring-up BLOCKS=...`` runs. They were made while the blocks were being
designed and were not repeated after the last changes (vbias moved to 0.83 vdd,
pump enable turned into current steering); the loop bench's own settling run
(section 1) is the current figure. Times are wall seconds on a shared machine.

.. list-table::
   :header-rows: 1

   * - Transistor blocks
     - freq_error_ppm
     - phase_drift_ps
     - Lock offset (ns)
     - Wall time (s)
   * - none
     - 0.60
     - 0.08
     - 0.68
     - 25
   * - refbuf
     - 1.15
     - 0.02
     - 0.74
     - 56
   * - bias
     - 0.26
     - 0.22
     - 0.68
     - 167
   * - lpf
     - 2.28
     - 0.91
     - 0.68
     - 55
   * - cp, earlier revision
     - 28.1
     - 6.94
     - 0.73
     - 534
   * - cp
     - 0.13
     - 0.22
     - 0.69
     - 774
   * - pfd
     - 0.74
     - 0.04
     - 0.67
     - 779
   * - refbuf, bias, pfd, cp, lpf, varactor (loop bench, fitted oscillator)
     - 0.96
     - 0.13
     - 0.80
     - about 1,800

The earlier pump revision is the one failure of the bring-up ("Loop failures").


3 CPU time of the whole transistor deck
=======================================

A 20 ns slice of the whole transistor deck (spice/lanepll.sp with the modulator
in d_cosim, every block as transistors: 398 device instances in the project's blocks
and the detector's standard cells) was timed at slow with ``make slice`` before the
loop bench was wired into CI. The machine was shared with other runs, so the times
are high rather than low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Simulated
     - Time points
     - Rejected
     - Iterations
     - CPU time (s)
   * - slow
     - 20 ns
     - 5,931
     - 142
     - 19,691
     - 292, of which about 60 for the operating point
   * - tt (same deck by hand)
     - 20 ns
     - 20,274
     - not recorded
     - not recorded
     - 373

The slow slice gives about 12 s of CPU a simulated nanosecond after the operating
point, so a settling run of 480 reference cycles (3.2 us) would take about 11 hours
a corner at slow, and more at tt, against the 30 minutes allowed. The loop bench
therefore takes the two-run form of section 1, and the whole-transistor settling
run is kept as ``make settle-transistors``. That target has not been run, so no
figure of it is recorded.

The core's replica resistor went from 2.4 to 1.35 kohm so that the QVCO starts
at slow ("VCO failures", section "No start at slow in band 15"), and the whole
transistor deck became slower with it. ``make slice`` at the two revisions, run
side by side on one machine, gave 5,748 time points (73 rejected), 19,302
iterations and 70 s of analysis before the change, and 9,309 time points (961
rejected), 29,653 iterations and 111 s after it. In the 20 ns of the slice the
earlier core at slow had barely begun to oscillate from its 10 mV start, while
the new one reaches its full swing, so part of the difference is the start
itself.

In the CI run before that change the spec check, which then ran the vco and loop
benches at the three corners side by side, took 1,610 s; the transistor run of
the loop bench took about 10 minutes at slow and about 15 at tt and fast, after
its short first run. The first clean-clone CI run after the change, with the
start-up bench added and the benches in the order vco, startup, loop, took 3,543 s
for the spec check and 59 minutes 52 seconds in all. signoff ran eight of the nine
bench corners at once, so the loop bench at fast started 9 minutes late, and the
loop bench at tt took 55 minutes while the vco and start-up benches shared the
cores with it. signoff takes the bench corners in the order of the rows of the
locked limits, so the loop bench at fast is always the ninth and waits for the
first of the other eight to end; putting the loop bench first in
signoff/lanepll.toml did not change that. A second run, with the start-up bench
at two simulations at a time, took 3,443 s for the spec check and 58 minutes
6 seconds in all: the loop bench at fast started after 9.2 minutes, when the
start-up bench at slow ended, and its transistor run (fit 3.6 minutes, first
run 13.5, step run 31) set the end. A third run, with the start-up bench's ten
starts at once and the loop bench's fit passes at once (six simulations), was
stopped after 30 minutes: the loop bench at fast started after 5.4 minutes, but
its first run, beside thirty start-up and twelve vco simulations, was still going
at 29 minutes. The vco bench now runs at a lower scheduling priority (nice 10),
with its time-out raised from 40 to 60 minutes, so that the loop bench keeps its
cores. In the CI run of this release (commit bd88c2f, clean clone, 8 cores) the
spec check took 3,056 s and the whole run 51 minutes 40 seconds: the loop bench
at fast started after 3.8 minutes and ended last, after 47 minutes, and the vco
bench ended after 43 minutes. That is under the 60-minute bar but well over the
30 minutes that the specification aims at; the whole transistor deck's speed is
the main lever left.

4 Open points
=============

One divider cycle of 28 where the modulator gave 27 (open)
------------------------------------------------------------

In the settling run at tt of the CI run of this release, the phase error settled
towards +240 ps, one VCO period, and about 1.3 us into the run fell back to zero
(doc/plots/lock_tt.png). The divider's cycle counts, read from the eprinted
oscillator and divider edges, follow the modulator's period-9 pattern for 3 or 4
periods except one cycle of 28 where the pattern and the modulus code on the
divider's outputs give 27. A rerun of the same deck to 1.36 us with the codes
printed repeats it: the modulus retimed at that cycle's start edge was 27 and 28
oscillator cycles passed before the next divider edge, so the counter missed one
oscillator edge. A reference falling edge, which clocks the modulator in the same
d_cosim instance, came 0.7 ps after an oscillator rising edge inside that cycle;
at N = 26 2/3 such near-coincidences recur every third reference cycle at a fixed
lock phase, and two others of 0.27 and 0.66 ps earlier in the run did not miss
an edge. A reproduction with the oscillator, a reference source through the same
bridge and the divider alone did not bring the two edges closer than 3 ps, and
missed no edge. The cause is not found. The hit comes before the measured window,
so the lock figures of that run stand, but the settling run can carry a
one-period phase hit that the transistor divider would not make. The item is on
signoff/pending (settle-divider-edge).
