* ----------------------------------------------------------------------------
* varactor.sp: AC-coupled inversion-mode MOS varactor pair
* ----------------------------------------------------------------------------

.subckt varactor a b vtune vbias vss

* ---- coupling capacitors ----------------------------------------------------
xca  a   ga  vss  cap_rfcmim w=55u l=55u           $ passes about 0.9 of the swing
xcb  b   gb  vss  cap_rfcmim w=55u l=55u           $ matches xca

* ---- gate bias --------------------------------------------------------------
* Each gate resistor's noise moves the tank through a quarter of Kvco. At
* 1 Mohm it sits more than 10 dB under the phase-noise limit.
xra  ga  vbias  vss  rppd w=0.5u l=2000u            $ 1 Mohm
xrb  gb  vbias  vss  rppd w=0.5u l=2000u            $ matches xra

* ---- varactors, source and drain on vtune --------------------------------------
* The kit's RF model puts a fixed gate resistance (rgo) in each instance, so
* the varactor is many small parallel devices (m) to keep its Q.
xmva vtune ga vtune vss sg13_lv_nmos w=4u l=0.25u ng=2 m=45 rfmode=1 $ Kvco
xmvb vtune gb vtune vss sg13_lv_nmos w=4u l=0.25u ng=2 m=45 rfmode=1 $ matches xmva

.ends varactor
