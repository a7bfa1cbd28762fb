===============================
lanepll multi-modulus divider
===============================

1 Design
========

The multi-modulus divider (spice/mmd.sp) divides the I tank by 16 + P, with P from
0 to 15, and gives fdiv to the phase detector. It is a Vaucher chain of four 2/3
cells. The first two cells (div23cml) are CML. The first is clocked by divbuf and
the second by the first cell's output buffer, each through an AC coupling that
rebiases the clock at about 0.8 V. The second cell's output goes through the
AC-coupled converter (cml2cmos) into two TSPC cells (div23tspc). The modulus bits
are retimed by four static flops (retime) on the falling edge of fdiv, which is
the modout of the first TSPC cell. fdiv also drives the modin of the second CML
cell, the clock pin of the detector's sg13g2_dfrbp_1 and the retime flops. The
first cell takes its modin pair from the second cell's CML modout pair.

The blocks of the chain are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - divbuf
     - inp inn outp outn vbn vdd vss
     - CML buffer from the tank into the divider, 1 mA, AC-coupled input
   * - div23cml
     - inp inn p modinp modinn modoutp modoutn outp outn vck vbn vdd vss
     - CML 2/3 cell, two in chain, four latches at 300 uA and an output buffer at
       600 uA into 1 kohm
   * - cml2cmos
     - inp inn out vdd vss
     - Self-biased inverter behind 150 fF, then one driver into ck2
   * - div23tspc
     - in p modin modout out vdd vss
     - TSPC 2/3 cell, two in chain
   * - retime
     - d clk q vdd vss
     - Static flop for one modulus bit, samples on the falling edge of fdiv

The modin of a CML cell is a differential pair that steers the tail of latch 3
between its data pair and an override. From the CML cell behind it the pair swings
0.45 V. From fdiv, modinn is tied to the cell's own vck, which the CMOS level of
fdiv clears on both sides.

A code that is on d0 to d3 when fdiv falls after rising edge k sets the cycle
from edge k+1 to edge k+2 to 16 + P input periods, so a code retimed on fdiv sets
the cycle after next, as with one CML cell. fdiv is the modout of a cell one place
further down the chain than before and stays high for about 4.5 input periods at
tt and 4.0 GHz (5 at slow and 5.0 GHz). A code that follows rising edge k by less
than that counts from edge k+1. In the hand runs of section 4 every switch of the
code gave the new modulus from exactly the cycle that this rule predicts.

2 Modulus loop of the first cell
================================

The speed of the chain is set by the first cell's modulus loop, not by the
toggle rate of its latches. After the first cell's output changes, its modin must
arrive and leave within about two input periods, or the cell swallows a period
too often or not at all. With one CML cell that loop ran through the converter
and the first TSPC cell, 376 ps at slow, and failed from 4.50 GHz. With two CML
cells it runs through the first cell's output buffer and latch 3 of the second
cell only, and the converter and TSPC delay sit in the second cell's loop, which
has two periods of the second cell's clock (four input periods).

The stages were traced at slow and 5.0 GHz (hand run of bench/div.cir on the
schematic at commit ea6a116, slow tank levels) from the rising input crossing
through each cell output to the fdiv rising edge. The delays are given below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Delay at slow (ps)
   * - Input to first CML output (divbuf, latch 2, output buffer)
     - 150
   * - First to second CML output
     - 115
   * - Second CML output to ck2 (converter)
     - 150
   * - ck2 to fdiv (first TSPC cell, end-of-cycle latch)
     - 73
   * - Input to fdiv
     - 486

3 Testbench
===========

The div bench is a command bench (``python3 -m lanepll.div``, lanepll/div.py)
around the deck bench/div.cir. The deck drives divbuf from a sine through 50 ohm
on each side, at the single-ended swing and common mode of the I tank, and loads
fdiv with one sg13g2_dfrbp_1 clock pin and 10 fF of route. The divider and divbuf
have their own supplies so that their currents are measured apart. By default the
modulus is 16 for 6.5 divider cycles and then 31 for five, the plan of a search
run.

