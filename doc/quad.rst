=============================
lanepll quadrature bench
=============================

1 Bench
=======

The quadrature bench (bench/quad.cir, a deck bench whose post script is
lanepll/quad.py) gives the rows quadrature and quadrature_stretch, the largest
departure from 90 degrees of the spacings of I, Q, Ib and Qb at the buffer
outputs. signoff runs the deck at the slow corner once for each of 16
fixed-seed mismatch samples, so every MOS, resistor and MIM of the QVCO, the
bank and the buffers carries its own mismatch in each run.

The deck holds the bias block, the QVCO, both output buffers into 100 fF on each
of I, Ib, Q and Qb, and both divider buffers. The I divider buffer drives the
divider's first 2/3 cell held at divide-by-2, as in the vco bench, and the Q
divider buffer sees the dummy load of the top level. Each net that the deck
shares with the top level carries the top level's estimated wire load, named by
its parameter in spice/wires.sp. vcp is
set from the bias block's vmid, and vtune follows it through the loop filter's
output network, held on vcp for the first 3 ns as in the vco bench.

The band and tuning point were chosen from the vco bench's tuning curves at
slow (CI run of commit edc92c8), which place band 3 at about 4.03 GHz at vmid. The bench measured 4.037 to
4.042 GHz over the 16 samples on the schematic bank, and 3.940 to 3.947 GHz
on the extracted bank (section 3.1). Two 12 mA, 100 ps current kicks, one across
each tank and the Q tank's a quarter cycle after the I tank's, start the cores
near their steady spacing. The run is 7 ns long with a 1.2 ps largest step
(about 210 steps a cycle), and only the window from 4 to 7 ns (about 12 cycles)
is recorded. The parameters of the deck are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - Default
     - Meaning
   * - band
     - 3
     - bank code
   * - lo, mid, hi, dv
     - 0, 1, 0, 0
     - vcp = lo · vlo + mid · vmid + hi · vhi + dv
   * - thold
     - 3 ns
     - vtune held on vcp until then
   * - istart
     - 12 mA
     - start kick into each tank (100 ps)
   * - tquarter
     - 62 ps
     - delay of the Q tank's kick after the I tank's
   * - tmeas, tstop
     - 4 ns, 7 ns
     - recorded window
   * - step
     - 1.2 ps
     - largest time step

A hand run (`make deck BENCH=quad CORNER=slow`) uses nominal models and writes
outputs.dat, which `SIGNOFF_DIR=build/deck/quad python3 -m lanepll.quad` reads.

2 Measurement
=============

Each output is timed by its rising crossings, linearly interpolated between
time points, of its own mean over the whole periods in the window. That level
is the one about which the output's fundamental swings. A level common to the
four outputs would add each buffer's output offset to its phase through the
edge's slope, about 0.2 degrees a millivolt at 4 GHz and 0.54 V of swing. The
mean is taken between the first and last crossings of the mid level, because a
mean over a part period moved the level by up to 5 mV in a first analysis.

For every whole period of I, the lag of each output behind the I edge that
starts it is taken as a share of that period. The mean lags give four spacings
of neighbours in the order I, Q, Ib, Qb (I to Q, Q to Ib, Ib to Qb and Qb to
I). Ib and Qb are timed on their own edges, so the duty cycle of each pair
counts as well as the skew between the pairs. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - error_deg
     - largest departure from 90 degrees of the four spacings
   * - freq_ghz
     - mean frequency of I over the window

The post script fails, with no figure, on a missing, cut or unreadable record,
an output with under 0.2 V peak-to-peak, fewer than eight whole periods, an
edge interval outside 0.75 to 1.25 periods, a swing that falls by more than 3 %
between the halves of the window, a spacing that moves by more than 0.1 degree
between those halves, and a phase order other than I, Q, Ib, Qb. The order
failure names the signed lag of each output behind I, so that a swapped I and
Q reads as Q at −90 degrees. It prints as notes the four spacings, the lags and
their edge-to-edge spread, the swings and the crossing levels.
tests/test_quad.py checks the measurement on sines with known offsets, the
worst spacing in both orders, swapped I and Q and broken records.

3 Results
=========

The figures below are from the schematic, with the bank as a schematic
(before its layout), run with
``signoff sim signoff/lanepll.toml quad --corner slow`` at commit d0e4afc
(16 samples). The deck has changed only in its comments since. Every sample met the quadrature row, and sample 14 missed the
stretch row.

