========================================
lanepll QVCO tuning and start-up benches
========================================

1 VCO bench
===========

The vco bench (bench/vco.cir, run by lanepll/vco.py) holds the QVCO at one band
and one tuning point, loaded as in the loop, and gives the range, band overlap
and device stress rows. The deck contains the bias block, the QVCO, both output
buffers into the specification's 100 fF per side, both divider buffers, the
divider's first 2/3 cell (div23cml, held at divide-by-2) on the I divider buffer,
the dummy load of the Q divider buffer and the top level's wire loads. vcp is set
against the bias block's own vlo and vhi in the same run, and vtune follows it
through the loop filter's R3 and C3 (an lpf instance), so that vtune carries the
varactors' ripple. The bench starts each run near its settled swing with a
45 mA current pulse of 30 ps across each tank, 1.8 pC with its edges, the Q pulse
65 ps after the I pulse, about a quarter cycle. The swing then starts within
about 12 % of its settled value and comes within 1 % by 1.5 ns (tt). The deck's
own default is the earlier 4 mA, 100 ps kick across the I tank alone, which
vco.point() still uses for the div, loop and model benches.

The start moves the mean charge of the varactors, and behind R3 that step would
take about 30 ns to leak away (vtune stood 125 mV above vcp 4 ns after the kick
in a first run at band 15, tt). A switch across R3 therefore holds vtune on vcp
while the swing grows, for 1.5 ns in the bench's runs (3 ns by default), and
opens 0.5 ns before the measured window.
The tuning node still settles up to 33 mV above vcp after the switch opens (tt),
so each figure is taken at the measured mean of vtune rather than at vcp.

Each band is run at four points of vcp: vlo − 50 mV, vlo, vhi and vhi + 50 mV.
The frequency at vlo is read on the straight line through the measured
(mean vtune, frequency) pairs of the two lower points, and the frequency at vhi on
that of the two upper points. The runs are 5 ns long with a 4 ps step, at least
54 steps a cycle up to 4.6 GHz, and the frequency is counted edge by edge over
the last 3 ns, at least ten cycles. Where the swing over the last nanosecond of
that window differs from the swing over its first nanosecond by more than 3 % in
either direction, the point is run again for 10 ns and then for 20 ns, each time
with the window at the end. A point still changing at 20 ns fails the bench.
The figures and the stress come from the last run of each point.

The deck integrates with trap at xmu = 0.4 and a 4 ps step. That setting damps
the swing and reads each band's tuning span high, most at slow, so the
band-overlap figures of this document, the slow ones most, are read high; the
swings and the stress read low (section 6). The parameters of the deck are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - Default
     - Meaning
   * - band
     - 15
     - bank code
   * - lo, hi, dv
     - 1, 0, 0
     - vcp = lo · vlo + hi · vhi + dv (lo = hi = 0 gives an absolute voltage dv)
   * - thold
     - 3 ns
     - vtune held on vcp until then
   * - ikick, ikickq
     - 4 mA, 0
     - peak of the start pulse across the I tank and the Q tank
   * - kwidth, tquarter
     - 100 ps, 0
     - width of both pulses, and the delay of the Q pulse after the I pulse
   * - tmeas, tstop
     - 4 ns, 8 ns
     - measured window
   * - step
     - 4 ps
     - largest time step (about 55 steps a cycle)

The figures are computed as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - f_min_ghz
     - least frequency at vtune = vlo over the 16 bands
   * - f_max_ghz
     - greatest frequency at vtune = vhi over the 16 bands
   * - overlap_min_pct
     - least overlap of bands k and k+1 inside the window, as a share of the narrower band
   * - soa_margin_v
     - least margin of any terminal pair below its rating, over every kit MOS in the QVCO and the four buffers, every run, from t = 0