The deck's parameters are listed below. Each can be set from a second file of
.param lines, as the bench does.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - fin
     - 4.4e9
     - Input frequency (Hz)
   * - swing, common
     - 1.35, vdd (the tt tank)
     - Single-ended peak-to-peak swing and common mode of the source (V)
   * - first, second
     - 16, 31
     - Modulus before the first switch and after it
   * - tsw1, tstop, tsw2
     - 6.5 cycles of first, then five of second, twice tstop
     - Switch to second, end of the run, and switch back to first (s)
   * - points
     - 25
     - Time points an input period: the step is held at 1/(points fin) (section 9)

The deck runs by hand after ``make headers`` with ``make deck BENCH=div`` (add
``CORNER=slow``), and writes div.dat with the source, both CML outputs, ck2 and fdiv.

At each corner the bench does the following.

1. A run of four input periods at 4.0 GHz gives vhi from the bias block.
2. ``lanepll.vco.point`` runs the QVCO at band 0 and vhi + 50 mV. Its frequency is
   f_vco_max, and its I tank gives the source's swing and common mode.
3. A run at 4.0 GHz dividing by 16 for eight cycles gives the chain delay and the
   divider current. Its cycles after the first two must each hold 16 input
   periods, or the bench fails. It runs beside the first round of the search, and
   its deck is the one that the bench ran before the cut of section 10, switch
   times included, since the PWL breakpoints place time points.
4. A search on the grid f_vco_max (1 + 0.025 k), k from −20 to 16 (0.5 to
   1.4 f_vco_max), finds f_divider_max, the highest grid point that divides
   correctly. The first round runs the step that divided last at the corner
   (16 at tt and fast, 10 at slow, CI run of commit 2a3b4db) and the step above
   it. Where both divide the search climbs, where neither does it falls, by one,
   two and three steps a round and further as it goes, and between a step that
   divides and one that fails it runs the middle and both quarter points. A
   chain that fails at 0.5 f_vco_max fails the bench with no margin printed.

A run divides correctly when three cycles of 16, after the first two from the
operating point, and three cycles of 31 each hold exactly the modulus in force,
and at least three such cycles are seen in each. The code goes to 31 between
the falls of the sixth and seventh fdiv edges, and the cycle that the retiming
fall sets is not checked. A cycle's count is the time between consecutive
rising fdiv crossings in source periods, rounded. The fdiv edge trails a source
crossing by 2 to 5 ps at 4.66 GHz and tt, and a count of the source crossings
between fdiv edges then gave 15 and 32 for a pair of cycles that last 15.98 and
31.03 periods. A missing or
truncated record, or time that runs backwards, fails the bench. ngspice writes
some time points twice at source breakpoints, and these are read once.

The bench prints ``margin_pct = 100 (f_divider_max / f_vco_max - 1)`` and notes
with both frequencies, the delay, the divider power and the number of runs, and
its CPU time last. The delay is taken from each fdiv rising edge back through the
last ck2 crossing and the last crossing of each CML output, second cell first, to
the last rising source crossing before it, so no stage can be charged a whole
period. The loop bench can call ``lanepll.div.delay(header, cells, folder)``, which returns it in
seconds.

4 Results
=========

The figures below are from ``signoff sim signoff/lanepll.toml div`` at each
corner on 2026-12-22, on the schematic, with the cells and bench of commit
ea6a116. The CPU time is the user time of the signoff process, nearly all of it
in the bench's ngspice runs, on a shared machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - vhi (V), from the bias block
     - 0.7612
     - 0.7208
     - 0.8017
   * - Tank swing (V p-p) and common mode (V)
     - 1.351, 1.193
     - 1.049, 1.133
     - 1.726, 1.255
   * - f_vco_max, band 0 at vhi + 50 mV (GHz)
     - 4.5221
     - 4.5533
     - 4.4394
   * - f_divider_max, highest that divides (GHz)
     - 5.8788
     - 5.1794
     - 6.0487
   * - Lowest that fails (GHz)
     - 5.9353
     - 5.2363
     - 6.1042
   * - margin_pct (at least 10)
     - 30.00
     - 13.75
     - 36.25
   * - Delay, input to fdiv at 4.0 GHz (ps)
     - 433.4
     - 496.8
     - 379.0
   * - mmd power at 4.0 GHz (mW)
     - 4.41
     - 4.26
     - 4.73
   * - CPU time (s), eight ngspice runs
     - 844
     - 844
     - 969
   * - Wall time (min)
     - 14.1
     - 14.1
     - 16.2

