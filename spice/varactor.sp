* ----------------------------------------------------------------------------
* varactor.sp: AC-coupled inversion-mode MOS varactor pair
* ----------------------------------------------------------------------------

.subckt varactor a b vtune vbias presetb vdd vss

* ---- coupling capacitors ----------------------------------------------------
xca  a   ga  vss cap_rfcmim w=55u l=55u                  $ about 5x Cmax
xcb  b   gb  vss cap_rfcmim w=55u l=55u                  $ matches xca

* ---- gate bias --------------------------------------------------------------
* Each resistor's noise current flows into about 5 pF at the gate and moves
* the frequency through Kvco. At 2 Mohm it sits more than 10 dB under the
* phase-noise limit at 1 MHz; the gates then settle with a 10 us time constant.
xra  ga  vbias  vss  rhigh w=0.5u l=620u            $ 2 Mohm at 27 C, 1.6 Mohm at 125 C
xrb  gb  vbias  vss  rhigh w=0.5u l=620u            $ matches xra

* ---- start-up hold ----------------------------------------------------------
* A switch at the gate would see the tank's swing, whose peaks exceed vdd, so
* each switch sits behind a 20 kohm branch on a node bypassed to vss. The
* branch loads the tank with about 20 kohm a side whether the switch is on
* or off, and it settles the gate with about 0.1 us while preset is high.
xrha ga  ha     vss  rhigh w=0.5u l=6.8u            $ 20 kohm
xrhb gb  hb     vss  rhigh w=0.5u l=6.8u            $ matches xrha
xcha ha  vss    cap_cmim w=10u l=10u                $ 150 fF, at most 26 mV of RF left at ha
xchb hb  vss    cap_cmim w=10u l=10u                $ matches xcha
xsha ha  presetb vbias vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ about 2 kohm on
xshb hb  presetb vbias vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ matches xsha

* ---- varactors, source and drain on vtune --------------------------------------
* The kit's RF model puts a fixed gate resistance (rgo) in each instance, so
* the varactor is many small parallel devices (m) to keep its Q.
xmva vtune ga vtune vss sg13_lv_nmos w=4u l=0.25u ng=2 m=45 rfmode=1 $ Kvco
xmvb vtune gb vtune vss sg13_lv_nmos w=4u l=0.25u ng=2 m=45 rfmode=1 $ matches xmva

.ends varactor
