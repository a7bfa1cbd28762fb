* ----------------------------------------------------------------------------
* div23tspc.sp   TSPC 2/3 divider cell
* ----------------------------------------------------------------------------

.subckt div23tspc in p modin modout out vdd vss

* ---------------------------------------------------------------- output flop, fo = nor(fo, sw)
xm1a   n1     fo     vdd  vdd sg13_lv_pmos w=3u   l=0.13u        $ three in series, wide
xm1b   n2     sw     n1   vdd sg13_lv_pmos w=3u   l=0.13u
xm1c   xa     in     n2   vdd sg13_lv_pmos w=3u   l=0.13u
xm1d   xa     fo     vss  vss sg13_lv_nmos w=0.6u l=0.13u
xm1e   xa     sw     vss  vss sg13_lv_nmos w=0.6u l=0.13u
xm2a   ya     in     vdd  vdd sg13_lv_pmos w=2u   l=0.13u        $ precharge
xm2b   ya     xa     n3   vss sg13_lv_nmos w=3u   l=0.13u        $ clock to fo is in the modulus loop
xm2c   n3     in     vss  vss sg13_lv_nmos w=3u   l=0.13u
xm3a   fo     ya     vdd  vdd sg13_lv_pmos w=4u   l=0.13u        $ fo rise, 10 fF
xm3b   fo     in     n4   vss sg13_lv_nmos w=1.5u l=0.13u
xm3c   n4     ya     vss  vss sg13_lv_nmos w=1.5u l=0.13u

* ---------------------------------------------------------------- end-of-cycle latch, modout = modin and fo
* Open while in is low. It must hold while in is high, or modout would rise
* half a cycle early and the previous cell would swallow twice. The second
* stage drives the port itself, because its rise is in the modulus loop of
* the second CML cell, which has two periods of its clock to close.
xm4a   n5     in     vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xm4b   xb     modin  n5   vdd sg13_lv_pmos w=2u   l=0.13u
xm4c   xb     fo     n5   vdd sg13_lv_pmos w=2u   l=0.13u
xm4d   xb     fo     n6   vss sg13_lv_nmos w=2u   l=0.13u        $ late input next to the output
xm4e   n6     modin  vss  vss sg13_lv_nmos w=2u   l=0.13u
xm5a   n7     xb     vdd  vdd sg13_lv_pmos w=10u  l=0.13u ng=2   $ drives modout and fdiv, 35 fF
xm5b   modout in     n7   vdd sg13_lv_pmos w=10u  l=0.13u ng=2   $ clock next to the output, n7 precharged
xm5c   modout xb     vss  vss sg13_lv_nmos w=3u   l=0.13u

* ---------------------------------------------------------------- swallow, sw = modout and p
* Precharged stage and clocked inverter, evaluated while in is high.
xm6a   yb     in     vdd  vdd sg13_lv_pmos w=1.5u l=0.13u        $ precharge
xm6b   yb     modout n8   vss sg13_lv_nmos w=1.5u l=0.13u
xm6c   n8     p      n9   vss sg13_lv_nmos w=1.5u l=0.13u
xm6d   n9     in     vss  vss sg13_lv_nmos w=1.5u l=0.13u
xm7a   sw     yb     vdd  vdd sg13_lv_pmos w=1.5u l=0.13u        $ 8 fF on sw
xm7b   sw     in     n10  vss sg13_lv_nmos w=1u   l=0.13u
xm7c   n10    yb     vss  vss sg13_lv_nmos w=1u   l=0.13u

* ---------------------------------------------------------------- output buffer
xm8a   fob    fo     vdd  vdd sg13_lv_pmos w=1u   l=0.13u        $ light load on fo
xm8b   fob    fo     vss  vss sg13_lv_nmos w=0.5u l=0.13u
xm8c   out    fob    vdd  vdd sg13_lv_pmos w=4u   l=0.13u        $ next cell clock, 20 fF
xm8d   out    fob    vss  vss sg13_lv_nmos w=2u   l=0.13u

.ends div23tspc