With one CML cell (commits 6a6156c and dbb3fe4) the same bench gave 22.19,
-2.19 and 25.94 % at tt, slow and fast, with delays of 319.4, 373.9 and 272.6 ps
and 2.43, 2.23 and 2.76 mW. The second CML cell and the larger output buffers
add 1.65 mA at tt (2.0 mW), and the divider stays inside its 6 mW budget. The
delay from the input to fdiv grows by 114 ps at tt and 123 ps at slow, and the
loop bench takes it from ``lanepll.div.delay``.

A bench corner took 1001 to 1193 s of CPU in nine runs before, and 844 to 969 s in
eight runs now, although each run holds the larger chain. The bisection starts at
f_vco_max instead of 0.8 f_vco_max and takes five steps instead of six, so one run
is saved. Its resolution is 1.25 % of f_vco_max against 0.94 % before.
f_divider_max is always a frequency that divided, so a coarser step can only
report the margin low. The run lengths were kept, because the ratio check needs
two settling cycles and three checked cycles after each switch.

The moduli in use were also checked by hand runs of bench/div.cir at tt and
4.0 GHz (tt tank levels, commit ea6a116), judged by the bench's ratio check. The
results are listed below.

.. list-table::
   :header-rows: 1

   * - Moduli (first, second)
     - Cycles counted after the switches
     - Delay (ps)
     - mmd current (mA)
     - CPU time (s)
   * - 16, 31
     - 31 (seven cycles), then 16 (six)
     - 430 to 436
     - 3.67
     - 161
   * - 23, 27
     - 27 (six cycles), then 23 (seven)
     - 436 to 440
     - 3.68
     - 191

Both runs divide correctly. At slow and 5.0 GHz a hand run with moduli 16 and
31 divided correctly as well (attempt 10 of section 5).

5 Attempts at the margin
========================

Each attempt below is a hand run of bench/div.cir at slow on the schematic
(2026-12-22, cells changed in a scratch copy, source at the slow tank's 1.05 V
swing, or 1.0 V for attempts 0 to 3), judged by the bench's ratio check. The
count is the number of input periods in the divider cycles after the switch to
31. Attempts 0 to 8 start from the chain with one CML cell (commit dbb3fe4), and
none of them was kept. Attempts 9 to 11 start from attempt 8, and attempt 10 is
the chain now in spice/ (commit ea6a116).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from the cells in spice/
     - Input (GHz)
     - Count for 31
     - Input to fdiv (ps)
   * - 0
     - None
     - 5.0
     - 35
     - 376
   * - 1
     - CML output buffer at 1 kohm and 600 uA
     - 5.0
     - 35
     - 365
   * - 2
     - As 1, converter driver doubled (16u/8u)
     - 5.0
     - 39
     - 361
   * - 3
     - As 1, modin moved to latch 4 and p to latch 3
     - 5.2
     - 35
     - 368
   * - 4
     - As 3, converter at 12u/6u and 16u/8u, 16 um modin switch
     - 5.2
     - 35
     - 364
   * - 5
     - As 4, CML latches at half width
     - 5.2
     - 35
     - 331
   * - 6
     - As 5, converter coupling 600 fF and feedback 60 kohm
     - 5.2
     - 33
     - 341
   * - 7
     - As 6, modin back in latch 3
     - 5.05
     - 33
     - 340
   * - 8
     - Two CML cells ahead of the converter, fdiv from the first TSPC cell
     - 5.2
     - 27, 40
     - not traced
   * - 9
     - As 8, differential modin (second cell's modout pair into the first, fdiv
       against vck into the second)
     - 5.0
     - no fdiv edge
     - not traced
   * - 10
     - As 9, output buffers at 1 kohm and 600 uA
     - 5.0, 5.3
     - 31, 30
     - 486, 481
   * - 11
     - As 10, output buffers at 750 ohm and 800 uA
     - 5.3, 5.6
     - 30, 30
     - not traced

