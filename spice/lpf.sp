* ----------------------------------------------------------------------------
* lpf.sp: third-order passive loop filter with preset
* ----------------------------------------------------------------------------

.subckt lpf vcp vtune preset vmid vss

* ----------------------------------------------------------------------------
* Zero, R1 7 kohm and C1 80 pF
* ----------------------------------------------------------------------------
xr1    vcp  c1   vss rppd w=2u l=54u                  $ 7 kohm
xc1a   c1   vss  cap_cmim w=73u l=73u                 $ 8 pF
xc1b   c1   vss  cap_cmim w=73u l=73u                 $ 8 pF
xc1c   c1   vss  cap_cmim w=73u l=73u                 $ 8 pF
xc1d   c1   vss  cap_cmim w=73u l=73u                 $ 8 pF
xc1e   c1   vss  cap_cmim w=73u l=73u                 $ 8 pF
xc1f   c1   vss  cap_cmim w=73u l=73u                 $ 8 pF
xc1g   c1   vss  cap_cmim w=73u l=73u                 $ 8 pF
xc1h   c1   vss  cap_cmim w=73u l=73u                 $ 8 pF
xc1i   c1   vss  cap_cmim w=73u l=73u                 $ 8 pF
xc1j   c1   vss  cap_cmim w=73u l=73u                 $ 8 pF

* ----------------------------------------------------------------------------
* Ripple pole, C2 2 pF
* ----------------------------------------------------------------------------
xc2    vcp  vss  cap_cmim w=36.5u l=36.5u             $ 2 pF

* ----------------------------------------------------------------------------
* Third pole, 8 MHz
* ----------------------------------------------------------------------------
* C3 is 1 pF here. The varactors add about 1 pF at vtune, which brings the
* pole to 8 MHz, so a different varactor load must be matched by this value.
xr3    vcp  vtune vss rppd w=1u l=38.6u               $ 10 kohm
xc3    vtune vss cap_cmim w=25.8u l=25.8u             $ 1 pF

* ----------------------------------------------------------------------------
* Preset switches
* ----------------------------------------------------------------------------
* C1 has its own switch, because charging it through R1 alone takes 0.6 us.
xsw1   vcp   preset vmid vss sg13_lv_nmos w=5u l=0.13u ng=2  $ about 500 ohm at vmid
xsw2   c1    preset vmid vss sg13_lv_nmos w=5u l=0.13u ng=2  $ 40 ns into C1
xsw3   vtune preset vmid vss sg13_lv_nmos w=2u l=0.13u ng=1  $ light load

.ends lpf
