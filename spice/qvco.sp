* ----------------------------------------------------------------------------
* qvco.sp: series-coupled quadrature VCO, two cores
* ----------------------------------------------------------------------------

.subckt qvco ip in qp qn vtune vbias b0 b1 b2 b3 vdd vss

* ---- centre taps -------------------------------------------------------------
xtap    ct  vdd  vss  tapsupply

* ---- I core -----------------------------------------------------------------
xcoili  ip  in  ct   coil
xcorei  ip  in  qp  qn  csi  ct   vdd  vss  core
xfcoili csi vss fcoil
xvari   ip  in  vtune  vbias  vss  varactor
xbanki  ip  in  b0  b1  b2  b3  ct   vss  bank

* ---- Q core, coupling crossed -----------------------------------------------
xcoilq  qp  qn  ct   coil
xcoreq  qp  qn  in  ip  csq  ct   vdd  vss  core
xfcoilq csq vss fcoil
xvarq   qp  qn  vtune  vbias  vss  varactor
xbankq  qp  qn  b0  b1  b2  b3  ct   vss  bank

* ---- wire loads -------------------------------------------------------------
* Each tank node runs about 150 um from its coil terminal along the device row
* (10 um TopMetal1, 0.15 fF/um) and about 220 um, one coil width, to the other
* core's coupling capacitor (2 um Metal5, 0.08 fF/um).
xwip  ip   vss  cparasitic c=40f
xwin  in   vss  cparasitic c=40f
xwqp  qp   vss  cparasitic c=40f
xwqn  qn   vss  cparasitic c=40f
xwcsi csi  vss  cparasitic c=5f
xwcsq csq  vss  cparasitic c=5f
xwct  ct   vss  cparasitic c=20f

.ends qvco