Attempt 8 did not divide correctly even at 16 and was not debugged. Two trials
that stopped the chain altogether (latch loads at 1.2 kohm, skewed converter
inverters) are in the divider failure notes. In attempt 9 the second cell did not
toggle behind the 2 kohm output buffer (failure notes). From attempt 10 on, the
count of 30 means that the first cell no longer swallows its period, where the
single cell swallowed too often. The larger buffer of attempt 11 lowered the first
cell's output swing (0.54 against 0.57 V differential at 5.3 GHz) and was not kept.

6 Planted fault
===============

The fault divider_latch3_load_width (tests/faults/latch3_load_width.patch, row
divider_speed) draws the latch 3 loads of div23cml at 0.5 um, the width of the
cell's clock bias resistors, so they are 3 kohm instead of 1.5 kohm. The modulus
pair of each cell then swings 0.9 V and settles twice as slowly. The chain still
divides at lower frequencies, but the first cell misses its swallow near
1.1 f_vco_max.

The faulted copy was run by ``LANEPLL_JOBS=1 signoff run signoff/lanepll.toml
--only faults -j 1`` at commit 510f5f8 (2026-12-22, schematic). Its div bench
figures at each corner are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - f_vco_max (GHz)
     - 4.5158
     - 4.5461
     - 4.4379
   * - f_divider_max (GHz)
     - 4.5723
     - 4.0488
     - 4.8262
   * - Lowest that fails (GHz)
     - 4.6287
     - 4.1199
     - 4.8817
   * - margin_pct (at least 10)
     - 1.25
     - -10.94
     - 8.75
   * - Delay, input to fdiv at 4.0 GHz (ps)
     - 437.0
     - 503.3
     - 381.2
   * - CPU time of the ngspice runs (s)
     - 781 (8 runs)
     - 1734 (14 runs)
     - 832 (8 runs)

The row failed at all three corners on its printed figure, in 3352 s of wall
time for the three corners. The margin at fast is only 1.25 % under the limit,
because 1.1 f_vco_max was the first frequency of the search that failed there, so
a shift of the VCO's top at fast can let the faulted copy pass. At slow the
faulted chain fails at f_vco_max, and the octave search adds six runs.

That run was stopped before the faults check gave its verdict. The CI run of
commit edc92c8 (clean clone, repaired QVCO) ran the whole faults check, which
passed: the faulted copy printed margin_pct of 7.50 % at tt and −3.12 % at
slow, so the row failed, but 10.00 % at fast, where the faulted chain divided at
exactly 1.1 f_vco_max. The fault is therefore caught at tt and slow only, and a
slip that fails the row at fast as well is still wanted.

Hand runs of bench/div.cir on scratch copies of commit da21dfa (corner tank
levels of section 4) chose the slip. They are listed below, judged by the
bench's ratio check.

.. list-table::
   :header-rows: 1

   * - Slip
     - Corner, input (GHz)
     - Count for 31
     - CPU (s)
   * - Latch 3 loads at 0.5 um (the fault)
     - fast, 4.883
     - 30, 30, 29, 30, 35, 31, 32
     - 141
   * - Latch 3 loads at 0.5 um (the fault)
     - tt, 4.974
     - 30 (seven cycles)
     - 140
   * - Latch 3 loads at 0.5 um (the fault)
     - slow, 4.0
     - 31 (seven cycles)
     - 144
   * - Clock pair of the second cell crossed
     - tt, 4.0
     - 30 (seven cycles)
     - 140
   * - Modulus pair route load at 30 fF instead of 3 fF
     - fast, 4.883
     - 31 (seven cycles)
     - 147
   * - Latch 3 loads at 55 um length (15 kohm)
     - fast, 4.883 and 3.0
     - 28 at both
     - 141, 149

A crossed clock pair into the second cell and the 15 kohm loads stop the first
cell's swallow at every frequency tried, so the bench would stop with no margin
rather than fail the row on its figure. The 30 fF route load divided at
1.1 f_vco_max at fast and does not fail the row.

The first planted fault of the one-cell chain (the converter's driver at a tenth
of its width) no longer fails the row, because the converter now sits in the
second cell's loop, which has four input periods to close. A hand run of that
patch at tt and 4.9743 GHz divided correctly by 16 and 31 with a delay of 540 to
550 ps (189 s of CPU). A slip that loads the output buffers at 2 kohm instead of
1 kohm failed at 5.0 GHz at slow but divided at 1.2 f_vco_max at tt.

