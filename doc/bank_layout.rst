============================
lanepll switched bank layout
============================

1 Floorplan
===========

The bank of one tank is drawn by layout/bank.py with gdstk (make layout) as
the flat cell bank in build/layout/bank.gds. The sizes of every device are
read from the bank's schematic, so the drawing and the schematic share one
source. The cell measures 92.5 um by 93.8 um (8,672 um2 of bounding box). It
is symmetric about its vertical axis, with the a side on the left and the b
side on the right.

The picture below shows the pair of banks placed side by side, the Q bank
mirrored so that both tanks see the same wiring (build/layout/bank_pair.gds,
made by make layout-plot with layout/plot.py).

.. image:: plots/bank_layout.png

The switches sit in a central column of rows, bit 3 at the top and bit 0 at
the bottom, each bit beside its two MIMs. The MIM columns of the a and b
sides flank the switches, their Metal5 bottom plates reach the ends of the
switch rows through a via stack at each bus end, and their TopMetal1 top
plates are joined down each column. The fixed MIM sits above the switches,
between the two tank pins on TopMetal1 at the top edge. The bias resistors
run in four rows along the bottom edge, each switch node reaching its
resistor by a Metal3 line on the outer side of its MIM column. The gate of
each bit leaves the rows on Metal3 on both sides and is joined below the
switches, where the pins b0 to b3, nb0 to nb3 and vss are labelled.

Each bit's switch is drawn in rows of 44 fingers (22 for bit 0), 2 um wide
and 0.13 um long at the kit's 0.51 um poly pitch. The rows come in pairs, the
second mirrored, so that the end strips and the upper Metal2 bus fall to x
in one row and to y in the next. The first pair of each bit carries the two
pull-downs as one extra finger at its outer end, tied to a vss strip. One
poly bar, strapped in Metal1, serves two rows. The Metal1 and contacts of a
strip cover only the half of the finger under its own bus, so that
neighbouring strips of x and y do not face each other along the finger.
Over whole fingers their coupling added 122 fF across the bit 3 switch. With
half strips it adds 22 fF, and the silicided half finger raises a finger's
on-resistance by about 1 % (hand estimate).

Each MIM lies over PWell block, which Magic extracts as cap_rfcmim with its
substrate port on vss. The substrate is tied by a pSD strip beside each side
of the switch column, within 20 um of every NMOS diffusion.

2 Devices
=========

The devices of one bank are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Instances
     - Device
     - Drawing
   * - xcfix
     - cap_rfcmim 16.5 um square
     - Above the switches, top plate on a, bottom plate on b
   * - xca0 to xca3, xcb0 to xcb3
     - cap_rfcmim 7.9, 11.2, 15.8 and 22.3 um square
     - One column a side, bottom plates facing the switch nodes
   * - xs0 to xs3
     - sg13_lv_nmos, 44, 88, 176 and 352 fingers of 2 um
     - 2, 2, 4 and 8 rows
   * - xpx0 to xpx3, xpy0 to xpy3
     - sg13_lv_nmos, 2 um
     - Extra finger at the outer end of a bit's first row pair
   * - xrx0 to xrx3, xry0 to xry3
     - rppd 0.5 um by 40 um
     - Straight, along the bottom edge, nb ends at the axis

3 Checks
========

The bank is checked by signoff/bank.toml (kind analog, the kit's corners
repeated from the locked limits). The results of signoff run
signoff/bank.toml on the drawing of commit 82caf82 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - drc
     - 0 errors in the kit's KLayout deck (density and antenna rules not run)
   * - lvs
     - Match against the bank's schematic after the 668 fingers are merged
   * - pex
     - 464.6 fF of wiring capacitance in all (bank.wiring_fF), gate nets included
   * - spec
     - bank_q_on at least 40: 76.67 (tt), 59.84 (slow), 91.65 (fast)
   * - faults
     - bank_last_strip caught by lvs

The row bank_q_on is the quality factor of the extracted bank at band 15
with every switch on, differential at 4 GHz, from the deck bench/bank.cir.
The same deck prints the LSB step and the range of the bank. At tt the LSB
step is 27.40 fF on the extracted bank against 31.15 fF on the schematic,
and the range from band 0 to band 15 is 422.3 fF against 479.7 fF. The whole
run took 14.7 s of wall time and 37.7 s of CPU.

4 Wiring capacitance
====================

The extracted wiring capacitance of the nets that the tank sees is listed
below (capacitance only, tt, build/extracted/bank.spice).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bit
     - x to y
     - x to vss
     - y to vss
     - x to gate
   * - 0
     - 2.79 fF
     - 5.72 fF
     - 6.22 fF
     - 4.00 fF
   * - 1
     - 5.54 fF
     - 5.18 fF
     - 6.40 fF
     - 6.54 fF
   * - 2
     - 11.09 fF
     - 7.36 fF
     - 8.51 fF
     - 13.76 fF
   * - 3
     - 22.18 fF
     - 13.95 fF
     - 15.09 fF
     - 29.85 fF

The tank node a carries 9.55 fF to vss and b carries 11.90 fF, and they
couple by 1.75 fF. The b node carries the bottom plate of the fixed MIM,
which the schematic gives to b. The switch nodes' capacitance to vss and to
the gate adds to the off state of each bit, which is why the extracted bank
has less range than the schematic.

5 Simulation of the extracted bank
==================================

Every bench of signoff/lanepll.toml simulates the extracted bank through its
layout key (parasitics "c"). Magic gives each finger a device of its own,
which made a run of the vco deck about 13 times slower. The netlist simulated
is therefore Magic's with the fingers of equal nodes and sizes merged into
one device with m (layout/merge.py, make extract), 668 fingers as 24
devices. On the bank deck at tt the merged and unmerged netlists gave the
same step, range and Q to 11 digits.

The QVCO figures with both banks extracted were measured by signoff sim
signoff/lanepll.toml vco --corner tt and signoff sim signoff/lanepll.toml
startup --corner tt on commit 82caf82, the other blocks as schematics. They
are listed below against the schematic figures of the CI run of commit
c28c4ba. The slow and fast corners were not run on the extracted bank.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row (tt)
     - Schematic bank
     - Extracted bank
     - Limit
   * - range_low (f_min_ghz)
     - 3.579 GHz
     - 3.5672 GHz
     - at most 3.9 GHz
   * - range_high (f_max_ghz)
     - 4.3557 GHz
     - 4.228 GHz
     - at least 4.1 GHz
   * - band_overlap (overlap_min_pct)
     - 41.27 %
     - 48.07 %
     - at least 30 %
   * - iq_order (q_lag_min_deg)
     - 89.12 deg
     - 89.38 deg
     - at least 45 deg
   * - CPU of the vco bench's ngspice runs
     - 565 s
     - 835 s
     -
   * - CPU of the start-up bench's ngspice runs
     - 634 s
     - 1,004 s
     -

The top of the range falls by 128 MHz (2.9 %) with the bank's off-state
wiring, and the smaller LSB step widens the band overlap. At slow the
schematic gave 4.2763 GHz for range_high, so the same fall would leave about
50 MHz above the limit (estimate, not simulated). In the vco run the least
junction reverse bias of a switch was -0.068 V (band 2) and the largest gate
drive of an off switch -0.592 V (band 0).
