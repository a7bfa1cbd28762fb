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