7 Open points
=============

The divider_speed row is met on the schematic at every corner run (section 4).
The first cell now fails by missing its swallow from about 5.2 GHz at slow, and
the two-cell chain has not been traced stage by stage at that frequency.

The divider fails divider_speed at the slow and cold crossing: ss transistors,
1.14 V, −40 °C, wcs passives and rcoil 1.1, which the div bench (tt, slow and
fast) does not run. A run outside CI at that crossing wired divbuf, the mmd and
the detector's clock load as in the top level, drove the I side through 20 ohm
a side with a sine at the I tank's own swing and common mode for band 0 at vhi,
and stepped the modulus through 16 to 31 with every timing of a change against
the divider edge. The chain divided every modulus correctly at that crossing's
highest VCO frequency, and miscounted inside the 10 % margin above it, most
often on moduli with p1 set, the second CML cell's bit. That cell's modulus
loop, slowest at low supply and cold, has not been traced stage by stage, and
the divider is not mended for this crossing (pending, corner-crossings).

Before the cut of section 10 a clean bench corner took 824 to 969 s of CPU
(section 4 and below), and a faulted one 781 to 1734 s (section 6). The ratio check of the delay run was tried on the record of an
earlier 4.0 GHz delay run at tt (seven cycles of 16, none flagged), and it ran in
the three faulted corners and in the clean runs below.

The unpatched bench was run again with that check by ``LANEPLL_JOBS=1 signoff
sim signoff/lanepll.toml div`` at commit 7226468 (slow) and da27b62 (fast, which
changed only these notes), on 2026-12-22 on the schematic. The figures are listed below. tt was not run
again.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - f_vco_max (GHz)
     - 4.5461
     - 4.4379
   * - f_divider_max (GHz)
     - 5.1711
     - 6.0466
   * - Lowest that fails (GHz)
     - 5.2280
     - 6.1021
   * - margin_pct (at least 10)
     - 13.75
     - 36.25
   * - Delay, input to fdiv at 4.0 GHz (ps)
     - 496.8
     - 379.0
   * - mmd power at 4.0 GHz (mW)
     - 4.26
     - 4.73
   * - CPU time (s), user and system of signoff
     - 823 and 3 (eight runs)
     - 841 and 3 (eight runs)
   * - Wall time (min)
     - 13.7
     - 14.0

The deck also runs by hand after ``make headers`` with ``make deck BENCH=div``. A
hand run at tt took about 140 to 190 s of CPU at 50 points an input period
(sections 4 and 6), and takes 80 to 105 s at 25 (section 9).

8 Search in rounds
==================

In the CI run of commit edc92c8 the faulted copy of section 6 took 2,147 s of
wall time at slow, where its fourteen runs followed one another, and that one
bench corner set the length of the whole faults check. The search now runs its
points in rounds (section 3), and the delay run goes beside the first round.
Two hand runs of ``LANEPLL_JOBS=4 signoff sim signoff/lanepll.toml div`` at
commit 40534bd, which searched in five steps and three rounds, are listed below.
Both ran beside other ngspice processes on the same machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, clean
     - slow, faulted copy
   * - margin_pct
     - 36.25
     - −3.12
   * - Runs (search rounds)
     - 10 (3)
     - 18 (6)
   * - CPU time (s), user of signoff
     - 1,243
     - 2,487
   * - Wall time (s)
     - 514
     - 1,004

Both margins equal those of the CI run of edc92c8, as a search that runs every
point that a plain bisection asks for must. The search then went to four steps
(commit d6a43c4), which gives f_divider_max to 2.5 % of f_vco_max in two rounds
and one run fewer. That form was not run by hand. The CI run of commit 758404c
(clean clone, schematic) gave the figures below, the clean bench in the spec
check and the faulted copy of section 6 in the faults check.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - f_vco_max (GHz)
     - 4.3681
     - 4.2943
     - 4.4399
   * - f_divider_max, lowest that fails (GHz)
     - 5.8969, 6.0061
     - 5.2605, 5.3678
     - 5.9938, 6.1048
   * - margin_pct (at least 10)
     - 35.00
     - 22.50
     - 35.00
   * - Delay at 4.0 GHz (ps), mmd power (mW)
     - 432.5, 4.41
     - 496.9, 4.27
     - 378.5, 4.73
   * - CPU time (s), runs
     - 1,743, 10
     - 1,441, 9
     - 1,876, 10
   * - Faulted copy: margin_pct
     - 7.50
     - −3.12
     - 10.00
   * - Faulted copy: CPU time (s), runs, rounds
     - 1,292, 10, 2
     - 2,246, 16, 4
     - 1,116, 9, 2

