* ----------------------------------------------------------------------------
* refbuf.sp: reference clock input buffer
* ----------------------------------------------------------------------------

.subckt refbuf in out vdd vss

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
xp1  mid in  vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=2   $ 8 fF input, 0.4 ps behind 50 ohm
xn1  mid in  vss vss sg13_lv_nmos w=2u  l=0.13u ng=2   $ threshold near vdd/2
xc1  mid vss cparasitic c=2f                           $ wire

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
xp2  out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4   $ 30 ps edges into 20 fF
xn2  out mid vss vss sg13_lv_nmos w=6u  l=0.13u ng=4   $ 30 ps edges into 20 fF

.ends refbuf
