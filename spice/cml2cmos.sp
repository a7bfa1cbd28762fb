* ----------------------------------------------------------------------------
* cml2cmos.sp   CML to CMOS converter for the TSPC chain
* ----------------------------------------------------------------------------

.subckt cml2cmos inp inn out vdd vss

* ---------------------------------------------------------------- input stage
* inp is AC coupled into an inverter held at its own trip point by a feedback
* resistor, so the CML common mode and the corner drop out. inn carries an
* identical dummy to keep the CML load balanced.
xccp   inp    xp     cap_cmim w=10u l=10u                    $ 150 fF against 15 fF of gate
xrfp   yp     xp     vss rppd w=0.5u l=58u                   $ 30 kohm, slow against the cycle
xmp1   yp     xp     vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ gain stage, sized for 0.3 V input
xmn1   yp     xp     vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xccn   inn    xn     cap_cmim w=10u l=10u                    $ dummy side
xrfn   yn     xn     vss rppd w=0.5u l=58u
xmp2   yn     xn     vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmn2   yn     xn     vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* ---------------------------------------------------------------- driver
* Two inversions only, because the falling edge of out is in the modulus loop.
xmp3   out    yp     vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ first TSPC clock, about 30 fF
xmn3   out    yp     vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp4   dum    yn     vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ matching load
xmn4   dum    yn     vss vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends cml2cmos