The margins at tt and fast fell from 36.25 to 35.00 % with the coarser step,
since f_divider_max is the highest point that divided. The faulted copy still
meets the row at fast, where it divides at exactly 1.1 f_vco_max. Its slow corner
set the length of the faults check, 932 s against 2,169 s before. In the spec
check the bench took 1,441 to 1,876 s of CPU a corner against 1,000 to 1,083 s
before, since a round runs more points than a plain bisection and every run
costs more CPU beside twenty others than alone.

9 Time step
===========

The deck held its step at a fiftieth of the input period, and every run wrote
one time point per step (18,920 rows in the search runs of the CI run of commit
758404c), so that bound, not the truncation error, set the run's length. The
CI records of that run were run again at 25 points an input period
(``.tran {1/(25*fin)}``, 9,470 rows) from copies of their own folders, alone
on the machine, and judged with the bench's own reader (``lanepll.div.divides``).
The faulted copies were run from the patch of section 6 applied to a clone of
the same commit. Both points round f_divider_max were run at every corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Highest that divided, lowest that failed (GHz), 50 points
     - Same runs at 25 points
     - CPU time a run at 25 points (s)
   * - Clean, tt
     - 5.8969, 6.0061
     - divides, fails
     - 96, 93
   * - Clean, slow
     - 5.2605, 5.3678
     - divides, fails
     - 78, 82
   * - Clean, fast
     - 5.9938, 6.1048
     - divides, fails
     - 105, 104
   * - Faulted, tt
     - 4.6957, 4.8049
     - divides, fails
     - 85, 85
   * - Faulted, fast
     - 4.8838, 4.9948
     - divides, fails
     - 87, 87

The delay run at tt gave 433.2 ps at 25 points against 432.5 ps at 50 (3,214
and 6,414 rows, 37 s of CPU at 25 points). At 35 points the fast pair gave the
same answers in 134 s a run. The fast pair at 50 points took 188 s of CPU a run
in that CI run, beside some twenty other ngspice processes, so the two CPU
figures do not compare one to one; the number of time points halves.

