=============
Loop failures
=============

Offset current pulled vtune down before the loop closed
--------------------------------------------------------

In the first settling runs the pump was enabled at time zero. Its 20 uA offset
sink ran for 40 ns before the first divider edge and pulled vtune from 0.60 V to
0.36 V, so the run began with a large frequency error and left the window. The
pump is now enabled 1 ns after the first divider edge, when the detector is idle.

Behavioural divider divided by 16 at first
------------------------------------------

The d_cosim outputs read 0 until the modulator's first output event, so the
behavioural divider's first cycles took P = 0 (16 cycles). The divider's input is
now gated until the modulator output is valid, and the alignment is measured from
the eighth divider cycle on.

Alignment moved by part of a cycle more than asked
--------------------------------------------------

Shifting the divider's start also changes which modulator output its first cycle
takes, so the mean lag moved by up to one VCO period more than the shift. The
alignment now repeats from the measured lag, up to six times, and fails the bench
unless it lands within 20 ps of the target.

Vtune jump with an earlier pump revision
----------------------------------------

With an earlier revision of the pump the settling run at tt stayed 28 ppm off,
because vtune jumped by about 30 mV at 1.5 us while the detector pulses stayed
normal, so the pump itself delivered the extra charge. The pump was reworked (a
two-stage replica follower and a 10 pF dump capacitor) and the same swap then
settled to 0.13 ppm and 0.22 ps.

Whole deck had no operating point
---------------------------------

The whole transistor deck failed its operating point, in gmin and source
stepping, because the divider's latches have no easy DC solution. Starting with
uic instead left the bias block off (vbn at 0.1 V) and the tanks swinging 4 V.
The deck now takes the operating point with a shunt on every node and a nodeset
on vbn, and a 20 mV offset on the I tank at the operating point starts the
oscillator within 2 ns. A 1 Gohm shunt served at tt and slow, but at fast the
first time point failed with "Timestep too small" on the reference buffer after
an operating point with NaN branch currents; 10 Mohm, the value the divider's
own testbench uses, converges at all three corners.

VCO runs inside the loop bench lacked the qvco level
----------------------------------------------------

The signoff netlist holds the leaf blocks only, so the oscillator fit failed with
"unknown subckt qvco". The loop bench now writes one file that includes the leaf
netlist and the levels above it (qvco, mmd, lanepll).

Phase steps in the settling run with the series-switch pump
-----------------------------------------------------------

With the pump revision that enabled its out side through a series switch, the
settling run at tt (pump code 3) showed steps of about −200 to −300 ps in the
VCO phase at 0.37, 1.4 and 2.3 us, which the loop then pulled back, and ended
at 16.3 ppm and 3.4 ps, inside the rows only by a small margin. A comparison
with a modulus pattern from an Icarus run was first taken for a divider slip,
but that pattern starts from another reset phase, so it proved nothing. With
the enable moved into the switch gates the same run ends at 0.47 ppm and
0.055 ps with no such step (CI run of this release), so the steps are put down
to the series-switch revision, whose up path also failed at slow (see the pump
failures). No further cause was sought.

Detector paired the wrong edges at the reference jump
-----------------------------------------------------

In the transistor run at slow the net pump charge after a +0.5 ns step came out
at −3.7 pC and vtune fell from 0.55 V to 0.29 V in ten cycles. Before the jump
the divider happened to lead the reference by about 1.1 ns, so the divider edge
just before the jump found no reference edge ahead of it and latched dn until
the jumped reference arrived 5 ns later. The detector then paired each divider
edge with the following reference edge, a 5 ns error of the wrong sign. Where no
reference edge leads that divider edge by less than half a period, the run now
places one 0.3 ns ahead of it, with its falling edge between the same two
retime samples as the dropped one, so the divider edges up to the jump are those
that the short first run found.

Settling run lost a divider edge in d_cosim
-------------------------------------------

At tt one divider cycle of the settling run held 28 oscillator cycles where the
modulus was 27 (section 4 of "lanepll closed-loop bench"). The d_cosim code model
of ngspice cuts the analog step when an output of the co-simulation comes more
than its delay after the input that caused it, and then discards the inputs still
queued for that step, although it has already recorded their new levels. With a
1 ps delay on the divider, any output could cut the step and drop a queued edge.
The divider's delay was raised to 150 ps (it now comes from the divider bench at
the corner) and the settling deck bounds the step to two thirds of it, so the
output always comes within the delay and nothing is dropped. Every run counts each
divider cycle against the modulus that the modulator issued.

Two Verilator libraries crashed ngspice
---------------------------------------

The first fix for the lost edge put the modulator and the counter into two d_cosim
instances. ngspice 45 ended with a segmentation fault at the first time point,
after the warning "Duplicate value 1 in cm_irreversible()", both for the modulator
and counter libraries side by side and for two instances of the modulator library
alone. One Verilator instance a deck is therefore kept, and the step bound above
serves instead.

Model step found no lock voltage in the loop's band
---------------------------------------------------

