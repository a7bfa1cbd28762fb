===========================
lanepll closed-loop bench
===========================

1 Two-run form
==============

The closed loop is judged in two runs at each corner, because the whole transistor
deck is far too slow to settle in one (section 3). One command bench
(``python3 -m lanepll.loop``) makes every run. It runs two plain decks,
bench/settle.cir and bench/transistor.cir, through ``sim.bench`` with the corner's
header and cells and a parameter file of the values it has fitted or measured.
Each deck runs by hand after ``make headers`` with its own defaults, the transistor
deck once its reference source (reference.sp, an edge train the bench writes into
the run folder) is in place.

1. The settling run (bench/settle.cir). The reference buffer, bias, phase
   detector, pump, filter and the two varactors are transistors. The oscillator is
   an XSPICE d_osc whose tuning curve is fitted at the corner from the VCO bench
   (band preset, five vtune points of that band, each frequency on the vtune that
   the VCO bench measured behind its filter), and the divider is a behavioural
   multi-modulus counter with the modulator in d_cosim (bench/behav_div.sv),
   retiming its modulus on its own output edge as the transistor divider does.
   Short alignment runs of 40 reference cycles place the divider 0.5 ns ahead of
   the lock offset (reference lagging), where the loop model's 0.5 ns reference
   step leaves its divider. The settling run takes the gate and phase that
   the first run's records predict (``loop.aligned_timing``) and checks its
   first divider edge against the prediction. Where that misses, alignment
   runs from the predicted timing correct from the lag measured (sections 7
   and 9). The settling run starts with the preset vtune that gives 4.0 GHz on
   the fit and runs 400 reference cycles. The pump
   code is chosen from the fitted Kvco by the loop-gain rule (lanepll/loopgain.py),
   and the lock offset is the offset current's share of the pump current (10 %)
   of a reference period. The run gives freq_error_ppm and
   phase_drift_ps, both taken from the oscillator's edges against the ideal
   N f_ref edge train (lanepll/phase.py).
2. The transistor run (bench/transistor.cir). Every block is transistors
   (spice/lanepll.sp), and the modulator runs in d_cosim and drives the retime
   flops. The oscillator starts from a small initial tank current with band and
   vtune preset, and runs with the pump off until the divider runs on the
   modulator's pattern. A burst of nine reference cycles at 2 ns while the
   oscillator starts takes the modulator through its reset pipeline. A start run
   finds the first divider edge after one regular reference cycle. Two step runs,
   identical up to that edge, then give the reference a phase jump that leaves it
   leading the divider by the nominal lock offset plus 0.5 ns and minus 0.5 ns,
   and enable the pump 0.2 ns after that edge, when the detector is idle. Where
   the divider led the reference before the jump, one reference edge is placed
   0.3 ns ahead of that divider edge so that the detector is idle there too. Ten
   reference cycles follow the jump, and each run ends 1 ns after the tenth.

The divider cycles are checked in both runs. Every run that uses the behavioural
divider, alignment runs included, counts the oscillator edges of every divider
cycle against the modulus that the modulator issued for it (its d_cosim outputs,
sampled at the divider edge before the cycle) and fails on a miss. In the step
runs count_errors counts the divider cycles from the edge before the jump whose
number of VCO cycles (zero crossings of I minus Ib) differs from 16 + P read on
the retime flops just before the cycle starts, or whose P differs from the
modulator's output at the falling divider edge where the flops took it (either
value is accepted where P changed within 0.5 ns of that edge). A step run fails unless at least
ten divider cycles follow the jump and the last lies within one reference period
of the end, so a stalled divider can't pass. sign_errors counts the step runs
whose net pump charge over the ten cycles, taken from the filter's capacitor
voltages and the filter's capacitors at the corner (read from its netlist and
the PDK's corner cards by lanepll/loopgain.py), does not have the sign of the phase error that the run started from
(measured against the settling run's lock offset). Both signs are run, so a pump
stuck on up or down fails one of them.

Every eprint record is read by ``phase.read_events``, and every wrdata record by
``phase.read_waveform``; both reject a record or line that was cut short. A run
fails on any ngspice error and on the d_cosim and XSPICE warnings listed in
lanepll/sim.py (an event in the past, an impossible delay, a port-count
mismatch, a library that did not load). The bench rebuilds a d_cosim library that
is older than its sources before its first run. The settling run fails the bench
when vtune leaves vlo..vhi from loop closure to the end of the run. The band code
is a constant of the testbench in both runs.

The behavioural divider's delay is the transistor divider's delay at the corner,
from the divider bench's delay run (lanepll/div.py), which the loop bench runs
before the settling run. The settling deck bounds its analog step to two thirds
of that delay (section 4).

The bench prints the figures in the table below, each from the run named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - freq_error_ppm, phase_drift_ps
     - settling run
   * - count_errors, sign_errors
     - the two step runs of the transistor run
   * - step_mismatch_pct
     - the worst of three comparisons of the loop model: its 0.5 ns step run
       against the settling run, and its runs from the state of each step run
       against that step run (section 4)

Its notes give the fitted band, Kvco and pump code, the phase margin and peaking
of the loop-gain model at that Kvco and code, the settling run's lock offset
and number of counted cycles, the VCO frequency and divider lag that the start run
measured before the jump, each step run's cycles, starting error and charge, the
loop model's pump currents and filter values with the error of its oscillator at
the fit points, the largest settled vtune less vcp over the VCO runs of the fit,
the state from which the model followed each step run, each of the three
comparisons with the run it names, and the CPU time of every run. While ``make loop`` runs, the target follows the
bench's log, so each run shows as it starts and ends.

2 Bring-up
==========

The settling run was first closed with every block as a behavioural stand-in,
and the blocks were then swapped for their transistors one at a
time, keeping the loop locked at each swap. The figures below are from those runs
at tt on the schematic, with a fixed 250 MHz/V oscillator fit.

Each row below is one settling run at tt (schematic, 540 reference cycles), made
with the block set shown as transistors and every other block a stand-in. The
stand-ins and the ``make bring-up`` target that swapped them were removed when
the settling run became a plain deck, so these rows can't be rerun as they stand.
They were made while the blocks were being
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
at 29 minutes. The vco bench then ran at a lower scheduling priority (nice 10),
with its time-out raised from 40 to 60 minutes, so that the loop bench kept its
cores. That priority has since been taken out of the bench code. In the CI run of this release (commit bd88c2f, clean clone, 8 cores) the
spec check took 3,056 s and the whole run 51 minutes 40 seconds: the loop bench
at fast started after 3.8 minutes and ended last, after 47 minutes, and the vco
bench ended after 43 minutes. That is under the 60-minute bar but well over the
30 minutes that the specification aims at; the whole transistor deck's speed is
the main lever left.

CPU time of the loop bench's runs
---------------------------------

The transistor run's start run, which re-simulates the whole deck up to the
divider edge before the jump, was one of the longest runs of the bench. It now
stops after 35.0 ns of simulated time instead of 46.7 ns. The regular reference
runs for one cycle before that edge instead of two, and the run stops once one
divider edge follows that cycle (at most 32 VCO periods later). The first divider
edge after the jump is predicted from the code on the retime flops and the VCO
period measured before it, where the earlier run simulated it. The step runs
start 6.7 ns earlier for the same reason and end 1 ns after the tenth reference
cycle, so that the tenth divider edge lies inside the run. No simulator tolerance
was changed, so no figure rests on a looser tolerance. The cut leaves every check
of the step runs as it was. Both step signs are now run (section 1), which adds
one step run.

The table below gives the CPU time of each ngspice run at tt. The "before" start
run is the earlier align run (commit 91868ad, 46.7 ns), run by hand at tt on the
circuit of that commit with the band, vtune and pump code of the tt fit below
(band 7, 0.6527 V, code 3). The "after" figures come from the loop bench at tt at
commit f9d4b7f (circuit before the pump, divider, model and centre-tap merges),
which printed every lock figure of section 5. The earlier step run and fit were
not timed at tt; the CI run at bd88c2f gave 3.6, 13.5 and 31 wall minutes for the
fit, the align run and the one step run at fast on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Run (tt)
     - Simulated
     - CPU before (s)
     - CPU after (s)
   * - oscillator fit (13 VCO runs)
     - 
     - not timed
     - 141
   * - settling run, alignment (5 runs of 40 cycles)
     - 267 ns each
     - not timed
     - 31 to 34 each, 161 in all
   * - settling run
     - 3.2 us
     - not timed
     - 590
   * - transistor run, start
     - 46.7 ns before, 35.0 ns after
     - 352
     - 264
   * - transistor run, +0.5 ns step
     - 105 ns
     - not timed
     - 944
   * - transistor run, -0.5 ns step
     - 105 ns
     - (not run)
     - 861

With LANEPLL_JOBS at 2, the bench at tt took 36.5 minutes of wall time after the
cosim build, on a machine shared with other runs. On the merged circuit (tt,
7bc9f8e) the oscillator fit took 336 s of CPU, the divider delay run 47 s, the
alignment runs 29 to 35 s each, the settling run 488 s and the start run 396 s.
The loop model's whole block fit (48 oscillator points, seven pump codes,
comparators, bias and filter) took about 17 minutes of wall time with two jobs in
the run at b2ecc48. The bench now takes only the filter run and the pump runs that
the model's step needs, and the model's oscillator from its own fit, which costs
4 to 7 s of CPU a corner (section 5). The step runs are now the
longest runs, and with four jobs the settling run and both step runs run side by
side once the start run has ended.