The deck now holds 25 points (.param points). ``signoff sim signoff/lanepll.toml
div --corner tt`` at the working tree after that change (schematic, 2026-12-23,
four ngspice at once, and for a minute one short model run beside them) printed
the same seven search results as the CI run, f_divider_max 5.8969 GHz, a delay
of 433.2 ps and margin_pct 35.00, in 743 s of CPU (1,743 s in the CI run) and
217 s of wall time. The same command at slow, on commit 018b52e (which adds the
bank's on-switch bias of an eighth of vdd, "lanepll QVCO tuning and start-up
benches", section 3), with a loop bench run beside it, printed the same six
search results as the CI run, f_vco_max 4.2943 GHz, f_divider_max 5.2605 GHz, a
delay of 497.5 ps (496.9 ps before) and margin_pct 22.50, in 598 s of CPU (1,441
s in the CI run) and 207 s of wall time. fast was not run by hand at 25 points.

The CI run of commit 0046b0d (clean clone, schematic, every bench corner side by
side under the Makefile's ngspice slots) gave margin_pct 35.00, 22.50 and 35.00
at tt, slow and fast, with the same f_divider_max as before (5.8969, 5.2605 and
5.9938 GHz), delays of 433.2, 497.5 and 379.4 ps and 693, 547 and 688 s of CPU a
corner (1,743, 1,441 and 1,876 s in the CI run of 758404c). Its faulted copy
gave 7.50, −3.13 and 10.00 % in 718, 1,157 and 610 s of CPU (10, 16 and 9 runs):
the fault still meets the row at fast, a miss of that planted case that
signoff/pending lists (fault-circuit-transistor-fast).
The fault now fails the short row of section 10 instead.

10 Run time and the short bench
===============================

The search now starts on the grid step that divided last at the corner and
runs a search run of 16 then 31 (259 input periods, against 378 for 16, 31 and
16 again), and the bias run lasts four input periods. A clean chain that still
divides where it did needs one round of one or two search runs beside the delay
run. The grid, the ratio check and the delay run are those of before, so
margin_pct keeps its resolution of 2.5 %. The figures below are from ``signoff
sim signoff/lanepll.toml div`` at each corner (schematic divider, extracted
bank, 2026-12-24, beside other benches under the ngspice slots), against the CI
run of commit ba730b2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - f_vco_max (GHz)
     - 4.2359
     - 4.1602
     - 4.3099
   * - f_divider_max, lowest that fails (GHz)
     - 5.9303, top of the search
     - 5.2002, 5.3042
     - 6.0338, top of the search
   * - margin_pct, CI run of ba730b2
     - 40.00
     - 25.00
     - 40.00
   * - margin_pct now (at least 10)
     - 40.00
     - 25.00
     - 40.00
   * - Delay at 4.0 GHz (ps), mmd power (mW)
     - 433.3, 4.41
     - 497.5, 4.27
     - 379.4, 4.73
   * - Runs (search runs)
     - 4 (1)
     - 5 (2)
     - 4 (1)
   * - CPU (s), CI run of ba730b2
     - 839
     - 717
     - 772
   * - CPU (s) now
     - 149
     - 239
     - 146

A hand run of the search run at 1.4 f_vco_max and tt at 50 points an input
period divided by 16 and 31 (three cycles of each) in 149 s of CPU, so the tt
figure holds at the finer step. At slow the two steps round f_divider_max gave
the same answers at 50 points (5.2002 GHz divides, 5.3043 GHz counts 30 30 30
for 31), in 122 s of CPU each.

The divider fault (section 6) now fails a row of its own, divider_top, on the
short bench divtop (``python3 -m lanepll.divtop``, lanepll/divtop.py), so that
the faults check no longer reruns the whole search. divtop finds f_vco_max and
the tank levels as the div bench does, then runs bench/div.cir once at
1.2 f_vco_max: 16 for 4.5 cycles, then 31. It counts two cycles of 16 after the
first from the operating point and two cycles of 31 from the cycle that the
retiming fall sets, and prints ``wrong_cycles``, the cycles off their modulus
and those missing, which must be 0. The specification's row asks for 10 %, and
the clean chain divides to 25 % at slow, so the short row keeps half of that
headroom in force. The faulted copy divides at 1.1 f_vco_max at tt with the
extracted bank (16 16 and 31 31, hand run of an earlier plan of this bench),
where the fault's own chain misses its swallow at 1.15 and 1.2 f_vco_max
(30 30).

``signoff sim signoff/lanepll.toml divtop`` at each corner gave the figures
below, on the worktree and on a copy with the fault's patch applied (schematic
divider, extracted bank, 2026-12-24). The row fails on the faulted copy at every
corner, fast included, where the div bench's search had left the fault at
10.00 % in the CI run of commit 0046b0d.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Input, 1.2 f_vco_max (GHz)
     - 5.0831
     - 4.9922
     - 5.1719
   * - Clean: counts for 16, for 31
     - 16 16, 31 31
     - 16 16, 31 31
     - 16 16, 31 31
   * - Clean: wrong_cycles (at most 0), CPU (s)
     - 0, 65
     - 0, 56
     - 0, 71
   * - Faulted: counts for 16, for 31
     - 16 16, 30 30
     - 16 16, 30 30
     - 16 16, 30 30
   * - Faulted: wrong_cycles, CPU (s)
     - 2, 60
     - 2, 54
     - 2, 68

A hand run of the count run at tt with 50 points an input period also counted
16 16 and 31 31 (74 s of CPU). Three runs make a divtop corner: the bias run,
the QVCO point (18 s of CPU alone at tt) and the count run of 165 input periods.
Its wall time is mostly the wait for a free core, so its time-out is 30 minutes.
