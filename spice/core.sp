* ----------------------------------------------------------------------------
* core.sp: series-coupled cross-coupled NMOS core
* ----------------------------------------------------------------------------

.subckt core outp outn cplp cpln cs ct vdd vss

* ---- switching pair, gates AC-coupled ------------------------------------------
* The cross-coupling goes through MIMs so that the switch gates sit at a
* replica bias instead of at the tank level. The low overdrive about doubles
* the negative conductance per milliamp, which band 15 needs to start at the
* slow corner. Once running, the swing is limited by the centre-tap voltage
* at tt and fast and by the current at slow.
xcgp outn  gp   vss  cap_rfcmim w=14u l=14u                $ passes about 0.6 of the swing
xcgn outp  gn   vss  cap_rfcmim w=14u l=14u                $ matches xcgp
xrgp gp    vg   vss  rppd w=0.5u l=20u                     $ 10 kohm, off the tank
xrgn gn    vg   vss  rppd w=0.5u l=20u                     $ matches xrgp
xm1  outp  gp   sp   vss  sg13_lv_nmos w=96u l=0.13u ng=48 $ moderate inversion
xm2  outn  gn   sn   vss  sg13_lv_nmos w=96u l=0.13u ng=48 $ matches xm1

* ---- coupling devices, gates on the other core -------------------------------
* The coupling gates are AC-coupled and biased at 0.8 vdd, well above the
* tank's DC level, so the stack keeps its gm with the centre taps at 0.48 vdd.
* The series resistors and the gate capacitance delay the coupling drive.
* Without this phase lag band 15 can settle with Q ahead of I.
xccp cplp  cpx  vss  cap_rfcmim w=14u l=14u                $ passes about half the swing
xccn cpln  cnx  vss  cap_rfcmim w=14u l=14u                $ matches xccp
xrbp cpx   vc   vss  rppd w=0.5u l=10u                     $ 5 kohm, bias settles in a few ns
xrbn cnx   vc   vss  rppd w=0.5u l=10u                     $ matches xrbp
xrcp cpx   cpg  vss  rppd w=4u l=0.92u                     $ about 75 ohm with contacts
xrcn cnx   cng  vss  rppd w=4u l=0.92u                     $ matches xrcp
xm3  sp    cpg  cs   vss  sg13_lv_nmos w=192u l=0.13u ng=96 $ 2x switch, low degeneration
xm4  sn    cng  cs   vss  sg13_lv_nmos w=192u l=0.13u ng=96 $ matches xm3

* ---- coupling bias, 0.8 vdd --------------------------------------------------
xrc1 vdd   vc   vss  rppd w=1u l=10u                       $ 2.6 kohm
xrc2 vc    vss  vss  rppd w=1u l=40u                       $ 10.3 kohm
xcvc vc    vss  cap_cmim w=10u l=10u                       $ 150 fF bypass

* ---- replica bias, 1/16 of one side -----------------------------------------
xrref vdd  vg   vss  rppd w=2.2u l=5u                      $ 620 ohm: start-up gm at slow, band 15, Vlo
xm5   vg   vg   rr   vss  sg13_lv_nmos w=6u l=0.13u ng=3   $ switch replica
xm6   rr   vc   vss  vss  sg13_lv_nmos w=12u l=0.13u ng=6  $ coupling replica
xcvg  vg   vss  cap_cmim w=10u l=10u                       $ 150 fF bypass

.ends core
