* ----------------------------------------------------------------------------
* pfd.sp: tri-state phase-frequency detector
* ----------------------------------------------------------------------------

.subckt pfd ref div up dn upb dnb vdd vss

* ----------------------------------------------------------------------------
* Edge flops
* ----------------------------------------------------------------------------
xfup  qup qupb ref vdd rstb vdd vss sg13g2_dfrbp_1
xfdn  qdn qdnb div vdd rstb vdd vss sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
xboth both qup qdn vdd vss sg13g2_nand2_1

* Four small inverters hold the reset back by about 150 ps, so that near zero
* phase error both pulses still turn the pump switches fully on (no dead zone).
xd1p  d1   both vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ delay stage
xd1n  d1   both vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ delay stage
xd2p  d2   d1   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ delay stage
xd2n  d2   d1   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ delay stage
xd3p  d3   d2   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ delay stage
xd3n  d3   d2   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ delay stage
xd4p  rstb d3   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives two reset pins
xd4n  rstb d3   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ drives two reset pins

* ----------------------------------------------------------------------------
* Up drivers
* ----------------------------------------------------------------------------
* Both phases come from Q, because Q_N leads Q after a clock edge and lags it on
* reset. A pass gate that is always on stands in for the first inverter.
xua   ua   qup  vdd vss sg13g2_inv_1
xub   up   ua   vdd vss sg13g2_inv_4
xutn  qup  vdd  ud  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ skew match
xutp  qup  vss  ud  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ skew match
xud   upb  ud   vdd vss sg13g2_inv_4

* ----------------------------------------------------------------------------
* Down drivers
* ----------------------------------------------------------------------------
xda   da   qdn  vdd vss sg13g2_inv_1
xdb   dn   da   vdd vss sg13g2_inv_4
xdtn  qdn  vdd  dd  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ skew match
xdtp  qdn  vss  dd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ skew match
xdd   dnb  dd   vdd vss sg13g2_inv_4

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xcw1  rstb vss cparasitic c=3f
xcw2  up   vss cparasitic c=10f
xcw3  upb  vss cparasitic c=10f
xcw4  dn   vss cparasitic c=10f
xcw5  dnb  vss cparasitic c=10f

.ends pfd