In the first tt run with the loop model wired in (commit b2ecc48, merged circuit),
the loop bench's fit chose band 4 for 4.0 GHz, but the model's own oscillator fit
did not reach 4.0 GHz in band 4 anywhere between 0 and 1.5 V, so the model's step
run stopped and the bench ended without figures. The model's step now takes its
oscillator from the loop bench's own fit (the chosen band, its five tuning points
at the corner temperature), so it runs in the band that the transistors run in.
The window, filter and pump currents still come from the model's own block runs.
The model bench's fit over all bands and temperatures was not changed, and why it
misses 4.0 GHz in that band was not sought.

Settling run not aligned with the two-cell divider
--------------------------------------------------

At tt, with the two-cell divider (divider delay 433 ps, pump code 7), the six
alignment runs of the loop bench gave mean lags of 2392.7, 1090.9, 916.7, 1416.7,
1075.8 and 916.7 ps against the target of the lock offset plus 0.5 ns (1166.7 ps),
and the settling run never started. Two faults were found.

The second run was 76 ps short, and the correction took the oscillator's initial
phase below zero. The phase was wrapped to 336 degrees, which moves every VCO
edge a whole cycle earlier, so the lag fell by 174 ps instead of rising. The
alignment now moves the gate by the cycle that a wrap takes. With that fix alone
the same tt bench aligned in four runs (2392.7, 1590.9, 1075.8 and 1166.7 ps) and
met its rows (make loop at tt, commit 9bbf70e).

A scan of the oscillator's start phase at one gate time gave mean lags from 0.925
to 1.150 ns and then 1.381 to 1.400 ns, nothing in between, and one start in the
jump failed its cycle count (27 VCO cycles in a cycle whose issued modulus was
26). The first divider edge comes about 4 ns before the regular ones, and for
that target it met the modulator's update on the falling reference edge. The
modulus retimed on it then flips between two values, which moves every later edge
by one VCO period. The settling run now starts with the divider 0.5 ns ahead of
the lock offset, which is also the sign of the loop model's reference step. Its
first divider edge then lies about 1 ns clear of the update, and the alignment at
tt reached 0.1667 ns against a target of 0.1667 ns in four runs (by hand, at the
tt fit of that run, without the wrap fix).

Both changes are in the bench. A unit test drives the alignment with a stand-in
deck whose every gate setting moves the mean by its own part of a cycle
(tests/test_loop.py); it fails when more than 4 of its 200 cases miss.

Modulator updates missing from the settling run's record
--------------------------------------------------------

The loop bench at slow on commit 018b52e (``signoff sim signoff/lanepll.toml
loop --corner slow``) failed its settling run: divider cycles 18 and 19 held 27
VCO cycles where the record of P gave a modulus of 26. The run repeated the
failure from its own folder, also with the analog step bounded to 100 ps. The
divider's internal edges fell within 6 and 22 ps of two falling reference
edges, and the record of P lacked exactly the two updates of those edges
(26 to 27 and back), while the counts matched the updates that the modulator
makes. The cause, read in the d_cosim code model of ngspice 45: the model
replays an analog step's queued inputs once the step is accepted, and when two
of them each change outputs, its second output call marks the outputs that the
first call changed as unchanged, so that change never reaches its node. The
behavioural divider fell at half its cycle, which near lock lies within a few
picoseconds of the reference's falling edge, where the modulator in the same
instance updates P; the record then lost the update, while the counter, inside
the co-simulation, used it. The counter was right and the record was wrong.

The divider's output now falls two VCO periods after it rises (only the rising
edge is used), which keeps its fall about 2 ns from the reference's falling
edge in and near lock. The RTL test of the divider checks the pulse width. The
start in the jump that failed its count in the alignment work above (27 cycles
for a modulus of 26, its first edge at the modulator's update) fits the same
cause. A divider edge that meets the update still hides it; the settling run's
count then fails the run rather than passing a wrong one.

Model's moduli one cycle behind the step run's
----------------------------------------------

The first runs of the loop model from a step run's state took the model's
divider edge before the jump at a fixed place after its pre-roll. On the records
of the tt bench of commit 10772e0, the model's moduli after that edge were the
step run's shifted by one cycle (27, 26, 27, 27, 26 against 26, 27, 27, 26, 27),
so its divider edges carried another part of the modulator's pattern, each up to
a VCO period off, and the two responses differed by 3.4 and 8.3 % of the step. The
model's edge before the jump is now the first after the pre-roll from which the
model's next eleven moduli are those of the step run, and the model run after the
jump fails unless its moduli are those of the step run.

Hold of the model's filter pulled the wrong way
-----------------------------------------------

The model's hold of vcp and C1 at a step run's voltages pulled C1 to 0.695 V
where the step run had 0.671 V. A braced parameter sum such as {v_start + dv_c1}
goes into a B-source expression as its text, so "v(c1) - {v_start + dv_c1}" read
as v(c1) − v_start + dv_c1 and the offset took the wrong sign. The sums are now
in parentheses. The hold went from 500 ohm to 5 ohm at the same time, since at
500 ohm the currents of the filter's own resistors between the held nodes (5 uA
through R1) left vcp 1.5 mV off its target.

Model's detector out of step after its pre-roll
-----------------------------------------------

