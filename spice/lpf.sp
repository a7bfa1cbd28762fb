* ----------------------------------------------------------------------------
* lpf.sp: third-order passive loop filter with preset
* ----------------------------------------------------------------------------

.subckt lpf vcp vtune preset vmid vss

* ----------------------------------------------------------------------------
* Zero, R1 2.5 kohm and C1 200 pF
* ----------------------------------------------------------------------------
* The zero sits at 320 kHz and the C2 pole at 13 MHz, wide apart because the
* crossover moves over 0.8 to 2.2 MHz with corner, varactor load and pump
* step.
xr1    vcp  c1   vss rppd w=2u l=19u                  $ 2.5 kohm
xc1a   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1b   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1c   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1d   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1e   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1f   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1g   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1h   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1i   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1j   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1k   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1l   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1m   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1n   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1o   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1p   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1q   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1r   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1s   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF
xc1t   c1   vss  cap_cmim w=81.6u l=81.6u               $ 10 pF

* ----------------------------------------------------------------------------
* Ripple pole, C2 5 pF
* ----------------------------------------------------------------------------
xc2    vcp  vss  cap_cmim w=57.7u l=57.7u             $ 5 pF

* ----------------------------------------------------------------------------
* Third pole, 20 to 36 MHz
* ----------------------------------------------------------------------------
* The varactors add 1.1 pF at vhi to 3.0 pF at vlo on vtune, more than C3
* itself, so R3 is kept low to hold the pole above 20 MHz at vlo.
xr3    vcp  vtune vss rppd w=1u l=7.47u               $ 2 kohm
xc3    vtune vss cap_cmim w=25.8u l=25.8u             $ 1 pF

* ----------------------------------------------------------------------------
* Preset switches
* ----------------------------------------------------------------------------
* C1 has its own switch, because charging it through R1 alone takes 2.5 us.
xsw1   vcp   preset vmid vss sg13_lv_nmos w=5u  l=0.13u ng=2  $ about 500 ohm at vmid
xsw2   c1    preset vmid vss sg13_lv_nmos w=12u l=0.13u ng=4  $ 40 ns into C1
xsw3   vtune preset vmid vss sg13_lv_nmos w=2u  l=0.13u ng=1  $ light load

.ends lpf