.. list-table::
   :header-rows: 1

   * - Sample
     - I to Q (deg)
     - Q to Ib (deg)
     - Ib to Qb (deg)
     - Qb to I (deg)
     - error_deg
     - freq_ghz
   * - 1
     - 90.231
     - 89.526
     - 90.722
     - 89.521
     - 0.722
     - 4.0373
   * - 2
     - 88.617
     - 90.604
     - 89.366
     - 91.414
     - 1.414
     - 4.0389
   * - 3
     - 89.741
     - 89.610
     - 90.800
     - 89.849
     - 0.800
     - 4.0401
   * - 4
     - 90.310
     - 89.114
     - 90.543
     - 90.033
     - 0.886
     - 4.0409
   * - 5
     - 89.564
     - 89.689
     - 90.343
     - 90.404
     - 0.436
     - 4.0403
   * - 6
     - 90.118
     - 89.973
     - 90.032
     - 89.878
     - 0.122
     - 4.0404
   * - 7
     - 90.143
     - 90.040
     - 90.599
     - 89.219
     - 0.781
     - 4.0403
   * - 8
     - 89.743
     - 90.013
     - 90.624
     - 89.621
     - 0.624
     - 4.0397
   * - 9
     - 89.142
     - 90.581
     - 89.190
     - 91.088
     - 1.088
     - 4.0416
   * - 10
     - 89.980
     - 89.676
     - 90.420
     - 89.924
     - 0.420
     - 4.0400
   * - 11
     - 90.250
     - 89.760
     - 90.550
     - 89.440
     - 0.560
     - 4.0379
   * - 12
     - 89.931
     - 89.943
     - 90.156
     - 89.970
     - 0.156
     - 4.0405
   * - 13
     - 89.382
     - 90.732
     - 89.153
     - 90.733
     - 0.847
     - 4.0424
   * - 14
     - 88.888
     - 90.649
     - 88.660
     - 91.803
     - 1.803
     - 4.0419
   * - 15
     - 89.764
     - 89.805
     - 89.939
     - 90.492
     - 0.492
     - 4.0406
   * - 16
     - 90.479
     - 89.399
     - 90.559
     - 89.562
     - 0.601
     - 4.0378

The worst sample gives 1.803 degrees against the specification's 3 degrees, a
margin of 1.2 degrees, and 0.122 to 1.803 degrees were found over the 16
samples. The stretch limit of 1.5 degrees is missed by sample 14 alone.

Over the 16 samples the skew between the pairs (the mean of the I to Q and Ib
to Qb lags less 90 degrees) has a standard deviation of 0.57 degrees, and the
duty-cycle error of each pair (Ib against the inverse of I, Qb against the
inverse of Q) one of 0.31 degrees (I) and 0.35 degrees (Q). The skew is the
larger part, and it comes from the QVCO itself. Sample 14 was run again by hand
from the deck that signoff wrote, with the tank nodes recorded as well. It gave
the same 1.803 degrees at the outputs and 1.466 degrees at the tank nodes
themselves, where I to Q reads 88.873 degrees against 88.888 at the outputs.
The buffers add duty-cycle error to both pairs (Ib moves from 0.28 degree
late to 0.46 degree early against the inverse of I, and Qb from 0.06 to 0.69
degree early against the inverse of Q).

3.1 Extracted bank
------------------

In the CI run of commit 2a3b4db on a clean clone, where both banks are
simulated from their extracted layout (capacitance only), every sample met the
quadrature row and the stretch row: the worst was 1.469 degrees (sample 12),
the best 0.245 degrees. That run kicked the I tank alone with 4 mA and recorded
8 to 12 ns at a 2 ps step. The run with both tanks kicked (section 3.2), a
``signoff sim`` of the quad bench at slow on commit ee1a751, gave 1.490
degrees at worst (sample 12) and met both rows again. Each sample's error is
listed below.

.. list-table::
   :header-rows: 1

   * - Sample
     - error_deg, I kick (2a3b4db)
     - error_deg, both kicks (ee1a751)
   * - 1
     - 0.245
     - 0.237
   * - 2
     - 0.276
     - 0.296
   * - 3
     - 0.863
     - 0.857
   * - 4
     - 0.322
     - 0.311
   * - 5
     - 0.886
     - 0.901
   * - 6
     - 0.833
     - 0.821
   * - 7
     - 0.722
     - 0.717
   * - 8
     - 0.514
     - 0.495
   * - 9
     - 0.332
     - 0.336
   * - 10
     - 0.593
     - 0.562
   * - 11
     - 0.692
     - 0.682
   * - 12
     - 1.469
     - 1.490
   * - 13
     - 0.366
     - 0.366
   * - 14
     - 0.990
     - 0.982
   * - 15
     - 0.823
     - 0.815
   * - 16
     - 1.458
     - 1.389