The first tt bench with the comparison against the step runs (commit 8f48793,
``signoff sim signoff/lanepll.toml loop --corner tt``) missed model_agreement at
353.1 %: the model from the +0.5 ns run's state took up −3.27 of the step in ten
cycles, and from the −0.5 ns run's state 0.88, against 0.26 and 0.24 in the step
runs. After the pre-roll the model's divider edges lagged the reference by about
3.4 ns, and its detector, which had met a divider edge before a reference edge in
the first irregular cycles, paired each divider edge with the reference edge after
it. When the pump was enabled the down output was set, and the pump discharged vcp
by about 60 mV a nanosecond. The hold now also resets the model's detector, so
that it starts idle at the release, and the pre-roll is tried from up to eight
starts of the model's count until an edge with the right moduli lies 0.3 ns to
half a period behind a reference edge. The same records compared by hand with
the repaired bench gave 1.17 and 13.17 % (section 7 of "lanepll closed-loop
bench").

Halved loop gain not seen by the comparison against the step runs
-----------------------------------------------------------------

The comparison against the step runs was made to catch a top level whose loop
gain differs from the block benches. Halving the model's pump current, or its
oscillator gain at the start vtune, and comparing again on the records of the tt
bench of commit 5c17338 (hand runs with the patches of tests/cases/loop) gave a
worst mismatch of 10.4 and 9.5 %, less than the 12.7 % of the model as it
stands, and well inside the row's 20 %. In ten reference cycles the loop takes up only 0.15 to 0.37 of
the step, so even a gain off by a factor of two moves the response by at most
about 0.2 of the step, and the step runs already differ from the model by up to
0.13. The comparison as defined therefore can't catch a halved loop gain. The
mean of the two step runs' responses after ten cycles, in which the lock offset
and the VCO's frequency error before the jump cancel, was 0.80 of the model's,
and 1.52 of each halved model's. That ratio is printed as a note, and no
row is held to it.

Counter of the behavioural divider never takes its reset
--------------------------------------------------------

A prediction of the alignment runs from the records of one of them matched the
settling deck only when the counter of bench/behav_div.sv was taken to start from
zeros: its first cycle ends when the count wraps (32 VCO cycles) and its second
takes P = 0 (16 cycles). The reset input is low from time zero, and d_cosim passes
no falling edge of it, so the counter's reset branch never runs. The alignment
measures its lag from the eighth divider cycle on, so no figure is affected, and
the counter was left as it is.

Model started off the transistor loop's frequency
-------------------------------------------------

With the new pump, the comparison against the −0.5 ns step run at slow read
25.93 %, over the row's 20 %. The transistor VCO ran 1,634 ppm above the fit at
the run's vtune, and the model, started at that vtune, ran at the fit's
frequency, so the difference of the two frequencies entered the comparison as
about 0.2 of the step, with opposite signs in the two runs. The model now starts
at the run's measured frequency before the jump (its a0 moved), and the same
corner gave 18.31 % ("lanepll closed-loop bench", section 7).

Whole-IP decks stopped at their operating point
-----------------------------------------------

With the bias hold switches, the pump reference and the bank pull-downs of
this release, the power deck's operating point failed at tt (gmin stepping,
source stepping and the transient op, CI runs of commits 951182a and
cd226f0), and the transistor loop's start run at fast found its operating
point only by source stepping and then stopped at 2.3 ns with a timestep too
small at vmid (CI run of commit cd226f0). A 1e12 ohm shunt on every node
(rshunt) lets both converge: by hand, the start run at fast ran to its end,
and the power deck gave 48.87 mW at tt (`signoff sim`). The shunt moves a
varactor gate behind 2 Mohm by about 2 uV; the 10 Mohm shunt tried earlier
moved the VCO by 3 %.

Settling figures noisy at a looser trtol
----------------------------------------

With xtrtol 3 in the settling deck (commit ecb09e4), the loop bench at tt printed
freq_error_ppm 8.469 and phase_drift_ps 2.196, against 1.414 and 0.1456 at
trtol 1. Its alignment had started the settling run 1.1 fs of the oscillator's
period from the trtol 1 bench, and the same start at trtol 1 gave 1.151 ppm.
The fitted oscillator integrates its frequency over each analog step, and the
longer steps of trtol 3 are the likely cause. The settling deck is back at
trtol 1 ("lanepll closed-loop bench", section 8).

Transistor step run stopped at fast with the extracted bank
-----------------------------------------------------------

In the CI run of commit 2a3b4db, the first with both banks extracted, the
−0.5 ns transistor step run at fast stopped at 58.7 ns of its 106 ns on a time
step too small (6e-24 s, no node named), at the trtol of 3 that the transistor
runs use. The start and +0.5 ns runs at fast and every run at tt and slow ran
to their ends. A run that stops this way is now made again at trtol 1, the
tolerance that XSPICE sets, which costs about 40 % more CPU time on that run
alone. By hand, the same deck from the CI run's folder ran to its end at
trtol 1 (1,574 s of CPU) and at trtol 2 (1,115 s), with the same retimed codes
in every divider cycle ("lanepll closed-loop bench", section 3).
