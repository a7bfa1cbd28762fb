* svaricap_hot.cir: kit accumulation varactor in a 125 C transient
* ----------------------------------------------------------------------------
* Models through $PDK_ROOT like the signoff header. Run from any folder with
* SPICE_USERINIT_DIR pointing at a .spiceinit that loads the kit's OSDI models.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 125
.option method=trap

* ---- varactor pair on a 4 GHz drive -----------------------------------------
xvar  g1 well g2 0 sg13_hv_svaricap l=0.6u w=6u nx=4
vwell well 0 0.6
vg1   g1 0 sin(1.2 0.3 4g)
vg2   g2 0 sin(1.2 -0.3 4g)

.tran 2p 2n 0 2p
.control
run
print length(time)
.endc
.end
