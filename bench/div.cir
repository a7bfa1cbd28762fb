divider chain from divbuf to fdiv, two modulus switches
* ----------------------------------------------------------------------------
* div.cir   divbuf and mmd driven from a 50 ohm sine at fin
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ---------------------------------------------------------------- conditions
* The source stands in for one tank: swing and common mode come from the
* QVCO run at the corner (the defaults are those of tt), and each side has
* its 50 ohm.
.param fin    = 4.4e9
.param swing  = 1.35
.param common = {vdd}
.param first  = 16
.param second = 31
.param tsw1   = {6.5*first/fin}
.param tstop  = {tsw1+5*second/fin}
.param tsw2   = {2*tstop}
.param tedge  = 50p
* Time points an input period: the step is held at 1/(points fin). At 25
* the pass or fail of both points round f_divider_max at every corner, of
* the clean chain and of the faulted copy of the divider notes, equals that
* at 50, and the delay moves by 0.8 ps, at half the CPU time.
.param points = 25

* ---------------------------------------------------------------- supply and bias
vdd    vdd   0   {vdd}
vdiv   vddd  0   {vdd}
vbuf   vddb  0   {vdd}
ven    en    0   {vdd}
xbias  en 0 ibp ibn vlo vmid vhi vbias presetb vbn vdd 0 bias
xibp   ibp   0   0 0 sg13_lv_nmos w=2u l=1u
vibn   ibn   vdd 0
xwvbn  vbn   0   cparasitic c={cw_vbn}

* ---------------------------------------------------------------- input
vinp   srcp  0   sin({common}  {swing/2} {fin})
vinn   srcn  0   sin({common} {-swing/2} {fin})
rsp    srcp  tkp 50
rsn    srcn  tkn 50
xwtp   tkp   0   cparasitic c=10f
xwtn   tkn   0   cparasitic c=10f

* ---------------------------------------------------------------- divider
xbuf   tkp tkn dp dn vbn vddb 0 divbuf
xwdp   dp    0   cparasitic c={cw_divin}
xwdn   dn    0   cparasitic c={cw_divin}
xdut   dp dn d0 d1 d2 d3 fdiv vbn vddd 0 mmd

* ---------------------------------------------------------------- modulus bits
* first, second from tsw1, first again from tsw2
.param c1 = {first-16}
.param c2 = {second-16}
.param b10 = {vdd*(c1-2*floor(c1/2))}
.param b11 = {vdd*(floor(c1/2)-2*floor(c1/4))}
.param b12 = {vdd*(floor(c1/4)-2*floor(c1/8))}
.param b13 = {vdd*(floor(c1/8)-2*floor(c1/16))}
.param b20 = {vdd*(c2-2*floor(c2/2))}
.param b21 = {vdd*(floor(c2/2)-2*floor(c2/4))}
.param b22 = {vdd*(floor(c2/4)-2*floor(c2/8))}
.param b23 = {vdd*(floor(c2/8)-2*floor(c2/16))}
vd0    d0    0   pwl(0 {b10} {tsw1} {b10} {tsw1+tedge} {b20} {tsw2} {b20} {tsw2+tedge} {b10})
vd1    d1    0   pwl(0 {b11} {tsw1} {b11} {tsw1+tedge} {b21} {tsw2} {b21} {tsw2+tedge} {b11})
vd2    d2    0   pwl(0 {b12} {tsw1} {b12} {tsw1+tedge} {b22} {tsw2} {b22} {tsw2+tedge} {b12})
vd3    d3    0   pwl(0 {b13} {tsw1} {b13} {tsw1+tedge} {b23} {tsw2} {b23} {tsw2+tedge} {b13})

* ---------------------------------------------------------------- fdiv load
* PFD clock pin (a kit flop, as in pfd) and the route to the detector
xpfd   qd qdb fdiv vdd vdd vdd 0 sg13g2_dfrbp_1
xwfd   fdiv  0   cparasitic c={cw_fdiv}

* The 10 Mohm shunt and the vbn nodeset are needed for the operating point,
* which otherwise fails on the bistable latches.
.option method=trap rshunt=1e7
.nodeset v(vbn)=0.6
.tran {1/(points*fin)} {tstop}

.control
run
wrdata div.dat v(srcp,srcn) v(xdut.f0p,xdut.f0n) v(xdut.f1p,xdut.f1n) v(xdut.ck2) v(fdiv)
.endc

* ---------------------------------------------------------------- supply and window
* Edges are counted from div.dat, because a stalled divider must give a
* count and not a failed measure.
.meas tran vhi     avg v(vhi)
.meas tran idiv    avg i(vdiv)
.meas tran ibuf    avg i(vbuf)

.end