The samples draw their mismatch from the same seeds as on the schematic bank,
but the extracted bank is a different netlist, so the draws fall on other
devices and the two lists can't be compared sample by sample.

3.2 Quadrature start
--------------------

After a kick into the I tank alone, the Q core starts from the coupling and the
spacings swing by several degrees before they settle. Both tanks are therefore
kicked, the Q tank a quarter cycle (62 ps) after the I tank, with 12 mA each, so
that the cores start near their steady spacing and the record can begin at 4 ns.
The step is 1.2 ps, some 210 steps a cycle at 3.94 GHz, against 2 ps before.

Hand runs at slow, from the decks of commit ee1a751 with their window and
kicks changed, show how far each start has settled. The table gives the
largest change of a spacing between the halves of each window, as the post
script measures it. The nominal runs use the hand headers with the extracted
bank, and samples 12 and 16 are the decks that signoff wrote for the run of
section 3.1, each run for 20 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - 4 to 7 ns
     - 8 to 12 ns
     - 16 to 20 ns
   * - nominal, I kick (4 mA, 2 ps)
     - 4.0 deg
     - 0.004 deg
     - 0.003 deg
   * - nominal, both kicks (12 mA, 1.2 ps)
     - 0.005 deg
     - 0.002 deg
     - n/a (16 ns run)
   * - sample 12, I kick (4 mA, 2 ps)
     - 3.8 deg
     - 0.011 deg
     - 0.001 deg
   * - sample 12, both kicks
     - 0.025 deg
     - 0.002 deg
     - 0.004 deg
   * - sample 16, I kick (4 mA, 2 ps)
     - 3.8 deg
     - 0.032 deg
     - 0.003 deg
   * - sample 16, both kicks
     - 0.047 deg
     - 0.009 deg
     - 0.002 deg

Once settled within the post script's 0.1 degree, the error still drifts
slowly, because vtune settles behind the filter's R3 after its release at 3 ns.
The drift sets the accuracy of the figure. Sample 12 read 1.469 degrees from 8 to
12 ns after the I kick and 1.482 from 16 to 20 ns, and 1.490 from 4 to 7 ns
after both kicks and 1.495 from 16 to 20 ns. Sample 16 read 1.458 and 1.420
after the I kick, and 1.389 and 1.358 after both kicks. The two starts thus
differ by up to 0.07 degree at the windows that the bench uses and by 0.06
degree at 16 to 20 ns, so the tolerance of error_deg is 0.07 degree. A step of 1.25 ps
against 2 ps moved the spacings of the nominal run by under 0.002 degree.

4 Mismatch and accuracy checks
==============================

The decks that signoff wrote for samples 1 and 2 take the kit's mismatch
sections (mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch) and differ only
in their seed. Their operating points differ as well (vbn 0.6475 V and 0.6491 V,
and the I tank's two nodes apart by 10 uV in sample 1 and by −20 uV in
sample 2). A rerun of samples 1 and 2 gave the same figures, so the seeds
repeat.

The checks below were run by hand at slow with nominal models (one run of
each, schematic, on the tree of commit d0e4afc or the deck just before it).

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Check
     - Result
   * - Largest step 1 ps, 2 ps and 4 ps
     - 1 ps and 2 ps agree within 0.01 degree in every lag, and 4 ps moves the
       spacings by up to 0.03 degree and lowers the output swing by 5 %
   * - Whole divider (mmd, modulus 27) in place of its first cell
     - spacings moved by under 0.05 degree, run time doubled
   * - Samples 1 and 2 run for 30 ns, spacings over 3 ns windows
     - settled within 0.1 degree from 7 ns, and the error moves by 0.034 degree
       (sample 1) and 0.014 degree (sample 2) from the 8 to 12 ns window to
       the 27 to 30 ns window, while the frequency still drifts by about 4 MHz
   * - Nominal models
     - error_deg 0.027, 4.0402 GHz

5 CPU time
==========

The 16 samples took 415 s of CPU in the run of section 3.1, with the I kick and
12 ns at 2 ps (user and system, measured with the shell's time around the
signoff sim command, signoff's eight runs at once and the post scripts
included), about 26 s a sample, and 96 s of wall time on the shared 8-core
machine. A single hand run of the deck at slow took 17.1 s of CPU.
signoff starts its deck runs itself, so they do not wait for the ngspice slots
of the Makefile.

Both kicks, 7 ns at 1.2 ps, take about the CPU of the earlier 12 ns at 2 ps:
samples 5 and 12 took 25.0 and 26.5 s against 27.7 and 25.3 s, run side by
side through the ngspice slots on the shared machine (user and system). The
shorter run pays for the finer step, so the bench stays at about 415 s a
corner.
