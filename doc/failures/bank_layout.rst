Bank layout failures
====================

Switch nodes coupled along whole fingers
----------------------------------------

The first drawing covered every diffusion strip with Metal1 and six contacts
over the whole 2 um finger. Neighbouring strips of the two switch nodes then
faced each other 0.3 um apart along every finger, and the extraction gave
122.5 fF between x3 and y3, 61.3 fF between x2 and y2 and 30.6 fF between x1
and y1. That coupling lies across each off switch and adds to the bank's
off-state capacitance. The Metal1 and contacts of each strip now cover only
the half of the finger under its own bus, which left 22.2, 11.1 and 5.5 fF
(capacitance only, tt). The bank's range from band 0 to band 15 rose from
406.6 fF to 422.3 fF on the bank deck at tt, against 479.7 fF on the schematic.

Bench runs slowed by one device a finger
----------------------------------------

Magic gives each of the bank's 668 fingers a device. With both banks of the
QVCO extracted so, a point of the vco bench took about 120 s of CPU at tt in
place of about 9 s. The fingers of equal nodes and sizes are now merged into
one device with m before the benches include the bank (layout/merge.py), 24
devices a bank, which is exact for identical parallel devices and gave the
same bank admittance to 11 digits.