Truncation tolerance of the transistor runs
-------------------------------------------

Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit, so
the transistor deck took about 187 time points a VCO cycle (750 a nanosecond), where
the vco and div benches, which hold no XSPICE device, take about 50. The deck now
sets xtrtol to 3. Each step run of the CI run of commit edc92c8 (trtol 1) was run
again from its own folder with xtrtol 3 and then 7, one ngspice process each, and
compared with the loop bench's own record readers (count check, pump charge,
divider edges after the first 4 ns). The table below gives the results.

.. list-table::
   :header-rows: 1

   * - Run
     - Wrong cycles (trtol 1 / 3)
     - Pump charge, trtol 1 / 3 (fC)
     - VCO before the jump, trtol 3 against 1
     - Largest divider edge shift
     - CPU, trtol 1 / 3 (s)
   * - tt, +0.5 ns
     - 0 of 11 / 0 of 11
     - +1367 / +1261
     - +229 ppm
     - 22 ps
     - 1144 / 588
   * - slow, +0.5 ns
     - 0 of 11 / 0 of 11
     - +1049 / +1163
     - −522 ppm
     - 35 ps
     - 807 / 450
   * - fast, +0.5 ns
     - 0 of 11 / 0 of 11
     - +1391 / +1200
     - +380 ppm
     - 35 ps
     - 1338 / 645
   * - fast, −0.5 ns
     - 0 of 11 / 0 of 11
     - −1547 / −1535
     - +380 ppm
     - 31 ps
     - 1348 / 664

At trtol 7 the runs took 303 to 357 s at tt and slow, but moved the VCO by +492
ppm at tt and −1336 ppm at slow, shifted the divider edges by up to 122 ps, and
both fast runs stopped after 2.3 ns on "Timestep too small" at node vmid, so 7 is
not used. At trtol 3 the slow run also gave one divider edge at 2.38 ns, during
the oscillator's start and before the modulator's reset burst, which trtol 1 did
not; no figure uses edges before the regular reference. The sign check needs at
least 200 ps between the first compared edge and the lock offset, and the
smallest seen in that CI run is 283 ps (slow, +0.5 ns), against edge shifts of at
most 35 ps.

The trtol 1 CPU times of the table are those of the CI run, beside some twenty
other ngspice processes, and the trtol 3 ones are from the hand runs, beside up to
five others, so the table overstates the saving. In the CI run of commit 758404c,
under the same load as before, the step runs at trtol 3 took 734 s at tt, 574 s
at slow and 747 to 783 s at fast, against 807 to 1,348 s at trtol 1.

A transistor run that stops on a time step too small at trtol 3 is run again at
trtol 2, and then at trtol 1, in the same folder, and the bench notes it. In the
CI run of commit 2a3b4db, the first with both banks extracted, the −0.5 ns step
run at fast stopped at 58.7 ns of its 106.3 ns that way. The same deck, taken from that
run's folder, ran to its end by hand at trtol 1 (1,574 s of CPU) and at trtol 2
(1,115 s), with the same retimed codes in all 17 divider cycles and divider
edges within 13.5 ps of each other. The bench at fast on commit f61d643 made
that rerun at trtol 2 (section 9).

4 Divider edges and open points
===============================

Lost divider edge in the settling run
-------------------------------------

In the settling run at tt of the CI run at commit bd88c2f, the phase error settled
towards +240 ps, one VCO period, and about 1.3 us into the run fell back to zero.
One divider cycle held 28 oscillator cycles where the modulus retimed at its start
was 27, so the counter had missed one oscillator edge. The behavioural divider
then had a d_cosim delay of 1 ps, and a reference falling edge, which clocks the
modulator in the same instance, came 0.7 ps after an oscillator edge inside that
cycle.

The cause was confirmed by reading the d_cosim code model of ngspice 45. When the
co-simulation produces an output more than its delay after the analog time point
at which its input arrived, the model cuts the analog step to a third of the delay
after that output and drops every input still queued for the step, while its copy
of the input levels already holds their new values. The dropped input is never
passed to the counter. With a 1 ps delay, any output in a step longer than 1 ps
could drop an oscillator edge queued behind it. The failing run was not repeated
with the old deck.

