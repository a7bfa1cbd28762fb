pn_noise.cir: QVCO noise at one bias point of its steady cycle
* ----------------------------------------------------------------------------
* pn_noise.cir: QVCO cyclostationary noise testbench
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* The hold values are the tank voltages of one instant of the steady cycle
* (pn.cir); the command bench sets them with every other node it holds. f0 is
* the carrier and fm the offset.
.param band    = 8
.param vcp     = 0.6
.param hold_ip = 1.2
.param hold_in = 1.2
.param hold_qp = 1.2
.param hold_qn = 1.2
.param f0      = 4g
.param fm      = 1meg

* KLU breaks the noise analysis, so the sparse solver is chosen.
.option sparse

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vcore  vdd   0  dc {vdd} ac 1
vbuf   vddb  0  {vdd}
ven    en    0  {vdd}

xbias  en 0 ibp vdd vlo vmid vhi vbias presetb vbn vdd 0 bias
xpump  ibp ibp 0 0 sg13_lv_nmos w=2u l=1u                   $ pump mirror input

* ----------------------------------------------------------------------------
* Band and tuning voltage
* ----------------------------------------------------------------------------
vb0    b0    0  {vdd*(band - 2*floor(band/2))}
vb1    b1    0  {vdd*(floor(band/2) - 2*floor(band/4))}
vb2    b2    0  {vdd*(floor(band/4) - 2*floor(band/8))}
vb3    b3    0  {vdd*(floor(band/8) - 2*floor(band/16))}

* vcp is the settled vtune of the cycle's run. The source stands in for the
* pump, so the filter's noise reaches vtune as it does behind the pump.
vvcp   vcp   0  {vcp}
xlpf   vcp vtune 0 vmid 0 lpf

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
xvco   ip in qp qn vtune vbias presetb b0 b1 b2 b3 vdd 0 qvco
xouti  ip in oip oin vbn vddb 0 outbuf
xoutq  qp qn oqp oqn vbn vddb 0 outbuf
xdivi  ip in dvp dvn vbn vddb 0 divbuf
xdivq  qp qn dqp dqn vbn vddb 0 divbuf

* Divider input stage on I, held at divide-by-2
xcell0 dvp dvn 0 0 vck0 mod0p mod0n f0p f0n vck0 vbn vddb 0 div23cml
xwf0p  f0p   0  cparasitic c={cw_cellout}
xwf0n  f0n   0  cparasitic c={cw_cellout}

* Output loads of the specification
coip   oip   0  100f
coin   oin   0  100f
coqp   oqp   0  100f
coqn   oqn   0  100f

* Wire loads of the top level
xwip   ip    0  cparasitic c={cw_tank}
xwin   in    0  cparasitic c={cw_tank}
xwqp   qp    0  cparasitic c={cw_tank}
xwqn   qn    0  cparasitic c={cw_tank}
xwdvp  dvp   0  cparasitic c={cw_divin}
xwdvn  dvn   0  cparasitic c={cw_divin}
xwdqp  dqp   0  cparasitic c={cw_dummy}                            $ dummy's divider load and wire
xwdqn  dqn   0  cparasitic c={cw_dummy}
xwvcp  vcp   0  cparasitic c={cw_vcp}
xwvt   vtune 0  cparasitic c={cw_vtune}
xwvbn  vbn   0  cparasitic c={cw_vbn}
xwvb   vbias 0  cparasitic c={cw_vbias}
xwvlo  vlo   0  cparasitic c={cw_tap}
xwvhi  vhi   0  cparasitic c={cw_tap}
xwvmid vmid  0  cparasitic c={cw_tap}
xwpb   presetb 0 cparasitic c={cw_presetb}

* ----------------------------------------------------------------------------
* Tank holds and noise currents
* ----------------------------------------------------------------------------
* Each tank node is held by a source, whose current is the short-circuit
* noise current into the node. The current-controlled sources give half the
* difference of a tank's two currents, the differential current that a kick
* of pn.cir stands for, in volts per ampere.
vsip   ip    0  {hold_ip}
vsin   in    0  {hold_in}
vsqp   qp    0  {hold_qp}
vsqn   qn    0  {hold_qn}
hip    sip   0  vsip 0.5
hin    sin   0  vsin 0.5
hqp    sqp   0  vsqp 0.5
hqn    sqn   0  vsqn 0.5

* Every other node of the oscillator and its loads is held at the same
* instant through 100 H, a short for the operating point and an open circuit
* at the offset and at the carrier: the command bench writes this file.
.include pn_noise.holds.sp

* Both switch gates of the I core, whose slow noise moves the carrier by the
* measured pushing
bgates gates 0  v = v(xvco.xcorei.gp) + v(xvco.xcorei.gn)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.csparam f0 = {f0}
.csparam fm = {fm}

.control
echo "noise analysis itank_carrier"
noise v(sip, sin) vcore lin 1 $&f0 $&f0 1
print all
echo "noise analysis qtank_carrier"
noise v(sqp, sqn) vcore lin 1 $&f0 $&f0 1
print all
echo "noise analysis itank_offset"
noise v(sip, sin) vcore lin 1 $&fm $&fm 1
print all
echo "noise analysis qtank_offset"
noise v(sqp, sqn) vcore lin 1 $&fm $&fm 1
print all
echo "noise analysis gate_offset"
noise v(xvco.xvari.ga, vtune) vcore lin 1 $&fm $&fm 1
print all
echo "noise analysis gates_offset"
noise v(gates) vcore lin 1 $&fm $&fm 1
print all
echo "noise analysis end"
.endc

.end
