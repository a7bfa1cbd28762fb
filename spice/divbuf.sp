* ----------------------------------------------------------------------------
* divbuf.sp: CML buffer into the divider input
* ----------------------------------------------------------------------------

.subckt divbuf inp inn outp outn vbn vdd vss

* ---- input coupling ---------------------------------------------------------
xcip inp   gp   cap_cmim w=3.2u l=3.2u                      $ 15 fF, divides by two
xcin inn   gn   cap_cmim w=3.2u l=3.2u                      $ matches xcip
xrgp gp    vb   vss  rppd w=0.5u l=38u                      $ 20 kohm
xrgn gn    vb   vss  rppd w=0.5u l=38u                      $ matches xrgp

* ---- input bias, 0.7 vdd ----------------------------------------------------
xrbt vdd   vb   vss  rppd w=1u l=27.7u                      $ 7.2 kohm
xrbb vb    vss  vss  rppd w=1u l=64.6u                      $ 16.8 kohm
xcvb vb    vss  cap_cmim w=7u l=7u                          $ 75 fF bypass

* ---- pair and loads -----------------------------------------------------------
xm1  outn  gp   tail vss  sg13_lv_nmos w=8u l=0.13u ng=4    $ switches fully at 0.5 mA
xm2  outp  gn   tail vss  sg13_lv_nmos w=8u l=0.13u ng=4    $ matches xm1
xrlp vdd   outp vss  rppd w=1u l=1.92u                      $ about 570 ohm, common mode vdd - 0.25 V
xrln vdd   outn vss  rppd w=1u l=1.92u                      $ matches xrlp

* ---- tail, 10 units -----------------------------------------------------------
xmt  tail  vbn  vss  vss  sg13_lv_nmos w=40u l=0.5u ng=10   $ 1 mA

.ends divbuf