Splitting the modulator and the counter into two d_cosim instances was tried
first and crashed ngspice (two Verilator libraries in one process, "Loop
failures"). The divider's delay was raised from 1 ps to 150 ps, and it now
comes from the divider bench at the corner. bench/settle.cir bounds the analog
step to two thirds of that delay, so every output leaves within the delay and no
input is dropped. The tt run at f9d4b7f (150 ps, section 5) counted 468 divider
cycles with no miss. Every run with the behavioural divider counts each divider cycle against
the modulus that the modulator issued and fails on a miss (section 1).

Modulator update missing from the record
----------------------------------------

The settling run at slow on commit 018b52e failed its count: two divider cycles
held 27 VCO cycles where the record of P gave 26. The counter was right; the
record had lost two updates of P, each made in the same analog step as a fall of
the behavioural divider's output, which d_cosim then did not pass on ("Loop
failures", "Modulator updates missing from the settling run's record"). The
divider's output now falls two VCO periods after it rises, about 2 ns from the
reference's falling edge in and near lock. The failed run, repeated from its own
folder with the new divider library (commit 0e3a078), counted all 467 divider
cycles against their moduli with no miss (419 s of CPU).

Model agreement
---------------

The row model_agreement takes the worst of three comparisons of the loop model,
one with the settling run and one with each step run of the transistor run
(below). Each is the largest difference, in percent of the step, of two
normalised VCO phase-error responses, and the bench prints all three as notes
with the run that each names.

Against the settling run, the model's 0.5 ns step run and the settling run are
compared over the settling run's cycles. Each response is the mean phase error in every reference
cycle after loop closure, less its mean over the last quarter of the cycles and
divided by its value in the first cycle (``loop.normalised_response`` and
``loop.mismatch_pct``, with their tests). The settling run starts with the
divider 0.5 ns ahead of the lock offset, where the model's reference step leaves
its divider, so both responses have the same sign.

The model's step (bench/model_step.cir through ``model.step_response``) runs in the
band and at the pump code of the loop runs. Its inputs come from one source each,
as the table below shows. The bench runs the model after the divider delay run and
before the pool of loop runs, so that its CPU time is measured alone. When the
model fails, the bench still prints the lock figures, leaves step_mismatch_pct
unprinted and ends with exit status 1.

.. list-table::
   :header-rows: 1

   * - Model input
     - Source
   * - oscillator (1/f^2 as a quadratic of vtune, no bank or temperature term)
     - the loop bench's fit, five points of the chosen band at the corner temperature
   * - lock voltage
     - that quadratic, sought between the first and last fit points
   * - window (vlo, vmid, vhi) and filter (R1, C1, C2, R3, C3 with the varactors)
     - the model's bias and filter run (``model.bias_and_filter``)
   * - up, down and offset currents at the chosen code, compliance shape
     - the model's pump runs at the chosen code and at code 7 (``model.pump_figures``)
   * - detector reset delay, divider pulse
     - the defaults of bench/model_step.cir

The model's own oscillator fit over 48 QVCO runs is not used here. It missed
4.0 GHz in the band that the loop bench chose ("Loop failures"), and those runs
cost about 1,300 s of CPU a corner. The model's block runs that the step takes
(one filter run and one or two pump sweeps) and its step run took 4 to 7 s of CPU
together a corner (section 5).

Model against the transistor step runs
--------------------------------------

The settling run shares its oscillator fit with the model, so it can't show an
oscillator gain or a pump current that differs in the assembled loop from the
block benches. The model is therefore also started from the state of each step
run of the transistor run at its jump and compared with that run over its ten
reference cycles (``loop.jump_mismatch``).

The measured quantity is the share of the step taken up in each reference cycle
after the jump (``loop.jump_response``). The VCO phase error is taken at every
rising VCO edge against the ideal N f_ref phase of the jumped reference train and
averaged over each reference cycle that starts at an edge of that train. The mean
over the cycle before the jump is subtracted, and the result is divided by minus
the signed step, so the response is 0 where the loop has not acted and 1 where
the VCO has taken up the whole step. A VCO that runs fast by 1,000 ppm, with no
loop at all, gives 0.0133 a cycle for the +0.5 ns step and −0.0133 for the
−0.5 ns step. The transistor run's VCO edges are the rising zero crossings of I
minus Ib. The model's are the integer crossings of its phase, the integral of the
fitted frequency over its vtune record, counted from its divider edge before the
jump. At every later divider edge that phase must equal the moduli issued since,
within 0.02 VCO cycles, or the comparison fails.

The model (bench/model_step.cir) runs at least twice from each step run's
state. The first run holds the model's C1, vcp and vtune at the step run's
voltages at its pump enable through 5 ohm, with the pump off and the detector
reset, for a pre-roll of 20 reference cycles that takes the modulator out of
reset. Its divider edges give the edge before the model's
jump, the first after the pre-roll that a reference edge leads by 0.3 ns to half
a period, from which the model's moduli for the next eleven divider cycles are
those that the step run's retime flops held from its own edge before the jump.
Which modulator outputs the first divider cycles take depends on where the
model's count starts, and so does the lag after them, so where no such edge
comes within 24 cycles the first run is repeated from another start of the
count, up to eight starts in all. The second run jumps the model's reference so that it leads the next divider edge
by the step run's lead less the settling run's lock offset plus the model's own
lock offset (the mean divider lag of its step run in lock). It releases the hold
and enables the pump 0.2 ns after the edge before, as the step run does, and
fails unless its moduli after the jump are those of the step run. The model's
band and pump code are those of the loop runs, and its oscillator, window, filter
and pump currents those of its step run.

The three comparisons and the values that they take from the runs are given in
the table below.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Responses
     - Normalised by
     - Cycles
   * - model's step run against the settling run
     - mean phase error a cycle, less the mean of the last quarter
     - the first cycle's value
     - the settling run's, from loop closure
   * - model from the +0.5 ns step run's state against that run
     - change of the mean phase error a cycle since the cycle before the jump
     - minus the signed step
     - 10 after the jump
   * - model from the −0.5 ns step run's state against that run
     - as above
     - as above
     - 10 after the jump

The model's runs from each step run took 2 to 3 s of CPU together (section
7). When one of them fails, the bench prints the lock figures, leaves
step_mismatch_pct unprinted and ends with exit status 1, as for the model's step
run.

5 Results
=========

The CI run of commit edc92c8 (clean clone, two-cell divider, repaired QVCO,
schematic, every bench and corner side by side) gave the figures below. Every
loop row was met at every corner.