The devices are found by walking the netlist from the deck's QVCO and buffer
instances, and their ratings (VGS_MAX to VSB_MAX) are read from the SWSOA block
of the kit's model cards. The bench prints as notes the worst device and terminal
pair with its run, the bank switches' least junction reverse bias and largest
gate drive while off (every band, both banks), the frequencies at vlo − 50 mV and
vhi + 50 mV, Kvco at vlo for each band, the settled offset and ripple of vtune,
and the supply currents. It also writes tuning_CORNER.csv (band, point, mean
vtune, frequency and currents) into its run folder, which `make plots` reads.

Both QVCO decks merge breakpoints closer than 1 fs (minbreak). Without it,
ngspice can take a sliver step just short of a breakpoint, where the RF MIMs'
pH feed inductors leave the matrix singular and the run stops with "Timestep
too small" (VCO failures, section "Runs with the RF MIM stopped at a
breakpoint"). A run that never meets such a step gives the same waveform bit
for bit with or without the option.

A hand run (`make deck BENCH=vco`) prints the window, vtune and currents.
bench/vco.probes.sp holds no probes, because the command bench writes its own
copy, with every terminal node of the devices under stress, into each run folder.
lanepll/vco.py also keeps `point(header, cells, folder, band, vtune)`, one run at
an absolute vcp, which returns the frequency in Hz under "freq" and the settled
mean of vtune under "vtune_v".

2 Start-up bench
================

The start-up bench (bench/startup.cir, run by lanepll/startup.py) uses the same
circuit and loads as the vco bench, without the switch across R3, and a hand run
(`make deck BENCH=startup`) gives one Q-first start at band 0, vmid. I must lead
Q from every start, and the
figure q_lag_min_deg is the least lag of Q behind I at the end of the ten starts
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 15 10 10 35

   * - Case
     - Start
     - Band
     - vcp
     - Models
   * - ramp_b00_mid_s1
     - supply ramp
     - 0
     - vmid
     - mismatch, seed 1
   * - ramp_b15_lo_s2
     - supply ramp
     - 15
     - vlo
     - mismatch, seed 2
   * - ramp_b07_lo_s3
     - supply ramp
     - 7
     - vlo
     - mismatch, seed 3
   * - ramp_b08_hi_s4
     - supply ramp
     - 8
     - vhi
     - mismatch, seed 4
   * - qfirst_b00_lo_s5
     - Q-first drive
     - 0
     - vlo
     - mismatch, seed 5
   * - qfirst_b00_hi_s6
     - Q-first drive
     - 0
     - vhi
     - mismatch, seed 6
   * - qfirst_b15_lo_s7
     - Q-first drive
     - 15
     - vlo
     - mismatch, seed 7
   * - qfirst_b15_hi_s8
     - Q-first drive
     - 15
     - vhi
     - mismatch, seed 8
   * - qfirst_b00_mid_nom
     - Q-first drive
     - 0
     - vmid
     - nominal
   * - qfirst_b15_mid_nom
     - Q-first drive
     - 15
     - vmid
     - nominal

A supply-ramp start raises vdd from 0 in 2 ns with gaussian current noise of
50 uA rms in 20 ps steps into each tank node until 3 ns, drawn by trrandom from
the run's seed. A Q-first start begins at full supply with 12 mA peak currents
across both tanks, Q ahead of I by 90 degrees, faded out around 6 ns. The drive
frequency is the band's frequency at that tuning point, measured first in the
same bench by one run of the vco deck at the corner. The lag of Q behind I is
measured over the 3 ns that end 0.5 ns before the fade, and a Q-first case fails
unless it reads between −135 and −45 degrees there. Every start must end with at
least 0.5 V peak-to-peak differential on both tanks, and the swing over the last
1.5 ns must be at least 96 % of the swing over the 1.5 ns before. A failed start
fails the bench.

