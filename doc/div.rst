==================
lanepll divider
==================

1 Design
========

The multi-modulus divider (spice/mmd.sp) divides the I tank by 16 + P, with P from
0 to 15, and gives fdiv to the phase detector. It is a Vaucher chain of four 2/3
cells. The first cell (div23cml) is CML and is clocked by divbuf through an AC
coupling that rebiases the clock at about 0.8 V. Its buffered output goes through
the AC-coupled converter (cml2cmos) into three TSPC cells (div23tspc). The
modulus bits are retimed by four static flops (retime) on the falling edge of
fdiv, which is the modout of the first TSPC cell. fdiv also drives the modin of
the CML cell, the clock pin of the detector's sg13g2_dfrbp_1 and the retime flops.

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
     - inp inn p modin modout outp outn vbn vdd vss
     - First 2/3 cell, four CML latches at 300 uA and an output buffer
   * - cml2cmos
     - inp inn out vdd vss
     - Self-biased inverter behind 150 fF, then one driver into ck1
   * - div23tspc
     - in p modin modout out vdd vss
     - TSPC 2/3 cell, three in chain
   * - retime
     - d clk q vdd vss
     - Static flop for one modulus bit, samples on the falling edge of fdiv

A code that reaches d0 to d3 between fdiv rising edges k-1 and k, and holds until
fdiv falls after edge k, sets the cycle from edge k+1 to edge k+2 to 16 + P input
periods.

2 Modulus loop of the first cell
================================

The speed of the chain is set by the first cell's modulus loop, not by the
toggle rate of its latches. After the CML output changes, modin must reach the
cell through the converter and the first TSPC cell, and it must both arrive and
leave within about two input periods, or the cell swallows a period too often.
Every failure of the ratio at high frequency seen so far was a count of 33 to 39
for a modulus of 31, while 16 still divided correctly.

The loop was traced at slow and 5.0 GHz (hand runs of bench/div.cir on the
schematic) stage by stage, from the rising input crossing to the CML output
crossing, from there to the ck1 crossing, and from there to the fdiv rising edge.
The stage delays are given below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Delay at slow (ps)
   * - Input to CML output (divbuf, latch, output buffer)
     - 135
   * - CML output to ck1 (converter)
     - 150
   * - ck1 to fdiv (first TSPC cell, end-of-cycle latch)
     - 92
   * - Input to fdiv
     - 376

3 Testbench
===========

The div bench is a command bench (``python3 -m lanepll.div``, lanepll/div.py)
around the deck bench/div.cir. The deck drives divbuf from a sine through 50 ohm
on each side, at the single-ended swing and common mode of the I tank, and loads
fdiv with one sg13g2_dfrbp_1 clock pin and 10 fF of route. The divider and divbuf
have their own supplies so that their currents are measured apart. The modulus
is 16 for three divider cycles, 31 for six and 16 again for nine.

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
   * - tsw1, tsw2, tstop
     - 3, 6 and 9 divider cycles
     - Switch times and end of the run (s)

The deck runs by hand after ``make headers`` with ``make deck BENCH=div`` (add
``CORNER=slow``), and writes div.dat with the source, the CML output, ck1 and fdiv.

At each corner the bench does the following.

1. A short run of the deck gives vhi from the bias block.
2. ``lanepll.vco.point`` runs the QVCO at band 0 and vhi + 50 mV. Its frequency is
   f_vco_max, and its I tank gives the source's swing and common mode.
3. A run at 4.0 GHz dividing by 16 gives the chain delay and the divider current.
4. A bisection of six steps between 0.8 and 1.4 f_vco_max finds f_divider_max, the
   highest frequency that divides correctly. An end of that bracket is run only
   when the search never left it. If the bottom fails, the octave below is
   searched with as many steps.

A run divides correctly when, after each switch, the divider cycles that follow
the first two each hold exactly the modulus in force, counting the rising source
crossings between consecutive rising fdiv crossings, and at least three such
cycles are seen before the next switch or the end of the run. A missing or
truncated record, or time that runs backwards, fails the bench. ngspice writes
some time points twice at source breakpoints, and these are read once.

