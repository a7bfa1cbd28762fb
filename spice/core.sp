* ----------------------------------------------------------------------------
* core.sp: series-coupled cross-coupled NMOS core
* ----------------------------------------------------------------------------

.subckt core outp outn cplp cpln cs vdd vss

* ---- switching pair, gates AC-coupled ------------------------------------------
* The cross-coupling goes through MIMs so that the switch gates sit at a
* replica bias instead of at vdd. The low overdrive about doubles the negative
* conductance per milliamp, which band 15 needs to start at the slow corner.
* Once running, the swing is limited by the supply, not by this bias.
xcgp outn  gp   vss cap_rfcmim w=14u l=14u                       $ passes about 0.66 of the swing
xcgn outp  gn   vss cap_rfcmim w=14u l=14u                       $ matches xcgp
xrgp gp    vg   vss  rppd w=0.5u l=20u                     $ 10 kohm, off the tank
xrgn gn    vg   vss  rppd w=0.5u l=20u                     $ matches xrgp
xm1  outp  gp   sp   vss  sg13_lv_nmos w=96u l=0.13u ng=48 $ moderate inversion
xm2  outn  gn   sn   vss  sg13_lv_nmos w=96u l=0.13u ng=48 $ matches xm1

* ---- coupling devices, gates on the other core -------------------------------
* The gate resistors and the gate capacitance delay the coupling drive. Without
* this phase lag band 15 can settle with Q ahead of I.
xrcp cplp  cpg  vss  rppd w=4u l=0.92u                     $ about 75 ohm with contacts
xrcn cpln  cng  vss  rppd w=4u l=0.92u                     $ matches xrcp
xm3  sp    cpg  cs   vss  sg13_lv_nmos w=192u l=0.13u ng=96 $ 2x switch, low degeneration
xm4  sn    cng  cs   vss  sg13_lv_nmos w=192u l=0.13u ng=96 $ matches xm3

* ---- replica bias, 1/16 of one side -----------------------------------------
xrref vdd  vg   vss  rppd w=1u l=4.4u                      $ 1.2 kohm: start-up gm at slow, band 15, Vlo
xm5   vg   vg   rr   vss  sg13_lv_nmos w=6u l=0.13u ng=3   $ switch replica
xm6   rr   vdd  vss  vss  sg13_lv_nmos w=12u l=0.13u ng=6  $ coupling replica
xcvg  vg   vss  cap_cmim w=10u l=10u                       $ 150 fF bypass

.ends core
