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

With the ladder taps decoupled by 1 pF, the two comparators moved vhi by
6 mV peak to peak at the 150 MHz clock, and the thresholds sat 2 mV to 5 mV
above the taps, because vtune and the taps present different impedances to
the same kickback charge. Equal 20 kohm and 1 pF filters were placed on both
comparator inputs, so the kickback is common mode at the pair and stays off
vtune. The systematic threshold error fell below 0.7 mV and the ripple on the
taps below 0.8 mV at tt, slow and fast.
