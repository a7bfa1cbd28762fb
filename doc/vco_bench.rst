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
varactors' ripple. A 4 mA, 100 ps current kick across the I tank starts the
oscillator from the operating point.

The start moves the mean charge of the varactors, and behind R3 that step would
take about 30 ns to leak away (vtune stood 125 mV above vcp 4 ns after the kick
in a first run at band 15, tt). A switch across R3 therefore holds vtune on vcp for
the first 3 ns, while the swing grows, and opens 1 ns before the measured window.
The tuning node still settles up to 33 mV above vcp after the switch opens (tt),
so each figure is taken at the measured mean of vtune rather than at vcp.

Each band is run at four points of vcp: vlo − 50 mV, vlo, vhi and vhi + 50 mV.
The frequency at vlo is read on the straight line through the measured
(mean vtune, frequency) pairs of the two lower points, and the frequency at vhi on
that of the two upper points. The runs are 8 ns long with a 4 ps step, and the
frequency is counted edge by edge over the last 4 ns. Where the swing over the
last nanosecond of that window exceeds the swing over its first nanosecond by more
than 3 %, the oscillator is still starting (bands 7 to 15 at slow), and the
point is run again for 20 ns and, if it still grows, for 40 ns, each time with the
window at the end. A point still growing at 40 ns fails the bench. The figures and the
stress come from the last run of each point. The parameters of the deck are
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
least 0.5 V peak-to-peak differential on both tanks, not shrinking over the last
8 ns, and a failed start fails the bench. Runs are 48 ns long.

3 Results
=========

The figures below are from the schematic, run with `signoff sim` on 2026-12-22
(the vco code of commit a80b9f4 at every corner, and the start-up code of commit
8de39d2 with the vco deck of a80b9f4 for its drive frequencies). The figures before are those of the CI run
at commit bd88c2f.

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
     - 3.643
     - 3.6379
     - 3.497
     - 3.4920
     - 3.761
     - 3.7555
   * - f_max_ghz
     - 4.506
     - 4.4991
     - 4.538
     - 4.5304
     - 4.426
     - 4.4230
   * - overlap_min_pct
     - 53.4
     - 53.40
     - 54.5
     - 54.91
     - 59.7
     - 59.76
   * - soa_margin_v
     - −0.642
     - −0.6442
     - −0.095
     - −0.0902
     - −0.953
     - −0.9602
   * - q_lag_min_deg
     - 89.17
     - 89.33
     - 89.03
     - 87.69
     - 89.03
     - 89.28

The range moved down by 3 to 8 MHz at every corner. The divider's input stage on
the I divider buffer and the ripple that vtune now carries behind R3 lower the
frequency, while the earlier window reads higher at tt (band 0 at vtune = 0.6 V
read 4.4224 GHz over 4 to 6 ns and 4.4184 GHz over 24 to 26 ns in a 26 ns run of
the old deck). The window ends are the same as before, because the bias block's vlo
and vhi came out at 0.4200 and 0.7800 V at tt, 0.3988 and 0.7406 V at slow and
0.4412 and 0.8194 V at fast, which are 0.35 and 0.65 of vdd within 0.5 mV.

The stress margin is worse by 2 mV at tt and 7 mV at fast, now counted from the
kick, and 5 mV better at slow, where the worst peak (1.690 V drain-bulk of a
switching device in the I core, band 15 at vhi + 50 mV) was read in a 20 ns rerun
rather than over 16 to 26 ns. At tt the worst is 2.244 V and at fast 2.560 V,
both drain-bulk of a switching device in the Q core at band 15, vhi. The bank's
switch junctions reach −0.57 V at tt, −0.42 V at slow and −0.59 V at fast, and
the same voltage appears as gate drive of an off switch, so the bank is not yet
inside its ratings (failure notes, section "Bank switch junctions
forward-biased").

At slow, 30 of the 64 points were still starting at 8 ns and were run again for
20 ns (bands 10 to 15 at every point, bands 7 to 9 near vlo). Their frequency
moved by up to 17 MHz between the two runs, down at vhi and up at vlo, and the
least overlap moved from 56.3 % to 54.9 %. The frequency of a settled point still
drifts by a few MHz over tens of nanoseconds as the AC-coupled varactor gates
settle (4 MHz from 4 ns to 26 ns, band 0 at 0.6 V, tt), which no run length in this
bench removes.

The start-up figure moved by −1.3 degrees at slow. The least lag is now that of
a supply-ramp start at band 15, vlo (mismatch seed 2), whose swing was last
under half its final value at 30 ns, and the end window (40 to 48 ns) is 12 ns
earlier than before. Every Q-first case read between −95.1 and −90.1 degrees
before release at tt and between −90.8 and −90.1 degrees at slow, at drive
frequencies of 3.64 to 4.50 GHz (tt) and 3.50 to 4.53 GHz (slow). The latest
start at slow ended at 34 ns (Q-first, band 15, vmid, nominal). At fast the
Q-first cases at band 15 read −90.7 to −90.2 degrees, but those at band 0 read
−104.8 to −122.2 degrees, because the stronger cores already pull the tanks
back towards their own order against the 12 mA drive. They pass, with 13 degrees
left to the −135 degree bound in the worst case (vhi, mismatch seed 6).

4 CPU time
==========

The CPU times below are the user time of `signoff sim signoff/lanepll.toml BENCH
--corner CORNER` with two simulations at a time, ngspice and Python together,
measured with /usr/bin/time on the shared 8-core machine while other work kept
its load average near 10. Under that load a rerun of the same vco bench at tt
took 415 s once and 327 s once, so the times below carry about 25 % of spread.
Side by side on the same load, one run of the old vco deck (band 15, 26 ns)
took 13.7 and 14.0 s of CPU and one run of the new deck (band 15, vlo, 8 ns)
5.4 and 6.1 s.

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - Bench
     - Corner
     - Before (commit 91868ad)
     - After
   * - vco: 80 runs of 26 ns before; 64 runs of 8 ns and reruns of 20 ns after
     - tt
     - 811 s
     - 327 s (no rerun)
   * - vco
     - slow
     - 732 s
     - 614 s (30 reruns)
   * - vco
     - fast
     - not run
     - 366 s (no rerun)
   * - startup: 10 runs of 60 ns before; 6 frequency runs and 10 runs of 48 ns after
     - tt
     - 224 s
     - 468 s
   * - startup
     - slow
     - not run
     - 324 s
   * - startup
     - fast
     - not run
     - 417 s

At slow the vco bench saves only a sixth, because 30 of its 64 points need a
second run of 20 ns to finish starting, which the old bench's 26 ns runs covered
in one. A start kick sized to the band, or a start nearer the final swing, would
remove most of those reruns.

The start-up bench now takes about twice the CPU time of the earlier one. Every
time point carries the divider's input stage and the filter, the supply-ramp runs
keep the noise sources' breakpoints to their end (about 60 % more time points than
a Q-first run), and six runs of the vco deck come first for the drive frequencies.