==========================  ==========  ==========  ==========
Figure                      tt          slow        fast
==========================  ==========  ==========  ==========
freq_error_ppm              0.4938      3.735       0.7075
phase_drift_ps              0.02616     0.8063      0.1328
count_errors                0           0           0
sign_errors                 0           0           0
step_mismatch_pct           4.569       4.475       4.503
Band, pump code             6, 7        4, 6        8, 7
Phase margin (loop-gain)    62.5 deg    59.6 deg    58.5 deg
Bench CPU (sum of runs)     3534 s      2787 s      4000 s
==========================  ==========  ==========  ==========

The CI run of commit 758404c (clean clone, transistor runs at trtol 3) printed
the same five figures at every corner. Its transistor runs gave the notes below.

==========================================  ===============  ===============  ===============
Transistor run figure                       tt               slow             fast
==========================================  ===============  ===============  ===============
VCO before the jump                         +1076 ppm        +1275 ppm        +1250 ppm
Divider lag before the jump                 5.568 ns         5.622 ns         5.496 ns
+0.5 ns step: start from the lock offset    +0.339 ns        +0.283 ns        +0.379 ns
+0.5 ns step: pump charge                   +1300.8 fC       +1095.2 fC       +1310.6 fC
−0.5 ns step: start from the lock offset    −0.661 ns        −0.717 ns        −0.621 ns
−0.5 ns step: pump charge                   −1735.7 fC       −1977.0 fC       −1490.0 fC
CPU of the start, +0.5 ns and −0.5 ns runs  303, 734, 734 s  214, 574, 574 s  322, 747, 783 s
Bench CPU (sum of runs)                     2849 s           2527 s           2946 s
==========================================  ===============  ===============  ===============

Each step run held 11 divider cycles with no wrong count. The VCO before the
jump ran 1,076 to 1,275 ppm above 4.0 GHz, against 846 ppm at tt at trtol 1, so
the runs start a little further from lock, which the loop takes up within the ten
cycles. ``make loop`` at commit d6a43c4 (tt, four ngspice processes at once)
printed the same tt figures and exited 0 after 15 min 48 s, against 22 min 30 s
at commit cfd3122; its step runs took 589 and 600 s of CPU and the settling run
494 s.

The tables that follow give earlier runs at tt, from the schematic.

The first run, at commit f9d4b7f, is on the circuit before the pump, divider,
model and centre-tap branches were merged. Its ngspice runs all ended and it
printed every lock figure, but the bench then stopped with an AttributeError
before the model comparison, because the model branch was merged into the
working tree while the run was going and the running bench imported the new model
module against its old cosim module. signoff therefore judged no row of that run.

.. list-table::
   :header-rows: 1

   * - Figure (run)
     - tt, f9d4b7f
   * - freq_error_ppm (settling run)
     - 0.680
   * - phase_drift_ps (settling run)
     - 0.043
   * - count_errors (two step runs)
     - 0
   * - sign_errors (two step runs)
     - 0
   * - band, Kvco, pump code (oscillator fit)
     - 7, 291 MHz/V, 3
   * - lock offset (settling run)
     - 1.025 ns
   * - divider cycles counted against the modulator (settling run)
     - 468, none missed
   * - VCO frequency and divider lag before the jump (start run)
     - 4.00099 GHz (+249 ppm), 4.673 ns
   * - divider cycles, start from lock, charge (+0.5 ns step run)
     - 11, +0.366 ns, +670.8 fC
   * - divider cycles, start from lock, charge (-0.5 ns step run)
     - 11, -0.634 ns, -586.8 fC

The divider lag before the jump is that of a free-running oscillator with the
pump off, so it only places the jump.

The second run, at commit 7bc9f8e, is on the merged circuit (new filter and pump
offset, regulated centre tap) with the pump code from the loop-gain rule and the
divider delay from the divider bench (``make loop``, LANEPLL_JOBS at 2). signoff
judged all eight lock rows met at tt. The model's step failed as in section 4
(1,300 s of CPU in its block runs), so model_agreement had no figure and
``make loop`` ended with exit status 1 on that row alone. The whole bench took
46 minutes of wall time and 5,212 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure (run)
     - tt, 7bc9f8e
   * - freq_error_ppm (settling run)
     - 0.913
   * - phase_drift_ps (settling run)
     - 0.133
   * - count_errors (two step runs)
     - 0
   * - sign_errors (two step runs)
     - 0
   * - band, Kvco, pump code (oscillator fit)
     - 4, 274 MHz/V, 7
   * - phase margin, peaking (loop-gain model at that Kvco and code)
     - 62.6 deg, 1.46 dB
   * - divider delay (divider delay run)
     - 320 ps
   * - lock offset (settling run)
     - 0.829 ns
   * - divider cycles counted against the modulator (settling run)
     - 468, none missed
   * - VCO frequency and divider lag before the jump (start run)
     - 4.02575 GHz (+6,437 ppm), 4.571 ns
   * - divider cycles, start from lock, charge (+0.5 ns step run)
     - 11, +0.336 ns, +861.0 fC
   * - divider cycles, start from lock, charge (-0.5 ns step run)
     - 11, -0.664 ns, -2,751.7 fC
   * - CPU time of the step runs (+0.5 ns, -0.5 ns)
     - 1,239 s, 1,255 s

In this run the whole transistor deck oscillates 0.64 % above the 4.0 GHz that the
vco bench's fit gives at the preset vtune, so the step runs start well off lock in
frequency, and the -0.5 ns run's charge is about three times that of the +0.5 ns
run. Both signs still came out right. No other corner was run with this bench
revision.

The third set of runs, at commit 0ad2c36, is the first with the loop model's step
in the bench (section 4), on the circuit with the two-cell divider. Its settling
runs start with the divider 0.5 ns ahead of the lock offset, where the runs above
started 0.5 ns behind it ("Loop failures"). Each corner was
run alone with ``signoff sim signoff/lanepll.toml loop --corner CORNER`` and
LANEPLL_JOBS at 2 (``make loop`` at tt), on a machine shared with other runs.
signoff judged all nine rows met at each corner run, model_agreement included,
and the bench ended with exit status 0. The notes of the first tt run were lost
when the slow run cleared the run folder, so tt was run a second time at the same
commit. It printed the same five figures, and its notes give the tt column below
except the first run's CPU and wall times, which are given in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure (run)
     - tt, 0ad2c36
     - slow, 0ad2c36
     - fast, 0ad2c36
   * - freq_error_ppm (settling run)
     - 2.106
     - 3.11
     - 1.007
   * - phase_drift_ps (settling run)
     - 0.3606
     - 0.6603
     - 0.1862
   * - count_errors (two step runs)
     - 0
     - 0
     - 0
   * - sign_errors (two step runs)
     - 0
     - 0
     - 0
   * - step_mismatch_pct (model step run against settling run)
     - 4.12
     - 4.606
     - 4.202
   * - band, Kvco, pump code (oscillator fit)
     - 7, 290 MHz/V, 7
     - 6, 401 MHz/V, 5
     - 8, 238 MHz/V, 7
   * - divider delay (divider delay run)
     - 433 ps
     - 497 ps
     - 379 ps
   * - lock offset (settling run)
     - 0.829 ns
     - 0.883 ns
     - 0.791 ns
   * - worst error of the model's oscillator at the five fit points
     - 304 kHz
     - 1,231 kHz
     - 282 kHz
   * - CPU time of the loop model (filter run, pump runs, step run)
     - 6 s (4 s)
     - 7 s
     - 5 s
   * - CPU time of the whole bench (user + system, /usr/bin/time)
     - 2,348 s (2,216 s)
     - 1,847 s
     - 2,532 s
   * - wall time of the whole bench
     - 22.6 min (22.0 min)
     - 18.8 min
     - 24.5 min

