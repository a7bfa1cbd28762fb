pn.cir: QVCO steady cycle and charge kicks into the I tank
* ----------------------------------------------------------------------------
* pn.cir: QVCO impulse sensitivity testbench
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* vcp is lo*vlo + mid*vmid + hi*vhi + dv of the bias block (lo = mid = hi = 0
* gives an absolute voltage dv). ipush into the I core's switch gate xm1
* moves its bias for the pushing run. Kick k of kicks (charge qkick into ip and
* out of in) lands at tkick + k*kperiod, so a period of m cycles and 1/n of a
* cycle walks the kicks over the cycle in n steps.
.param band    = 8
.param lo      = 0
.param mid     = 1
.param hi      = 0
.param dv      = 0
.param istart  = 12m
.param step    = 4p
.param tstop   = 8n
.param tsave   = 0
.param kicks   = 0
.param qkick   = 25f
.param tkick   = 6n
.param kperiod = 1.5n
.param kedge   = 2p
.param kwidth  = 3p
.param ipush   = 0

* Breakpoints closer than 1 fs are merged and pivrel is raised, as in the vco
* bench ("lanepll QVCO tuning and start-up benches", section 1).
.option method=trap xmu=0.4 minbreak=1e-15 pivrel=1e-2

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vcore  vdd   0  {vdd}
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

bvcp   vcp   0  v = v(vlo)*{lo} + v(vmid)*{mid} + v(vhi)*{hi} + {dv}
xlpf   vcp vtune 0 vmid 0 lpf

* The switch holds vtune on vcp for the whole run. Behind R3 the varactors'
* mean charge would drift the frequency for some 30 ns after the start, and
* that drift would read as phase.
shold  vcp vtune hold 0 holdsw
vhold  hold  0  {vdd}
.model holdsw sw(vt=0.5 vh=0 ron=10 roff=1e12)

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
* Start and charge kicks
* ----------------------------------------------------------------------------
* The start kick is three times the vco bench's, so that the swing is near
* its final value when the kick ends and the start settles sooner.
istart ip in pulse(0 {istart} 50p 10p 10p 100p 1)
ipush  0 xvco.xcorei.gp {ipush}
ikick  in ip pulse(0 {qkick*min(kicks, 1)/(kwidth + kedge)} {tkick} {kedge} {kedge} {kwidth} {kperiod} {max(kicks, 1)})

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran {step} {tstop} {tsave} {step}
.save v(ip) v(in) v(qp) v(qn) v(vlo) v(vmid) v(vhi) v(vtune)
.csparam tsave = {tsave}
.csparam tstop = {tstop}

.control
run
print tsave tstop
meas tran vlo_v    avg v(vlo)    from=$&tsave to=$&tstop
meas tran vmid_v   avg v(vmid)   from=$&tsave to=$&tstop
meas tran vhi_v    avg v(vhi)    from=$&tsave to=$&tstop
meas tran vtune_v  avg v(vtune)  from=$&tsave to=$&tstop
wrdata tank.dat v(ip) v(in) v(qp) v(qn)
.endc

* Node records of the cycle for the noise deck: the command bench writes this
* file into its run folder from the netlist walk.
.include pn.probes.sp

.end
