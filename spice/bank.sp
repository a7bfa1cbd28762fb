* ----------------------------------------------------------------------------
* bank.sp: 4-bit binary switched MIM bank
* ----------------------------------------------------------------------------

.subckt bank a b b0 b1 b2 b3 nb0 nb1 nb2 nb3 vss

* The switch nodes are biased from the bit's complement through 20 kohm: at
* vdd when the bit is off, so that the off switch keeps its junctions
* reverse-biased and its gate below its source and drain over the whole
* swing. When the bit is on, a small NMOS beside each resistor, gated by the
* bit, holds the nodes at vss. Through the resistors alone, to an eighth of
* vdd, an on switch's nodes took up to 100 ns to come down after the supply
* ramp lifted them through the MIMs, and the half-on switches meanwhile cut a
* supply-ramp start at slow from 2.3 V to 0.41 V of swing ("VCO failures",
* section "Swing fell during a supply-ramp start"). Behind 20 kohm the nodes
* followed the tank's common mode by up to 80 mV (fast); held at vss they
* may dip below it by no more, far below a junction's turn-on.
* Off, the pull-down's gate is at vss below nodes at vdd, and its junction
* adds about 2 fF. The MIMs' bottom plates, which carry the feed inductance
* and the substrate legs, face the switch nodes.

* ---- fixed part --------------------------------------------------------------
xcfix a    b    vss       cap_rfcmim   w=16.5u l=16.5u            $ sets the top of band 0

* ---- bit 0 ------------------------------------------------------------------
xca0  a    x0   vss       cap_rfcmim   w=7.9u l=7.9u              $ unit step
xcb0  b    y0   vss       cap_rfcmim   w=7.9u l=7.9u              $ unit step
xs0   x0   b0   y0   vss  sg13_lv_nmos w=88u l=0.13u ng=44        $ Q_on with the RF MIM's plate loss
xrx0  x0   nb0  vss       rppd         w=0.5u l=40u               $ 20 kohm, off-state bias
xry0  y0   nb0  vss       rppd         w=0.5u l=40u               $ matches xrx0
xpx0  x0   b0   vss vss  sg13_lv_nmos w=2u l=0.13u              $ on-state pull-down, about 400 ohm
xpy0  y0   b0   vss vss  sg13_lv_nmos w=2u l=0.13u              $ matches xpx0

* ---- bit 1 ------------------------------------------------------------------
xca1  a    x1   vss       cap_rfcmim   w=11.2u l=11.2u            $ 2 units
xcb1  b    y1   vss       cap_rfcmim   w=11.2u l=11.2u            $ 2 units
xs1   x1   b1   y1   vss  sg13_lv_nmos w=176u l=0.13u ng=88       $ 2 units
xrx1  x1   nb1  vss       rppd         w=0.5u l=40u               $ 20 kohm, off-state bias
xry1  y1   nb1  vss       rppd         w=0.5u l=40u               $ matches xrx1
xpx1  x1   b1   vss vss  sg13_lv_nmos w=2u l=0.13u              $ on-state pull-down, about 400 ohm
xpy1  y1   b1   vss vss  sg13_lv_nmos w=2u l=0.13u              $ matches xpx1

* ---- bit 2 ------------------------------------------------------------------
xca2  a    x2   vss       cap_rfcmim   w=15.8u l=15.8u            $ 4 units
xcb2  b    y2   vss       cap_rfcmim   w=15.8u l=15.8u            $ 4 units
xs2   x2   b2   y2   vss  sg13_lv_nmos w=352u l=0.13u ng=176      $ 4 units
xrx2  x2   nb2  vss       rppd         w=0.5u l=40u               $ 20 kohm, off-state bias
xry2  y2   nb2  vss       rppd         w=0.5u l=40u               $ matches xrx2
xpx2  x2   b2   vss vss  sg13_lv_nmos w=2u l=0.13u              $ on-state pull-down, about 400 ohm
xpy2  y2   b2   vss vss  sg13_lv_nmos w=2u l=0.13u              $ matches xpx2

* ---- bit 3 ------------------------------------------------------------------
xca3  a    x3   vss       cap_rfcmim   w=22.3u l=22.3u            $ 8 units
xcb3  b    y3   vss       cap_rfcmim   w=22.3u l=22.3u            $ 8 units
xs3   x3   b3   y3   vss  sg13_lv_nmos w=704u l=0.13u ng=352      $ 8 units
xrx3  x3   nb3  vss       rppd         w=0.5u l=40u               $ 20 kohm, off-state bias
xry3  y3   nb3  vss       rppd         w=0.5u l=40u               $ matches xrx3
xpx3  x3   b3   vss vss  sg13_lv_nmos w=2u l=0.13u              $ on-state pull-down, about 400 ohm
xpy3  y3   b3   vss vss  sg13_lv_nmos w=2u l=0.13u              $ matches xpx3

.ends bank
