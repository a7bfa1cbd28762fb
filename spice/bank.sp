* ----------------------------------------------------------------------------
* bank.sp: 4-bit binary switched RF MIM bank
* ----------------------------------------------------------------------------

.subckt bank a b b0 b1 b2 b3 ct vss

* ---- fixed part --------------------------------------------------------------
xcfix a    b    vss cap_rfcmim w=19.5u l=19.5u               $ sets the top of band 0

* ---- switch-node bias ----------------------------------------------------------
* The inverters run from the centre tap, so an off switch's nodes sit at the
* tank's own DC level and swing around it like the tank, with the gate at vss.
* An on switch has its nodes at vss and its gate at vdd.
xip0  n0   b0   ct   ct   sg13_lv_pmos w=1u l=0.13u ng=1
xin0  n0   b0   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xip1  n1   b1   ct   ct   sg13_lv_pmos w=1u l=0.13u ng=1
xin1  n1   b1   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xip2  n2   b2   ct   ct   sg13_lv_pmos w=1u l=0.13u ng=1
xin2  n2   b2   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xip3  n3   b3   ct   ct   sg13_lv_pmos w=1u l=0.13u ng=1
xin3  n3   b3   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1

* ---- bit 0 ------------------------------------------------------------------
xca0  a    x0   vss cap_rfcmim w=7.9u l=7.9u                $ unit step
xcb0  b    y0   vss cap_rfcmim w=7.9u l=7.9u                $ unit step
xs0   x0   b0   y0   vss sg13_lv_nmos w=60u l=0.13u ng=30   $ unit switch
xrx0  x0   n0   vss rppd w=0.5u l=40u                       $ 20 kohm
xry0  y0   n0   vss rppd w=0.5u l=40u                       $ 20 kohm

* ---- bit 1 ------------------------------------------------------------------
xca1  a    x1   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xcb1  b    y1   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xs1   x1   b1   y1   vss sg13_lv_nmos w=120u l=0.13u ng=60  $ 2 units
xrx1  x1   n1   vss rppd w=0.5u l=40u                       $ 20 kohm
xry1  y1   n1   vss rppd w=0.5u l=40u                       $ 20 kohm

* ---- bit 2 ------------------------------------------------------------------
* Bits 2 and 3 are split into 2 and 4 plates of bit 1's size, because the
* RF MIM's feed and skin resistance per plate would hold bit 3 under Q 40.
xca2a a    x2   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xca2b a    x2   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xcb2a b    y2   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xcb2b b    y2   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xs2   x2   b2   y2   vss sg13_lv_nmos w=240u l=0.13u ng=120 $ 4 units
xrx2  x2   n2   vss rppd w=0.5u l=40u                       $ 20 kohm
xry2  y2   n2   vss rppd w=0.5u l=40u                       $ 20 kohm

* ---- bit 3 ------------------------------------------------------------------
xca3a a    x3   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xca3b a    x3   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xca3c a    x3   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xca3d a    x3   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xcb3a b    y3   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xcb3b b    y3   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xcb3c b    y3   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xcb3d b    y3   vss cap_rfcmim w=11.2u l=11.2u              $ 2 units
xs3   x3   b3   y3   vss sg13_lv_nmos w=480u l=0.13u ng=240 $ 8 units
xrx3  x3   n3   vss rppd w=0.5u l=40u                       $ 20 kohm
xry3  y3   n3   vss rppd w=0.5u l=40u                       $ 20 kohm

.ends bank
