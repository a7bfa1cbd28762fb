Bias, reference buffer and comparator failures
==============================================

Ladder taps low by the header drop
----------------------------------

The first ladder put vlo, vmid and vhi 0.5 % below their fractions of vdd at
tt, because the 60 uA of the ladder and the varactor divider flows through the
enable header (about 50 ohm). The header was widened to 40 um and the top unit
of the ladder and the upper leg of the vbias divider were shortened by the
header resistance, which leaves every tap within 0.1 % of its fraction at all
three corners.

Comparator decision held its previous state
-------------------------------------------

With inputs at 0.7 V and 0.9 V the first comparator gave the same answer for
+5 mV and -5 mV. At that common mode the input pair leaves saturation within
0.2 ns, so the latch resolves an imbalance of a femtofarad or so, and the
NAND SR latch loaded outa and outb by different gate capacitances in its two
states. The latch outputs now drive two equal inverters before a NOR SR latch,
and the clocked tail was made weaker to keep the pair saturated longer. The
comparator then decided every 5 mV case correctly from 0.35 V to 0.9 V.

Kickback on vlo and vhi
-----------------------

With 2 pF on each ladder tap, the two comparators still moved vhi by 6.4 mV
and vlo by 2.5 mV peak to peak at the 150 MHz clock at tt (8.5 mV and 3.2 mV
at fast), and the thresholds sat 1 mV to 3.3 mV above the taps, because vtune
and the taps present different impedances to the same kickback charge. Equal
20 kohm and 1 pF filters were placed on both comparator inputs, so the
kickback is common mode at the pair and stays off vtune. The systematic
threshold error fell below 0.7 mV and the ripple on the taps below 0.8 mV at
tt, slow and fast.

Comparator offset large near vhi
--------------------------------

A 16-sample mismatch run of the first comparator at tt gave an input offset
of 4.7 mV (one sigma) at 0.42 V but 10.7 mV at 0.78 V, with one sample beyond
20 mV. Near vhi the input pair is in strong inversion and falls into triode
early, so the small latch devices (1 um by 0.13 um) set the offset. The tail
was weakened and the latch devices were made 2 um by 0.2 um, which gave
6.4 mV at 0.78 V. A still weaker tail (0.5 um by 1 um) reached 5.1 mV but
missed 5 mV decisions at 0.35 V at the slow corner, because the latch no
longer resolved within the clock high time, so it was not kept.

Varactor bias still settling in the band search
-----------------------------------------------

The ladder is off in reset, and vbias came through its 1 Mohm filter and
each varactor gate through its own 2 Mohm resistor. After bias_en rose, the
gates stood at 0.017 V when the band search started 1 us later and came
within 2 mV of their final 0.987 V only about 190 us after the enable (tt,
the design review, finding M1), so the search counted an oscillator whose
frequency was still moving by more than a band step. The resistors stay,
because their noise sets the varactors' share of the phase noise. The bias
block now inverts preset into presetb, which closes a PMOS across the vbias
filter and a 20 kohm hold branch at every varactor gate while preset is
high. The biasstart bench then gives 1.26 to 1.93 us for every gate and
vbias to settle over the three corners, and the bias wait was raised from
150 to 450 reference cycles (3 us).

vtune preset behind the ladder's tap
------------------------------------

The first biasstart run with the hold switches showed vtune still 0.14 V
below vmid 3 us after the enable (tt), and within 2 mV only after 12 us.
The filter's preset charges C1 (200 pF) from vmid, whose ladder tap has
10 kohm behind it. The gates followed vtune's slow rise through the
varactors' capacitance and settled only after 3.0 us. A divider of two
1.6 kohm resistors, switched on by preset, now holds vmid during the
preset, and vtune settles in 0.89 to 1.64 us.

VCO bench stopped at its first step
-----------------------------------

With the hold branches in the varactors, one vco bench run in ten or so
(b01_lo, then b03_lo_minus at tt) stopped at its first 40 fs step with
"Timestep too small", at xbias.enb or a bank node, both near 0 V. Runs that
differed only by a few percent in one device passed or failed at random,
and more Newton iterations (itl4 = 40) or a larger vntol did not help.
Raising the sparse solver's relative pivot threshold (pivrel) from 1e-3 to
1e-2 in bench/vco.cir let all four failing variants through, with the core
current equal to seven digits to that of a passing variant.
