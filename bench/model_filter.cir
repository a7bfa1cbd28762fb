model_filter.cir: loop filter, varactor load and bias ladder at the corner
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
.param f_low=1k f_high=20meg
.csparam f_low={f_low}
.csparam f_high={f_high}

* ----------------------------------------------------------------------------
* Bias block, loaded as in the top level
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ibp ibn vlo vmid vhi vbias presetb vbn vdd 0 bias
vibp  ibp 0 {vdd/2}
vibn  ibn vdd 0
xwvb  vbias 0 cparasitic c={cw_vbias}
xwvn  vbn   0 cparasitic c={cw_vbn}

* ----------------------------------------------------------------------------
* Filter driven at vcp, vtune held (admittance at vcp, current through R3)
* ----------------------------------------------------------------------------
vcpa  cpa 0 dc {vdd/2} ac 1
vtua  tua 0 dc {vdd/2}
xlpfa cpa tua 0 vmid 0 lpf

* ----------------------------------------------------------------------------
* Filter driven at vtune with both varactors, vcp held
* ----------------------------------------------------------------------------
vcpb  cpb 0 dc {vdd/2}
vtub  tub 0 dc {vdd/2} ac 1
xlpfb cpb tub 0 vmid 0 lpf
xvari vdd vdd tub vbias presetb vdd 0 varactor
xvarq vdd vdd tub vbias presetb vdd 0 varactor
xwtub tub 0 cparasitic c={cw_vtune}

.control
op
let vlo_v   = v(vlo)
let vmid_v  = v(vmid)
let vhi_v   = v(vhi)
let vbias_v = v(vbias)
let gate_v  = (v(xvari.ga) + v(xvari.gb) + v(xvarq.ga) + v(xvarq.gb)) / 4
print vlo_v vmid_v vhi_v vbias_v gate_v

ac lin 1 $&f_low $&f_low
let ya_low_re = real(-i(vcpa))
let ya_low_im = imag(-i(vcpa))
let r3_low_re = real(i(vtua))
print ya_low_re ya_low_im r3_low_re

ac lin 1 $&f_high $&f_high
let ya_high_re = real(-i(vcpa))
let ya_high_im = imag(-i(vcpa))
let yb_high_re = real(-i(vtub))
let yb_high_im = imag(-i(vtub))
print ya_high_re ya_high_im yb_high_re yb_high_im
.endc
.end
