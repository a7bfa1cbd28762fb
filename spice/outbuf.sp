* ----------------------------------------------------------------------------
* outbuf.sp: CML output buffer, AC-coupled from the tank
* ----------------------------------------------------------------------------

.subckt outbuf inp inn outp outn vbn vdd vss

* ---- input coupling ---------------------------------------------------------
* The coupling MIMs are about equal to the pair's gate capacitance, so the
* gates see half the tank swing. That keeps them under the 1.6 V rating at
* the fast corner and halves the load on the tank.
xcip inp   gp   cap_cmim w=5.2u l=5.2u                      $ 40 fF, divides by two
xcin inn   gn   cap_cmim w=5.2u l=5.2u                      $ matches xcip
xrgp gp    vb   vss  rppd w=0.5u l=38u                      $ 20 kohm
xrgn gn    vb   vss  rppd w=0.5u l=38u                      $ matches xrgp

* ---- input bias, 0.7 vdd ----------------------------------------------------
xrbt vdd   vb   vss  rppd w=1u l=27.7u                      $ 7.2 kohm
xrbb vb    vss  vss  rppd w=1u l=64.6u                      $ 16.8 kohm
xcvb vb    vss  cap_cmim w=10u l=10u                        $ 150 fF bypass

* ---- pair and loads -----------------------------------------------------------
xm1  outn  gp   tail vss  sg13_lv_nmos w=24u l=0.13u ng=12  $ gain 3 at 1.5 mA
xm2  outp  gn   tail vss  sg13_lv_nmos w=24u l=0.13u ng=12  $ matches xm1
xrlp vdd   outp vss  rppd w=4u l=2.3u                       $ about 165 ohm, edge into 100 fF
xrln vdd   outn vss  rppd w=4u l=2.3u                       $ matches xrlp

* ---- tail, 30 units -----------------------------------------------------------
xmt  tail  vbn  vss  vss  sg13_lv_nmos w=120u l=0.5u ng=30  $ 3 mA

.ends outbuf
