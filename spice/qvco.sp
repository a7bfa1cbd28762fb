* ----------------------------------------------------------------------------
* qvco.sp: series-coupled quadrature VCO, two cores
* ----------------------------------------------------------------------------

.subckt qvco ip in qp qn vtune vbias presetb b0 b1 b2 b3 vdd vss

* ---- I core -----------------------------------------------------------------
xcoili  ip  in  vdd  coil
xcorei  ip  in  qp  qn  csi  vdd  vss  core
xfcoili csi vss fcoil
xvari   ip  in  vtune  vbias  presetb  vdd  vss  varactor
xbanki  ip  in  b0  b1  b2  b3  nb0  nb1  nb2  nb3  vss  bank

* ---- Q core, coupling crossed -----------------------------------------------
xcoilq  qp  qn  vdd  coil
xcoreq  qp  qn  in  ip  csq  vdd  vss  core
xfcoilq csq vss fcoil
xvarq   qp  qn  vtune  vbias  presetb  vdd  vss  varactor
xbankq  qp  qn  b0  b1  b2  b3  nb0  nb1  nb2  nb3  vss  bank

* ---- band bit complements, bias of both banks' switch nodes -----------------
* Static loads only (eight 20 kohm resistors each), so minimum devices. An on
* bit's nodes are held at vss by the bank's pull-downs, so the low side
* returns to vss as well.
xnp0  nb0  b0  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xnn0  nb0  b0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xnp1  nb1  b1  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xnn1  nb1  b1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xnp2  nb2  b2  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xnn2  nb2  b2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xnp3  nb3  b3  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
xnn3  nb3  b3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* ---- wire loads -------------------------------------------------------------
* Each tank node runs about 50 um to its own core and 213 um, the coil's outer
* size, to the other core's coupling gates, in 4 um TopMetal1 beside its pair
* at 2 um. The kit's extraction rules give 0.097 fF/um to substrate and
* 0.069 fF/um to the pair.
xwip  ip   vss  cparasitic c=26f
xwin  in   vss  cparasitic c=26f
xwqp  qp   vss  cparasitic c=26f
xwqn  qn   vss  cparasitic c=26f
xwi   ip   in   cparasitic c=18f
xwq   qp   qn   cparasitic c=18f
xwcsi csi  vss  cparasitic c=5f
xwcsq csq  vss  cparasitic c=5f

.ends qvco
