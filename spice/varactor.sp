* ----------------------------------------------------------------------------
* varactor.sp: AC-coupled inversion-mode MOS varactor pair
* ----------------------------------------------------------------------------

.subckt varactor a b vtune vbias vss

* ---- coupling capacitors ----------------------------------------------------
xca  a   ga  vss cap_rfcmim w=55u l=55u                  $ about 5x Cmax
xcb  b   gb  vss cap_rfcmim w=55u l=55u                  $ matches xca

* ---- gate bias --------------------------------------------------------------
* Each resistor's noise current flows into about 5 pF at the gate and moves
* the frequency through Kvco. At 2 Mohm it sits more than 10 dB under the
* phase-noise limit at 1 MHz; the gates then settle with a 10 us time constant.
xra  ga  vbias  vss  rhigh w=0.5u l=620u            $ 2 Mohm at 27 C, 1.6 Mohm at 125 C
xrb  gb  vbias  vss  rhigh w=0.5u l=620u            $ matches xra

* ---- varactors, source and drain on vtune --------------------------------------
* The kit's RF model puts a fixed gate resistance (rgo) in each instance, so
* the varactor is many small parallel devices (m) to keep its Q.
xmva vtune ga vtune vss sg13_lv_nmos w=4u l=0.25u ng=2 m=45 rfmode=1 $ Kvco
xmvb vtune gb vtune vss sg13_lv_nmos w=4u l=0.25u ng=2 m=45 rfmode=1 $ matches xmva

.ends varactor