A supply-ramp start runs for 12 ns and a Q-first start for 24 ns. Over the last
3 ns of a run the time step is held at 1.1 ps, 200 steps a cycle at 4.5 GHz, by
a Verilog-A instance that only bounds the step (bench/step_bound.va, built by
``make model-osdi``), and the lag and swing are read there. ngspice's largest
step holds for a whole run, so without it the phase would cost the fine step
over all 12 to 24 ns. A start whose lag moves by more than 0.5 degree between the
halves of that window, or whose swing fails, is run again for 48 ns and judged
at that end.

3 Results
=========

The figures below are from the schematic, run with `signoff sim` on 2026-12-22
at commit 955d9f3 (bank biased from the bit's complement with doubled switches,
2 Mohm varactor gate resistors and the vbias filter, RF MIMs, tank route loads
from the coil's geometry, replica resistor 1.2 kohm). The figures before are
those of commit a80b9f4 (vco) and 8de39d2 (start-up).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt before
     - tt
     - slow before
     - slow
     - fast before
     - fast
   * - f_min_ghz
     - 3.6379
     - 3.5785
     - 3.4920
     - 3.4340
     - 3.7555
     - 3.6939
   * - f_max_ghz
     - 4.4991
     - 4.3587
     - 4.5304
     - 4.2796
     - 4.4230
     - 4.4313
   * - overlap_min_pct
     - 53.40
     - 43.00
     - 54.91
     - 51.18
     - 59.76
     - 46.39
   * - soa_margin_v
     - −0.6442
     - −0.6322
     - −0.0902
     - −0.2429
     - −0.9602
     - −0.9212
   * - q_lag_min_deg
     - 89.33
     - 90.00
     - 87.69
     - 89.73
     - 89.28
     - 90.01

The range moved down by 60 MHz at the bottom and by 140 to 250 MHz at the top
at tt and slow, while the top at fast rose by 8 MHz. The doubled switches add
off-state capacitance in the upper bands and the routes add about 26 fF a tank
node. The top of the range at slow (4.280 GHz) is now the least margin of the
range rows, 4.4 % over 4.1 GHz. Band 0 at vhi + 50 mV now reaches 4.300 GHz at
slow, against 4.564 GHz before, which the div bench compares with the
divider's limit (the div bench was not run at this commit).

With the bank biased from the bit's complement, the off switches stay reverse
biased over the whole swing, and their gate stays at least 0.51 V (tt),
0.63 V (slow) and 0.48 V (fast) below their source and drain in every band. A
switch that is on has its nodes at vss, and they follow the tank's common mode
down to −0.071 V (tt), −0.047 V (slow) and −0.080 V (fast), which is the least
reverse bias that the bench prints. That forward bias is far below conduction.
The fast records, read again split by switch state, give at least 0.48 V of
reverse bias on every off switch (xbankq.xs3, band 0, vhi + 50 mV).

The inverters that make the bit complements now return their low side to vsw,
an eighth of vdd from a 70 and 10 kohm divider (15 uA) with a 150 fF bypass,
instead of to vss, so that an on switch's nodes sit at about 0.15 V. ``signoff
sim signoff/lanepll.toml vco --corner CORNER`` on a copy of the working tree
with that change (schematic, 2026-12-23, one bench at a time, four ngspice at
once) printed the figures below; the start-up bench ran on the same copy.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Least switch junction reverse bias (V), on nodes at vss before
     - +0.078 (−0.071)
     - +0.094 (−0.047)
     - +0.077 (−0.080)
   * - Largest off-switch gate drive (V)
     - −0.509
     - −0.634
     - −0.480
   * - f_min_ghz, f_max_ghz
     - 3.5785, 4.3587
     - 3.4333, 4.2796
     - 3.6940, 4.4313
   * - overlap_min_pct
     - 43.15
     - 51.34
     - 46.47
   * - soa_margin_v
     - −0.6312
     - −0.2429
     - −0.919
   * - CPU time of the ngspice runs (s)
     - 505
     - 1,177
     - 530

No junction of a bank switch is forward-biased in any band at any corner, and
every other figure moved by under 1 MHz, 0.2 points of overlap or 3 mV of
stress margin. The start-up bench on the same copy printed q_lag_min_deg 90.00
at tt, 89.77 at slow and 90.01 at fast, with no failed start (479 s
of CPU in the ngspice runs at slow and 590 s at fast, 561 s of user time for the
whole command at tt).

The vsw bias was later removed: on a supply-ramp start at slow it kept the on
switches half on for up to 100 ns ("VCO failures", section "Swing fell during
a supply-ramp start"). Each switch node now has a small NMOS pull-down to vss,
gated by the bit, beside its 20 kohm bias resistor, and the complements' low
side returns to vss. ``signoff sim signoff/lanepll.toml vco --corner tt`` on the
working tree with that change (schematic, 2026-12-23) printed f_min_ghz
3.579, f_max_ghz 4.3557, overlap_min_pct 41.27 and soa_margin_v −0.627, with a
least switch junction reverse bias of −0.068 V (672 s of CPU in its ngspice
runs; that run still read the pull-downs as switches, so its largest off-switch
gate drive, +0.000 V, is a pull-down's gate at vss beside its source at vss).
The start-up bench at slow on the same tree printed q_lag_min_deg 89.02 with no
failed start (686 s of CPU in its ngspice runs). Other corners are in the CI
run named in the README.

The stress margin is 12 mV better at tt and 39 mV better at fast, and 153 mV
worse at slow, likely because the larger replica current and the lower bank
loss raise the swing there. At every corner the worst pair is still the drain-bulk junction of a
switching device (1.843 V at slow, 2.232 V at tt, 2.521 V at fast).

At slow, 55 of the 64 points were still starting at 8 ns and were run again for
20 ns (bands 2 to 15), against 30 before, likely because the RF MIMs' loss and
the route loads slow the growth of the swing. The frequency of a settled
point still drifts by a few MHz over tens of nanoseconds as the AC-coupled
varactor gates settle, which no run length in this bench removes.

The latest start at slow is the supply-ramp start at band 15, vlo, mismatch
seed 2, whose swing was last under half its final value at 40 ns (VCO
failures, section "Start at slow lost in band 15"), and ramp_b08_hi_s4 follows
at 35 ns. Every Q-first case read between −90.4 and −90.0 degrees before
release at tt and between −90.3 and −90.0 degrees at slow. At fast the Q-first
cases at band 0 now read −90.2 to −90.0 degrees before release, against −104.8
to −122.2 degrees before, and every case at fast reads between −90.4 and
−90.0 degrees.

4 CPU time
==========

The CPU times below are user plus system time of `signoff sim
signoff/lanepll.toml BENCH --corner CORNER` with two simulations at a time,
ngspice and Python together, measured with /usr/bin/time on the shared 8-core
machine, one bench at a time, at commit 955d9f3. Other work kept the machine
loaded, so the times carry about 25 % of spread.

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - Bench
     - Corner
     - Before (a80b9f4, 8de39d2, user time)
     - 955d9f3
   * - vco
     - tt
     - 327 s (no rerun)
     - 464 s (no rerun)
   * - vco
     - slow
     - 614 s (30 reruns)
     - 1182 s (55 reruns)
   * - vco
     - fast
     - 366 s (no rerun)
     - 456 s (no rerun)
   * - startup
     - tt
     - 468 s
     - 458 s
   * - startup
     - slow
     - 324 s
     - 420 s
   * - startup
     - fast
     - 417 s
     - 512 s

The vco bench at slow takes about twice its earlier time, because 55 of its
64 points need a second run of 20 ns. At tt and fast it took 25 to 40 % more,
from the RF MIMs' extra nodes and the doubled switches, though the earlier
figures are user time alone under a different load.

Both benches now print, as a note, the CPU time of their ngspice runs (user and
system time of the finished child processes), so the CI run gives theirs as
well.

5 Planted fault of the start-up bench
=====================================

The fault qvco_coupling_uncrossed (tests/faults/qvco_coupling_uncrossed.patch,
now aimed at row qfirst_order of the Q-first bench, section 6) connects the Q
core's coupling devices to the I tank in the same order as the I core's take the
Q tank, so the coupling is not crossed: a slip of
one pair of node names in spice/qvco.sp. The cores then settle in phase or in
antiphase. ``signoff sim signoff/lanepll.toml startup --corner fast`` on a
patched copy of the working tree (schematic, 2026-12-23) gave, for the ten
cases, Q lags of about −180 or +180 degrees (−68 degrees with a spread of 166
in one ramp case), one case whose ngspice run stopped with exit status 1, and
"1 of 10 starts failed", so iq_order printed no figure and failed. It took
446 s of CPU. The fault is aimed at every corner, where the divider's fault
("lanepll multi-modulus divider", section 6) still meets divider_speed at fast.
In the faults check of the CI run of commit 0046b0d (every corner, with the
bank's on-switch bias of section 3) the patched copy printed q_lag_min_deg
−179.95 at tt and −179.94 at slow and fast, with no failed start, and failed
iq_order at every corner (482, 501 and 510 s of CPU).

6 Q-first bench
===============

The qfirst bench (bench/qfirst.cir, measured by lanepll/qfirst.py) is one
start of the start-up bench's circuit at band 0, vmid, with nominal models. At
full supply both tanks are kicked as in the vco bench, but with the Q pulse
65 ps ahead of the I pulse, so that the oscillator starts near its settled
swing with Q leading. It must turn to I leading Q by itself. The run is 14 ns
long, at a 4 ps step until 11 ns and at 1.1 ps after it (bench/step_bound.va,
as in the start-up bench). The post script reads the lag of Q behind I over the
first four I cycles after 0.2 ns, each edge against its own cycle, and fails the
run unless it lies between −135 and −45 degrees. It then reads the lag and swing
over the last 3 ns as the start-up bench does, and fails a record whose last
3 ns hold fewer than 200 steps a cycle, which is how a record cut short shows.
The row qfirst_order asks for a lag of at least 45 degrees, as iq_order does.

In 24 ns runs of the deck (``signoff sim``, schematic with the extracted bank)
the lag came within 0.1 degree of 90 by 6 ns at tt and fast and by 11 ns at
slow, where the kick leaves the swing at 2.2 V against 2.64 V settled and the
turn starts at about 4 ns. The 14 ns runs (``signoff sim``, the bench of commit
dfc333c) printed the figures below. The copy with the planted fault read −126
to −115 degrees after the kick and settled in antiphase.

A copy of the project for a fault keeps its build folder, and the hand-run
headers that a deck includes (build/headers/cells.sp) named the blocks by
absolute paths, so a deck bench in the copy read the unpatched spice/qvco.sp:
the first patched run printed 90.01 degrees at tt. make headers now writes those
includes relative to build/headers.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - q_lag_deg
     - 90.01
     - 89.96
     - 90.02
   * - Lag after the kick (deg)
     - −105.9
     - −100.4
     - −110.5
   * - q_lag_deg, qvco_coupling_uncrossed applied
     - −179.85
     - −179.74
     - −179.72
   * - ngspice time of the run (s)
     - 39
     - 51
     - 43

The same circuit stepped at 1.1 ps swings 5 % wider than at 4 ps at tt and 12 %
wider at slow (4.11 V against 3.91 V, 2.95 V against 2.64 V, differential peak to
peak in these runs). The difference is most likely the damping that xmu = 0.4
adds to the trapezoidal rule at the coarser step, so swings and stress read at
4 ps are low by about that much.


7 Cuts in CPU time
==================

The vco bench starts every point near its settled swing and measures 3 ns of
a 5 ns run (section 1), the start-up bench reads the lag at 200 steps a cycle
over the last 3 ns of 12 or 24 ns runs (section 2), and the planted fault of
the coupling moved to the 14 ns qfirst bench (section 6). The figures before
are those of the CI run of commit ba730b2 (schematic with the extracted bank),
and those after are from ``signoff sim`` of the benches of commits 7a2bda8
(vco) and 063cbfc (start-up), one corner at a time on the shared machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt
     - slow before
     - slow
     - fast before
     - fast
     - Tolerance
   * - f_min_ghz
     - 3.5672
     - 3.5658
     - 3.4227
     - 3.4235
     - 3.6817
     - 3.6812
     - 0.0006
   * - f_max_ghz
     - 4.228
     - 4.2279
     - 4.1462
     - 4.1455
     - 4.3015
     - 4.3013
     - 0.0024
   * - overlap_min_pct
     - 48.07
     - 48.13
     - 55.43
     - 55.81
     - 51.18
     - 51.27
     - 1.64
   * - soa_margin_v
     - −0.6203
     - −0.6127
     - −0.2231
     - −0.2473
     - −0.9103
     - −0.8894
     - 0.035
   * - q_lag_min_deg
     - 89.38
     - 89.36
     - 89.04
     - 89.20
     - 89.36
     - 89.35
     - 0.03
   * - vco, CPU s
     - 877
     - 630
     - 2,402
     - 473
     - 937
     - 585
     -
   * - startup, CPU s
     - 1,015
     - 438
     - 881
     - 760
     - 1,086
     - 478
     -

Each tolerance is the difference between the figure before and the same
figure from a finer run at tt on a copy of the bench: a 2 ps step, 10 ns runs
measured over their last 4 ns, at bands 0, 1, 3, 4, 7, 8, 14 and 15, which hold
the range's ends, the two least overlaps and the worst stress. That run gave
f_min_ghz 3.5678, f_max_ghz 4.2256, an overlap of 46.43 % between bands 3 and 4
and soa_margin_v −0.6548 V (band 3). The start-up bench on a copy with a 2 ps
step, and 0.55 ps over the last 3 ns, gave 89.35 degrees at tt for the least
start, ramp_b07_lo_s3, which reads 89.36 degrees in this bench.

f_min_ghz at tt moved by 1.4 MHz, more than the 0.6 MHz by which the finer run
differs from the figure before, though less than the 2.4 MHz of f_max_ghz; the
finer run itself reads band 15 at vlo 2.0 MHz above this bench and 0.6 MHz above
the run before, so the bottom of the range carries about 2 MHz of uncertainty
from the measured window and the step. The frequency of a settled point still
drifts by a few MHz over tens of nanoseconds (section 3). No point needed a
longer run at tt or slow, where 55 of the 64 points needed 20 ns in the runs of
section 3.

Q-first starts turn slowly at slow. Four of the six had not settled by 24 ns
(over 20 to 23 ns they read −88, −45, −42 and +81 degrees) and were run again
for 48 ns, so the start-up bench at slow saves less than at tt.

Together the two benches took 1,068 CPU seconds at tt, 1,233 at slow and
1,063 at fast, against 1,892, 3,283 and 2,023 before, and the qfirst bench adds
40 to 50 s a corner. That is still about twice the 550 s a corner that these
two benches were to fit. Runs of 4 ns with vtune held for 0.8 ns and the window
from 1 ns would save about a fifth of the vco bench. On a copy at tt, bands 0,
1, 3, 4, 14 and 15 read within 0.8 MHz of this bench at both ends, f_min_ghz
3.5663, 0.2 to 0.4 points more overlap (48.39 % between bands 3 and 4) and
soa_margin_v −0.6113 V, but one point's swing still grew by 2.5 % over its
window, near the 3 % that calls for a longer run. Slow and fast were not run,
so the cut is not taken.