The loop model adds 4 to 7 s of CPU a corner, against about 1,300 s for the
model's whole block fit. In the second tt run the other runs took 63 s (oscillator
fit), 52 s (divider delay run), 22 to 28 s for each of four alignment runs, 458 s
(settling run), 214 s (start run), 748 s (+0.5 ns step run) and 664 s (−0.5 ns
step run). The slow run took 84, 49, 25 to 28 (three
alignment runs), 442, 168, 523 and 492 s for the same runs, and the fast run 69, 52,
23 to 29 (five alignment runs), 458, 256, 773 and 789 s.

At tt the two normalised responses fall together from 1 through 0.5 at the twelfth
cycle and cross zero at the twenty-eighth (model) and twenty-ninth (settling run).
They then undershoot, the model to −0.191 and the settling run to −0.152, near the
fifty-fifth cycle, and decay. The largest difference, 0.041 at the fifty-sixth
cycle, lies in that undershoot. These values come from the same comparison made
again by hand on the run's settling record, with the model's step run again by
hand at tt, which gave 4.13 %.

6 Runs after the divider deck's coarser step
============================================

The div bench's deck now holds 25 time points an input period instead of 50
("lanepll multi-modulus divider", section 9), and the behavioural divider of
the settling run takes its delay from that deck: 433.2 ps at tt against
432.5 ps. ``make loop`` at commit 3184e6f (tt, schematic, 2026-12-23, nothing
else simulating; the ngspice slots of the Makefile in force) printed
freq_error_ppm 0.9799, phase_drift_ps 0.1604, count_errors 0, sign_errors 0 and
step_mismatch_pct 4.578, against 0.4938, 0.02616, 0, 0 and 4.569 in the CI run
of 758404c, and exited 0 after 15 min 21 s of wall time and 37 min 18 s of user
time. Its runs took 80 s (oscillator fit), 24 to 29 s for each of five alignment
runs, 194 s (start run), 514 s (settling run) and 625 and 626 s (step runs) of
CPU.

The settling figures are residuals at the end of 480 reference cycles and moved
by a factor of two to six with a 0.7 ps change of the divider delay, as they did
with the settling run's trtol (section 3); both stay far inside their limits of
20 ppm and 5 ps. The same runs in the CI run of 758404c had cost 303 s (start),
659 s (settling) and 734 s (each step) of CPU beside some twenty other ngspice
processes, 25 to 56 % more than here.

``signoff sim signoff/lanepll.toml loop --corner slow`` on commit 0e3a078 (the
bank's on-switch bias, the model's table and the divider's short output pulse
in; schematic, 2026-12-23, nothing else simulating) printed freq_error_ppm
2.231, phase_drift_ps 0.3426, count_errors 0, sign_errors 0 and
step_mismatch_pct 4.523, against 3.735, 0.8063, 0, 0 and 4.475 in the CI run of
758404c. The settling run counted 467 divider cycles against the modulator with
none missed; the step runs held 11 divider cycles each with none wrong, and the
VCO ran at +1,262 ppm before the jump. The bench took 12 min 37 s of wall time
and 1,923 s of user time; its runs took 288 s (oscillator fit), 36 s (delay
run), 160 s (start run), 410 s (settling run) and 448 and 451 s (step runs) of
CPU. The same bench on commit 018b52e, before the divider's pulse was shortened,
had failed its settling run (section 4).

