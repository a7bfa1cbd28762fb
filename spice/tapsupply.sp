* ----------------------------------------------------------------------------
* tapsupply.sp: regulated centre-tap supply of the two tank coils
* ----------------------------------------------------------------------------

.subckt tapsupply ct vdd vss

* ---- reference, 0.48 vdd -----------------------------------------------------
* The tank swings to about twice its centre-tap voltage, so the taps sit at
* 0.48 vdd to hold the tank peak under the 1.6 V rating at the fast corner.
xrrt vdd  ref  vss  rppd w=1u l=41.6u                        $ 10.8 kohm
xrrb ref  vss  vss  rppd w=1u l=38.4u                        $ 9.9 kohm
xcrf ref  vss  cap_cmim w=8u l=8u                            $ 96 fF, settles within the supply ramp

* ---- error amplifier ------------------------------------------------------------
xma1 out  ref  tail vss  sg13_lv_nmos w=8u l=0.5u ng=4
xma2 mir  ct   tail vss  sg13_lv_nmos w=8u l=0.5u ng=4
xma3 mir  mir  vdd  vdd  sg13_lv_pmos w=8u l=0.5u ng=4
xma4 out  mir  vdd  vdd  sg13_lv_pmos w=8u l=0.5u ng=4
xrtl tail vss  vss  rppd w=1u l=2u                           $ 580 ohm, slews the pass gate in ns

* ---- pass device ----------------------------------------------------------------
xmp  ct   out  vdd  vdd  sg13_lv_pmos w=500u l=0.13u ng=250  $ 30 mA at slow with 0.6 V across

* ---- bypass and bleed ---------------------------------------------------------
* The bypass takes the core's current at twice the tank frequency. The pass
* device can only source, so the bleed holds the node down before the core
* conducts.
xcb1 ct   vss  cap_cmim w=60u l=60u                          $ 5.4 pF
xcb2 ct   vss  cap_cmim w=60u l=60u                          $ matches xcb1
xrbl ct   vss  vss  rppd w=1u l=8u                           $ 2.1 kohm

.ends tapsupply
