* Test blocks: a level over a leaf and a switch whose gate is a port
.subckt leaf a b g vss
xm1 a g b vss sg13_lv_nmos w=1u l=0.13u
xr1 a vss vss rppd w=1u l=1u
.ends leaf

.subckt bank a b b0 vss
xs0 x0 b0 y0 vss sg13_lv_nmos w=4u l=0.13u
xca a x0 cap_cmim w=5u l=5u
xcb y0 b cap_cmim w=5u l=5u
.ends bank

.subckt qvco ip in b0 vdd vss
xleaf ip in vdd vss leaf
xbank ip in b0 vss bank
xmp ip in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends qvco

.subckt outbuf inp inn outp outn vdd vss
xm1 outn inp tail vss sg13_lv_nmos w=2u l=0.13u
xm2 outp inn tail vss sg13_lv_nmos w=2u l=0.13u
.ends outbuf

.subckt divbuf inp inn outp outn vdd vss
xm1 outn inp tail vss sg13_lv_nmos w=2u l=0.13u
.ends divbuf

.subckt other a vss
xm9 a a vss vss sg13_lv_nmos w=1u l=1u
.ends other
