* ----------------------------------------------------------------------------
* qvco.sp: series-coupled quadrature VCO, two cores
* ----------------------------------------------------------------------------

.subckt qvco ip in qp qn vtune vbias b0 b1 b2 b3 vdd vss

* ---- I core -----------------------------------------------------------------
xcoili  ip  in  vdd  coil
xcorei  ip  in  qp  qn  csi  vdd  vss  core
xfcoili csi vss fcoil
xvari   ip  in  vtune  vbias  vss  varactor
xbanki  ip  in  b0  b1  b2  b3  vss  bank

* ---- Q core, coupling crossed -----------------------------------------------
xcoilq  qp  qn  vdd  coil
xcoreq  qp  qn  in  ip  csq  vdd  vss  core
xfcoilq csq vss fcoil
xvarq   qp  qn  vtune  vbias  vss  varactor
xbankq  qp  qn  b0  b1  b2  b3  vss  bank

* ---- wire loads -------------------------------------------------------------
xwip  ip   vss  cparasitic c=10f
xwin  in   vss  cparasitic c=10f
xwqp  qp   vss  cparasitic c=10f
xwqn  qn   vss  cparasitic c=10f
xwcsi csi  vss  cparasitic c=5f
xwcsq csq  vss  cparasitic c=5f

.ends qvco