The CI run of commit 0046b0d (clean clone, schematic, every bench side by side
under the Makefile's ngspice slots) printed freq_error_ppm 0.548, 2.231 and
0.4477, phase_drift_ps 0.2222, 0.3426 and 0.08223, count_errors and sign_errors
0, and step_mismatch_pct 4.379, 4.523 and 4.486 at tt, slow and fast. Its runs at
tt took 89 s (oscillator fit), 31 s (delay run), 24 to 28 s (each of five
alignment runs), 211 s (start run), 443 s (settling run) and 608 and 610 s (step
runs) of CPU, 2,125 s in all (2,849 s in the CI run of 758404c); slow took 1,793
s and fast 2,185 s. The loop benches started 7 minutes into the spec check and
ended after 25 to 28 minutes.

7 Model against the transistor runs
===================================

The bench runs of this section are from the schematic at tt, made with
``signoff sim signoff/lanepll.toml loop --corner tt`` on 2026-12-23, on a
machine shared with other runs. The first, at commit 10772e0, is the bench before
the comparison against the step runs and before the fit on the settled vtune.
The second is commit 8f48793, the first with both, and the third commit 5c17338,
with the repairs of "Loop failures" ("Model's detector out of step after its
pre-roll") and the predicted alignment. The third met every loop row at tt and
exited 0 after 21 min 27 s of wall time. It printed freq_error_ppm 0.2246,
phase_drift_ps 0.07246, count_errors 0, sign_errors 0 and step_mismatch_pct
12.66.

Oscillator fit on the settled vtune
-----------------------------------

The loop bench's fit now files each VCO frequency against the vtune that the VCO
bench measured behind its filter. At tt the largest settled vtune less vcp over
the twelve VCO runs of the fit was +23.0 mV (band 15 at 0.6 V, a run of the band
search), and +8.5 mV in the fitted band 6 (at 0.6 V). The vtune for 4.0 GHz moved
from 0.6694 to 0.6745 V and the fitted Kvco from 236 to 239 MHz/V. The whole
transistor deck starts at that vtune, and its VCO before the jump ran at +1,375
ppm against +1,089 ppm before, so the assembled oscillator runs about 1,400 ppm
above the VCO bench's fit at the same vtune. The settling run's freq_error_ppm
and phase_drift_ps went from 0.548 and 0.2222 (10772e0) to 1.809 and 0.336
(8f48793), and to 0.2246 and 0.07246 (5c17338), whose settling run starts from
another alignment (gate 57.75 ns and phase 326.4 degrees against 77.75 ns and
326.4 degrees). These figures are residuals, as in section 6.

Comparisons
-----------

The table below gives the three comparisons of each run, with the mean of the two
step runs' responses after ten cycles as a ratio of the transistors' to the
model's. The hand rows were made with ``python3 -m lanepll.loop --compare FOLDER
tt`` at commit 31faf0d, which reads a finished bench's records and runs only the
model from the step runs' state again. They were run on a copy of the folder of
the 5c17338 bench, with the include paths of its loop_cells.sp and blocks.sp
moved to the copy, and with the patches of tests/cases/loop applied to a copy of
the repository where named.

.. list-table::
   :header-rows: 1

   * - Run (tt)
     - Settling run (%)
     - +0.5 ns step run (%)
     - −0.5 ns step run (%)
     - step_mismatch_pct
     - Mean ratio
   * - bench, 10772e0 (settling run only)
     - 4.379
     - –
     - –
     - 4.379
     - –
   * - bench, 8f48793
     - 3.847
     - 353.1
     - 64.47
     - 353.1 (missed)
     - –
   * - bench, 5c17338
     - 3.67
     - 1.174
     - 12.66
     - 12.66
     - 0.80
   * - hand, 5c17338 records
     - 3.67
     - 1.174
     - 12.66
     - 12.66
     - 0.80
   * - hand, as above, model's pump current halved
     - 3.67
     - 10.41
     - 6.584
     - 10.41
     - 1.52
   * - hand, as above, model's Kvco halved at the start vtune
     - 3.67
     - 7.367
     - 9.472
     - 9.472
     - 1.52

The records of 8f48793, compared by hand with the repaired model, gave 1.173
and 13.17 % against the step runs. Their step runs are those of 5c17338 (the
same charges and starting errors), and their settling run's lock offset is
0.866 ns against 0.867 ns.

In the +0.5 ns step run of 5c17338 the transistors took up 0.257 of the step in
ten cycles and the model 0.258, with pump charges of +1,300.0 and +1,282.2 fC.
In the −0.5 ns run they took up 0.238 against 0.364, with −1,813.7 and −1,935.2
fC. On the records of 10772e0, the transistor pump injects about +30 fC within
0.5 ns of its enable, and its offset sink then discharges the filter at about
29 uA, against the 35 uA that the pump bench gives the model, so the model
corrects the −0.5 ns run's error faster. The in-place Kvco of those records, from
the VCO frequency in each reference period against the period's mean vtune, is
222 and 228 MHz/V against their fit's 236 MHz/V.

The comparison holds at tt, but it does not catch a halved loop gain. With the
model's pump current or its Kvco halved, the worst of the comparisons fell to
10.4 and 9.5 %, below that of the model as it stands ("Loop failures", "Halved
loop gain not seen by the comparison against the step runs"). In ten cycles the
loop takes up only 0.15 to 0.37 of the step, so a gain off by a factor of two
moves the response by at most about 0.2 of the step. The mean ratio separates
the cases (0.80 against 1.52 and 1.52), but no row is held to it.

Start at the run's own frequency
--------------------------------

Merged with the new pump and the bias hold switches, the bench at slow
(``signoff sim signoff/lanepll.toml loop --corner slow``, working tree after
commit eeb23fd, schematic, 2026-12-23) missed model_agreement at 25.93 % against
the −0.5 ns step run, while the +0.5 ns run agreed within 2.3 %. The whole
transistor deck's VCO ran at +1,634 ppm before the jump (4.00654 GHz), and the
model, started at the same vtune, ran at its fit's 4.0 GHz. Over ten reference
cycles 6.5 MHz adds about 108 ps of phase, about 0.2 of the step, which the
normalisation by the signed step adds to one run's response and takes from the
other's. The model now starts at the run's own VCO frequency before the jump as
well as at its vtune: the fit's constant a0 is moved so that the oscillator gives
that frequency at the run's vtune, every other term kept
(``lanepll.loop.matched_oscillator``, tests/test_loop.py). The same bench on
commit 951182a then printed 8.232 % against the settling run, 8.012 % against the
+0.5 ns run and 18.31 % against the −0.5 ns run, so step_mismatch_pct 18.31 met
the row, with freq_error_ppm 2.754, phase_drift_ps 0.4749 and no count or sign
error. The model still takes up more of the −0.5 ns step than the transistors do
(0.561 against 0.378 of it in ten cycles), and the row's margin at slow is
1.7 %; the cause is not found yet (the offset sink in place and the pump's
switching charge are the suspects of section 7).

Slow and fast corners
---------------------

``signoff sim signoff/lanepll.toml loop --corner slow`` and ``--corner fast`` at
commit 31faf0d (schematic, 2026-12-23) met every loop row and exited 0, slow
after 12 min 11 s of wall time and 1,640 s of user time, fast after 16 min 23 s
and 2,036 s. The table below gives their figures.

.. list-table::
   :header-rows: 1

   * - Figure (run)
     - slow, 31faf0d
     - fast, 31faf0d
   * - freq_error_ppm, phase_drift_ps (settling run)
     - 1.614, 0.2615
     - 0.3226, 0.001782
   * - count_errors, sign_errors (two step runs)
     - 0, 0
     - 0, 0
   * - step_mismatch_pct against the settling run
     - 4.323 %
     - 3.942 %
   * - step_mismatch_pct against the +0.5 ns and −0.5 ns step runs
     - 2.535 %, 19.9 %
     - 3.157 %, 5.802 %
   * - step_mismatch_pct (worst)
     - 19.9
     - 5.802
   * - share of the step taken up in ten cycles, +0.5 ns run (model, transistors)
     - 0.337, 0.353
     - 0.261, 0.230
   * - share of the step taken up in ten cycles, −0.5 ns run (model, transistors)
     - 0.563, 0.364
     - 0.227, 0.169
   * - mean ratio of the two runs (transistors to model)
     - 0.80
     - 0.82
   * - worst settled vtune less vcp (VCO runs of the fit)
     - +19.4 mV
     - +5.3 mV
   * - band, Kvco, pump code (oscillator fit)
     - 4, 337 MHz/V, 6
     - 8, 211 MHz/V, 7
   * - VCO before the jump (start run)
     - +1,645 ppm
     - +1,488 ppm
   * - alignment runs (CPU)
     - 2 (51 s)
     - 2 (54 s)
   * - start, settling and step runs (CPU)
     - 130, 369, 416 and 419 s
     - 209, 423, 606 and 619 s
   * - loop model from the step runs' state (CPU)
     - 2 s
     - 2 s

The −0.5 ns comparison at slow lies 0.1 % inside the row's limit. At every
corner the transistors take up less of the −0.5 ns step than the model, by 0.20
of the step at slow, 0.13 at tt and 0.06 at fast, while the +0.5 ns runs agree
within 0.03. The −0.5 ns step is corrected mostly by the pump's offset sink,
which on the tt records of 10772e0 discharges the filter at about 29 uA in place
against the 35 uA that the pump bench gives the model.

CPU time
--------

The table below gives the CPU time of each run of the bench at tt in the three
bench runs, from their notes. The whole bench's user time is from
/usr/bin/time around signoff.

.. list-table::
   :header-rows: 1

   * - Run
     - 10772e0 (s)
     - 8f48793 (s)
     - 5c17338 (s)
   * - oscillator fit (VCO runs)
     - 91 (13)
     - 93 (12)
     - 82 (12)
   * - divider delay run
     - 37
     - 36
     - 33
   * - loop model (block runs and step run)
     - 5
     - 5
     - 6
   * - alignment runs
     - 130 (5 runs)
     - 131 (5 runs)
     - 55 (2 runs)
   * - transistor start run
     - 235
     - 230
     - 186
   * - settling run
     - 495
     - 467
     - 416
   * - +0.5 ns and −0.5 ns step runs
     - 717, 731
     - 681, 688
     - 625, 614
   * - loop model from the step runs' state
     - –
     - 3
     - 2
   * - whole bench, user time
     - 2,436
     - 2,329
     - 2,018

Two cuts hold the figures. The fit runs the fitted band's mid point once instead
of twice (one VCO run of about 8 s). The second alignment run takes its gate and
phase from the first run's records (``loop.predicted_divider``, which counts the
first run's VCO edges with the modulator's outputs as the behavioural divider
does), and at tt it landed 0.002 ps from the target, so the settling run started
after two alignment runs instead of five, 55 s of CPU against 130 s. The model
from the step runs' state adds 2 to 3 s. The other runs differ by up to 21 %
between the bench runs with the load of the machine, so the whole bench's 2,018 s
against 2,436 s overstates the saving, which is about 85 s of the runs named.

8 Truncation tolerance trials
=============================

Settling run
------------

The settling deck holds XSPICE devices (the fitted oscillator, the behavioural
divider in d_cosim and their bridges), so ngspice cuts trtol from 7 to 1 for the
whole deck, and the settling run takes about 98,000 time points for its 3.2 us,
some 205 a reference cycle. Every oscillator edge is an event that the analog
step must meet, and the steps between them around the detector and pump edges
are bound by the truncation error. A looser trtol was tried and is not used.

The settling run of ``signoff sim signoff/lanepll.toml loop --corner tt`` at
commit fc87b73 (schematic, 2026-12-23, trtol 1) was run again by hand from its own
folder with xtrtol 3, 5 and 7, one ngspice process each in an ngspice slot beside
the bench's other runs. Each record was read with the bench's own functions: the
count of every divider cycle against the modulator, freq_error_ppm,
phase_drift_ps, the lock offset and the comparison with that bench's step run of
the loop model. The table below gives the results, with the same bench at commit
ecb09e4 (xtrtol 3 in the deck) and two hand runs at trtol 1 from that bench's
folder, at its starting phase and 0.0043 degree (3 fs) below it.

.. list-table::
   :header-rows: 1

   * - Run (tt)
     - Time points
     - CPU (s)
     - freq_error_ppm
     - phase_drift_ps
     - Lock offset (ns)
     - Against the model (%)
   * - bench fc87b73, trtol 1, phase 326.402649
     - 98,383
     - 653
     - 1.414
     - 0.1456
     - 0.8985
     - 7.677
   * - hand, as above, trtol 3
     - 66,013
     - 470
     - 0.195
     - 0.09317
     - 0.8861
     - 7.302
   * - hand, as above, trtol 5
     - 51,897
     - 388
     - 1.202
     - 0.006071
     - 0.8831
     - 6.503
   * - hand, as above, trtol 7
     - 44,937
     - 314
     - 3.655
     - 0.7098
     - 0.9002
     - 7.274
   * - bench ecb09e4, trtol 3, phase 326.404274
     - 66,059
     - 430
     - 8.469
     - 2.196
     - 0.8864
     - 7.379
   * - hand, as above, trtol 1
     - 
     - 647
     - 1.151
     - 0.06664
     - 0.8988
     - 7.692
   * - hand, as above, trtol 1, phase 326.4
     - 
     - 650
     - 2.294
     - 0.3722
     - 0.8981
     - 7.653

Every run counted 470 divider cycles against the modulator with none missed.
The second alignment run of the bench at trtol 3 gave a starting phase 1.1 fs of
the oscillator's period from that at trtol 1, and the settling runs from it at
trtol 3 and 1 ended 7.3 ppm apart. Over the last 60 reference cycles of the trtol 3 run the
mean phase error fell by about 4.5 ps, where the trtol 1 runs moved by up to
2.6 ps over their last 180. Over three starts the figures at trtol 1 stayed within
1.15 to 2.29 ppm and 0.07 to 0.37 ps, while at trtol 3 two starts gave 0.195 and
8.469 ppm. The fitted oscillator's phase is the sum of its frequency at each time
point times the step, so the longer steps are a likely cause. The settling deck
therefore keeps trtol 1, and the saving would have been
about 220 s of CPU a corner in the settling run and 30 s in the alignment runs.

Step runs at trtol 5
--------------------

Both step runs of the bench at commit fc87b73 (trtol 3) were run again by hand from their
folders at trtol 5 and read with the bench's record readers. The table below
gives the results.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - +0.5 ns, trtol 3 / 5
     - −0.5 ns, trtol 3 / 5
   * - wrong cycles
     - 0 of 11 / 0 of 11
     - 0 of 11 / 0 of 11
   * - pump charge (fC)
     - +1822.0 / +1741.2
     - −2862.8 / −2912.4
   * - share of the step taken up after ten cycles
     - 0.328 / 0.350
     - 0.426 / 0.413
   * - largest change of the response (share of the step)
     - 0.022
     - 0.012
   * - VCO before the jump, trtol 5 against 3
     - +193 ppm
     - +193 ppm
   * - largest divider edge shift
     - 17.2 ps
     - 12.0 ps
   * - CPU (s)
     - 900 / 618
     - 874 / 652

The change is smaller than that from trtol 1 to 3, and the step runs would take
about 30 % less CPU. It is not made. step_mismatch_pct at slow stood at 18.06 %
in the CI run of commit c28c4ba, 1.9 points inside the row's limit, and a
response moved by up to 0.022 of the step can move it by as much. Trtol 7 had stopped both fast runs (section 3). Runs at slow and fast are
needed first.

9 Runs cut for the CPU budget
=============================

Some 70 % of the bench's CPU time at tt goes to its transistor runs. The start
run and the two step runs each simulate the whole deck, and each step run
simulates again the 32 ns before the jump that the start run has made. Their
decks, tolerances and lengths are unchanged, and the cuts are in the runs
around them.

- The fit finds its band from the two end bands, whose mid-window frequencies
  put the crossing of 4.0 GHz on a line of 1/f² against the code, and then runs
  the pair of codes around it, moving one code at a time until the pair brackets
  4.0 GHz. It took 8 VCO runs at each corner, where the coarse pass and the codes
  after it took 12 to 14.
- The settling run starts from the gate and phase that the first alignment run's
  records predict, without a second alignment run. Up to the pump enable the
  settling deck is the alignment deck, so the settling run checks its first
  divider edge against the predicted one. Where they differ by more than 1 ps,
  the alignment runs from the predicted timing and the settling run is made
  again.
- The settling run lasts 400 reference cycles instead of 480 (table below).
- A transistor run that stops on a time step too small at trtol 3 is run again
  at trtol 2 before trtol 1. The hand runs of section 3 gave the same codes at
  both tolerances, and trtol 2 took 1,115 s against 1,574 s.

The settling run of ``signoff sim signoff/lanepll.toml loop --corner tt`` on
commit 1bef93e with the band search and the predicted alignment (extracted
bank, 480 cycles) gave freq_error_ppm 3.944 and phase_drift_ps 0.7268, the
figures of the CI run of commit ba730b2. Its record, read with the bench's
functions at earlier ends, gives the figures below.

======================  ================  ================  ==========================
End (reference cycles)  freq_error_ppm    phase_drift_ps    Against the model (%)
======================  ================  ================  ==========================
320                     7.280             1.831             9.269
340                     7.579             2.179             9.257
360                     5.008             0.7493            9.259
380                     1.554             0.3419            9.239
400                     1.862             0.519             9.227
420                     0.3932            0.1158            9.235
440                     0.7321            0.08243           9.235
460                     0.7401            0.1752            9.253
480                     3.944             0.7268            9.233
======================  ================  ================  ==========================

From 380 cycles on, both figures wander within 0.39 to 3.94 ppm and 0.08 to
0.73 ps, the run's numerical floor, as the trtol trials of section 8 found with
other starts. Up to 340 cycles they stand above it while the loop still settles.
The tolerance of the two rows is taken from this spread, 3.6 ppm and 0.65 ps.

The settling run of 400 cycles, made again by hand from that bench's folder,
gave the same oscillator edges as the first 400 cycles of the 480-cycle run, to
the femtosecond: freq_error_ppm 1.862, phase_drift_ps 0.519, 390 divider cycles
counted with none missed, and 9.227 % against the model. It took 470 s of CPU,
against 659 s for 480 cycles in the bench beside more runs.

Both step runs of that bench were run again by hand from their folders at
trtol 2, a finer run than the bench's trtol 3, and read with the bench's own
functions (``python3 -m lanepll.loop --compare``). The table below gives the
results. The difference sets the tolerance of the step rows at 1.3 points of
step_mismatch_pct, and of the rerun at trtol 2.

==========================================  ==================  ==================
Figure (tt)                                 trtol 3 (bench)     trtol 2 (hand)
==========================================  ==================  ==================
Wrong cycles, +0.5 / −0.5 ns                0 of 11 / 0 of 11   0 of 11 / 0 of 11
Pump charge (fC), +0.5 / −0.5 ns            +1797.6 / −2846.4   +1849.6 / −2826.0
Start from the lock offset, +0.5 / −0.5 ns  +0.267 / −0.733 ns  +0.270 / −0.730 ns
VCO before the jump                         +1521 ppm           +1443 ppm
Against the model, +0.5 / −0.5 ns           8.998 / 19.21 %     10.31 / 18.29 %
Largest divider edge shift                                      6.5 ps
CPU, +0.5 / −0.5 ns                         847 / 848 s         979 / 916 s
==========================================  ==================  ==================

The bench's lock offset is the mean divider lag over the settling run's last 75
divider edges, and the model's runs from the step runs' state start from it. At
400 cycles it came out 0.7 ps later at tt (0.9020 against 0.9013 ns), and the
comparison with the −0.5 ns run, read again from the bench's records with that
offset, moved from 19.21 to 19.27 %, inside the tolerance above.

``signoff sim signoff/lanepll.toml loop`` at slow and fast on commit f61d643
(extracted bank, 2026-12-24, beside other benches on eight cores) gave the
figures below, with those of the CI run of commit ba730b2 before the cuts. At
fast the −0.5 ns step run stopped on a time step too small at trtol 3 and ran to
its end at trtol 2, so the loop rows at fast have figures from this bank for the
first time.

======================  ====================  ======================  ======================
Figure                  tt, before / after    slow, before / after    fast, before / after
======================  ====================  ======================  ======================
freq_error_ppm          3.944 / 1.862         2.859 / 3.858           none / 0.09721
phase_drift_ps          0.7268 / 0.519        0.598 / 0.9498          none / 0.03912
count_errors            0 / 0                 0 / 0                   none / 0
sign_errors             0 / 0                 0 / 0                   none / 0
step_mismatch_pct       19.21 / 19.27         19.71 / 19.85           none / 16.92
VCO runs of the fit     12 to 14 / 8          12 to 14 / 8            12 to 14 / 8
Bench CPU               3,132 / 2,154 s       2,685 / 2,192 s         4,395 / 3,756 s
======================  ====================  ======================  ======================

The bench at tt on commit a4962f8 (extracted bank, 2026-12-24, a quieter
machine) printed the tt figures above, those read from the first bench's records
with the 400-cycle offset. Its runs took 90 s (fit), 31 s (divider delay), 9 s
(model), 30 s (one alignment run), 226 s (start run), 396 s (settling run) and
660 and 704 s (step runs), 2,154 s in all, against 2,942 s for the first bench
run with 480 cycles on a busier machine. At fast the bench CPU holds about 530 s of the −0.5 ns run that stopped
at trtol 3, and 1,217 s for its rerun at trtol 2. Every change stays within the
tolerances above, and step_mismatch_pct, set by the −0.5 ns run at every corner,
stays under its 20 % limit by less than its own 1.3-point tolerance at tt and
slow.

The bench stays well over its share of 1,200 s a corner. The start run and the
two step runs took 2,050 s at tt, 1,411 s at slow and 2,505 s at fast, and
none of their decks, tolerances or lengths was changed. They do not start in
lock. When the oscillator starts, the varactors lift vtune by about 100 mV within
2.5 ns (0.724 V mean over 2.5 to 5 ns against its preset 0.622 V at tt), and the
filter then settles over tens of nanoseconds. At the jump, 32 ns in, vtune still
stands at 0.639 V, vcp at 0.636 V and C1 at 0.623 V, and the VCO has come down
from +6,400 ppm in the first 2.5 ns to +1,520 ppm. A start from the filter's
settled state would let the pre-roll shrink, but it changes the state from which
both step runs leave, and so their figures.
