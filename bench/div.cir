mmd divide ratio at 16 and 31
* ----------------------------------------------------------------------------
* div.cir   divide ratios of the mmd at fin
* ----------------------------------------------------------------------------

.param fin   = 4.4e9
.param tsw   = {6*16/fin}
.param tmeas = {tsw+3*31/fin}
.param tstop = {tmeas+3.5*31/fin}

* ---------------------------------------------------------------- supply and bias
vdd    vdd   0   {vdd}
vbias  vsup  0   {vdd}
ibn    vsup  vbn 100u
xmbn   vbn   vbn 0 0 sg13_lv_nmos w=4u l=0.5u

* ---------------------------------------------------------------- input, divbuf levels
* 50 ohm per side, common mode vdd - 0.25 V, 0.4 V peak-to-peak on each side
vinp   srcp  0   sin({vdd-0.25}  0.2 {fin})
vinn   srcn  0   sin({vdd-0.25} -0.2 {fin})
rsp    srcp  inp 50
rsn    srcn  inn 50

* ---------------------------------------------------------------- modulus, 0 then 15
vd0    d0    0   pwl(0 0 {tsw} 0 {tsw+100p} {vdd})
vd1    d1    0   pwl(0 0 {tsw} 0 {tsw+100p} {vdd})
vd2    d2    0   pwl(0 0 {tsw} 0 {tsw+100p} {vdd})
vd3    d3    0   pwl(0 0 {tsw} 0 {tsw+100p} {vdd})

* ---------------------------------------------------------------- device under test
xdut   inp inn d0 d1 d2 d3 fdiv vbn vdd 0 mmd

* PFD clock pin (sg13g2_dfrbp_1 CLK, 3 fF) and 10 fF of wire
cload  fdiv  0   13f

* The 10 Mohm shunt and the vbn nodeset are needed for the operating point,
* which otherwise fails on the bistable latches.
.option method=trap rshunt=1e7
.nodeset v(vbn)=0.6
.tran {1/(50*fin)} {tstop}

* ---------------------------------------------------------------- ratios
.meas tran t16a    when v(fdiv)={vdd/2} rise=3
.meas tran t16b    when v(fdiv)={vdd/2} rise=5
.meas tran t31a    when v(fdiv)={vdd/2} rise=1 td={tmeas}
.meas tran t31b    when v(fdiv)={vdd/2} rise=3 td={tmeas}
.meas tran ratio16 param='fin*(t16b-t16a)/2'
.meas tran ratio31 param='fin*(t31b-t31a)/2'

.end
