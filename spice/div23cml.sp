* ----------------------------------------------------------------------------
* div23cml.sp   CML 2/3 divider cell, first two stages
* ----------------------------------------------------------------------------

.subckt div23cml inp inn p modinp modinn modoutp modoutn outp outn vck vbn vdd vss

* ---------------------------------------------------------------- clock input
* The input common mode (divbuf or the previous cell) is too high for a clock
* pair under a data pair at 1.2 V, so the clock is AC coupled and rebiased
* at vck (about 0.8 V).
xcin1  inp    ckp    cap_cmim w=13u l=13u                    $ 250 fF against 40 fF of clock gates
xcin2  inn    ckn    cap_cmim w=13u l=13u
xrck1  vck    ckp    vss rppd w=0.5u l=40u                   $ 21 kohm, RC far above the period
xrck2  vck    ckn    vss rppd w=0.5u l=40u
xrbk   vdd    vck    vss rppd w=1u   l=30u                   $ 60 uA into the bias diode
xmbk   vck    vck    vss vss sg13_lv_nmos w=0.6u l=0.13u     $ leaves 0.25 V on the tails
xcbk   vck    vss    cap_cmim w=10u l=10u                    $ holds vck against clock kickback

* ---------------------------------------------------------------- latch 1, a = nor(f, s)
* Tracks while the clock is low. While s is high, xm1e cuts the data pair
* and xm1f takes the tail, which avoids a third stacked pair (no headroom at
* 1.14 V). Latches 3 and 4 gate their CMOS inputs the same way.
xr1p   vdd    ap     vss rppd w=1u l=5.5u                    $ 1.5 kohm, 0.45 V swing at 300 uA
xr1n   vdd    an     vss rppd w=1u l=5.5u
xm1t   t1     vbn    vss vss sg13_lv_nmos w=12u l=0.5u  ng=3 $ three tail units
xm1c1  c1t    ckn    t1  vss sg13_lv_nmos w=12u l=0.13u ng=6 $ low Vov, steers fully on 0.3 V
xm1c2  c1h    ckp    t1  vss sg13_lv_nmos w=12u l=0.13u ng=6
xm1d1  ap     fp     c1s vss sg13_lv_nmos w=12u l=0.13u ng=6 $ 25 uA/um, keeps Vgs low at slow
xm1d2  an     fn     c1s vss sg13_lv_nmos w=12u l=0.13u ng=6
xm1e   c1s    sn     c1t vss sg13_lv_nmos w=16u l=0.13u ng=8 $ switch, off while s is high
xm1f   ap     sp     c1t vss sg13_lv_nmos w=12u l=0.13u ng=6 $ forces a low while s is high
xm1h1  ap     an     c1h vss sg13_lv_nmos w=8u  l=0.13u ng=4 $ hold pair
xm1h2  an     ap     c1h vss sg13_lv_nmos w=8u  l=0.13u ng=4

* ---------------------------------------------------------------- latch 2, f = a
xr2p   vdd    fp     vss rppd w=1u l=5.5u
xr2n   vdd    fn     vss rppd w=1u l=5.5u
xm2t   t2     vbn    vss vss sg13_lv_nmos w=12u l=0.5u  ng=3
xm2c1  c2t    ckp    t2  vss sg13_lv_nmos w=12u l=0.13u ng=6
xm2c2  c2h    ckn    t2  vss sg13_lv_nmos w=12u l=0.13u ng=6
xm2d1  fn     ap     c2t vss sg13_lv_nmos w=12u l=0.13u ng=6
xm2d2  fp     an     c2t vss sg13_lv_nmos w=12u l=0.13u ng=6
xm2h1  fp     fn     c2h vss sg13_lv_nmos w=8u  l=0.13u ng=4
xm2h2  fn     fp     c2h vss sg13_lv_nmos w=8u  l=0.13u ng=4

* ---------------------------------------------------------------- latch 3, m = f and modin
* modin is a pair. From a CML cell it is that cell's modout pair, and from a
* CMOS cell modinn goes to vck, which the CMOS level clears on both sides.
xr3p   vdd    modoutp vss rppd w=1u l=5.5u
xr3n   vdd    modoutn vss rppd w=1u l=5.5u
xm3t   t3     vbn    vss vss sg13_lv_nmos w=12u l=0.5u  ng=3
xm3c1  c3t    ckn    t3  vss sg13_lv_nmos w=12u l=0.13u ng=6
xm3c2  c3h    ckp    t3  vss sg13_lv_nmos w=12u l=0.13u ng=6
xm3d1  modoutp fn    c3s vss sg13_lv_nmos w=12u l=0.13u ng=6
xm3d2  modoutn fp    c3s vss sg13_lv_nmos w=12u l=0.13u ng=6
xm3e   c3s    modinp c3t vss sg13_lv_nmos w=8u  l=0.13u ng=4 $ steers on 0.45 V
xm3f   modoutp modinn c3t vss sg13_lv_nmos w=8u  l=0.13u ng=4 $ takes the tail while modin is low
xm3h1  modoutp modoutn c3h vss sg13_lv_nmos w=8u l=0.13u ng=4
xm3h2  modoutn modoutp c3h vss sg13_lv_nmos w=8u l=0.13u ng=4

* ---------------------------------------------------------------- latch 4, s = m and p
xr4p   vdd    sp     vss rppd w=1u l=5.5u
xr4n   vdd    sn     vss rppd w=1u l=5.5u
xm4t   t4     vbn    vss vss sg13_lv_nmos w=12u l=0.5u  ng=3
xm4c1  c4t    ckp    t4  vss sg13_lv_nmos w=12u l=0.13u ng=6
xm4c2  c4h    ckn    t4  vss sg13_lv_nmos w=12u l=0.13u ng=6
xm4d1  sp     modoutn c4s vss sg13_lv_nmos w=12u l=0.13u ng=6
xm4d2  sn     modoutp c4s vss sg13_lv_nmos w=12u l=0.13u ng=6
xm4e   c4s    p      c4t vss sg13_lv_nmos w=16u l=0.13u ng=8 $ full-swing switch
xm4f   sp     vck    c4t vss sg13_lv_nmos w=2u  l=0.13u ng=1 $ takes the tail once p is low
xm4h1  sp     sn     c4h vss sg13_lv_nmos w=8u  l=0.13u ng=4
xm4h2  sn     sp     c4h vss sg13_lv_nmos w=8u  l=0.13u ng=4

* ---------------------------------------------------------------- output buffer
* Doubles the swing and keeps its load off latch 2. The next cell's clock
* coupling is about 60 fF, so the load is 1 kohm to settle within a half
* period at 2.5 GHz.
xr5p   vdd    outp   vss rppd w=1u l=3.5u                    $ 1 kohm, 0.6 V swing at 600 uA
xr5n   vdd    outn   vss rppd w=1u l=3.5u
xm5t   t5     vbn    vss vss sg13_lv_nmos w=24u l=0.5u  ng=6 $ six tail units
xm5d1  outn   fp     t5  vss sg13_lv_nmos w=12u l=0.13u ng=6
xm5d2  outp   fn     t5  vss sg13_lv_nmos w=12u l=0.13u ng=6

.ends div23cml