The bench prints ``margin_pct = 100 (f_divider_max / f_vco_max - 1)`` and notes
with both frequencies, the delay, the divider power and the CPU time of its
ngspice runs. The delay is taken from each fdiv rising edge back through the
last ck1 crossing and the last CML output crossing to the last rising source
crossing before it, so no stage can be charged a whole period. The loop bench
can call ``lanepll.div.delay(header, cells, folder)``, which returns it in
seconds.

4 Results
=========

The figures below are from ``signoff sim signoff/lanepll.toml div`` at each
corner on 2026-12-22, on the schematic, with the cells of commit 6a6156c (tt) and
dbb3fe4 (slow, fast), which differ only in the bench's handling of a divider edge
after the last input edge. The CPU time is the sum over the bench's ngspice runs
(user time of the signoff process), on a shared machine.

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
     - 5.5255
     - 4.4537
     - 5.5909
   * - Lowest that fails (GHz)
     - 5.5679
     - 4.4964
     - 5.6325
   * - margin_pct (at least 10)
     - 22.19
     - -2.19
     - 25.94
   * - Delay, input to fdiv at 4.0 GHz (ps)
     - 319.4
     - 373.9
     - 272.6
   * - mmd power at 4.0 GHz (mW)
     - 2.43
     - 2.23
     - 2.76
   * - CPU time (s), nine ngspice runs
     - 1193
     - 1001
     - 1045
   * - Wall time (min)
     - 25.6
     - 19.7
     - 20.6

At slow the chain fails below the top of the QVCO's range, so a band search at
P = 15 near band 0's top would miscount there as well. The first failure note
for this cell gave 4.6 GHz at slow with a smaller source. With the slow tank's
own swing the chain fails from 4.50 GHz.

5 Attempts at the margin
========================

Each attempt below is a hand run of bench/div.cir at slow on the schematic
(2026-12-22, cells changed in a scratch copy, source at the slow tank's 1.05 V
swing, or 1.0 V for attempts 0 to 3), judged by the bench's ratio check. The
count is the number of input periods in the divider cycles after the switch to
31. None was kept, so spice/ holds the cells of the first row.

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

Attempt 8 did not divide correctly even at 16 and was not debugged. Two trials
that stopped the chain altogether (latch loads at 1.2 kohm, skewed converter
inverters) are in the divider failure notes.

6 Open points
=============

The divider_speed row is not met at slow, and it stays on the pending list
with its figure of -2.19 % (section 4) after the attempts of section 5. The QVCO cannot
make up the difference alone. To give 10 % at slow, band 0 at vhi + 50 mV would
have to stay under 4.4537 / 1.1 = 4.05 GHz at slow, which is below the 4.1 GHz
that the range_high row asks at vhi.

The change most likely to reach the margin is a second CML cell ahead of the
converter, so that the first cell's modulus loop holds only CML latches and the
converter and TSPC delay fall in a loop that runs at half the input frequency.
Attempt 8 fed the first cell's modin straight from the second cell's CML modout,
whose low level (vdd - 0.45 V) does not turn the modin switch off, and the chain
did not divide. That modin needs a level shifter or a differential input pair.
A second cell adds about 1.5 mA, which keeps the divider near 4.5 mW at tt,
inside its 6 mW budget.

The planted fault (tests/faults/div_converter_tenth.patch) draws the converter's
driver at a tenth of its width. On a patched copy at tt, one run of the deck at
4.9744 GHz (1.1 f_vco_max, the tt tank's levels) counted 24 to 41 input periods
for moduli of 16 and 31, where the clean chain divides correctly at the same
frequency (tt row of section 4). The whole div bench on the patched copy at tt
then gave margin_pct = -15.31 (f_divider_max 3.8297 GHz, failing at 3.8721 GHz,
delay 375.8 ps, 963 s of CPU), against 22.19 on the clean cells. A fault is
judged on a row that must pass first, so it cannot be counted while the row
fails at slow.

The deck also runs by hand: ``make deck BENCH=div`` at tt took 163 s of CPU
(4.4 GHz, 2.05 mA in the mmd).

A corner takes about 20 CPU minutes, twice the 10 minutes that the plan gives a
bench. Nine runs of the deck make up nearly all of it.
