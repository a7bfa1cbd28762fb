vco.cir: QVCO at one band and tuning point, loaded as in the loop
* ----------------------------------------------------------------------------
* vco.cir: QVCO tuning and stress testbench
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* vcp is set against the bias block's own window, lo*vlo + hi*vhi + dv
* (lo = hi = 0 gives an absolute voltage dv).
.param band     = 15
.param lo       = 1
.param hi       = 0
.param dv       = 0
.param step     = 4p
.param thold    = 3n
.param tstop    = 8n
.param tmeas    = 4n
.param ikick    = 4m
.param ikickq   = 0
.param kwidth   = 100p
.param tquarter = 0

* ngspice can step a sliver short of a breakpoint (the supply ramp's end, the
* end of the run). At such a step the RF MIMs' pH feed inductors in series
* with pF plates leave the matrix singular and the run stops with "Timestep
* too small". Breakpoints closer than 1 fs are merged to avoid it; runs that
* never hit such a step are unchanged bit for bit.
* With the varactors' hold branches, about one run in ten also stopped in
* its first step (40 fs) with "Timestep too small" at a node near 0 V.
* pivrel is raised from 1e-3 to 1e-2, which let every such run through with
* the same result as its passing neighbours.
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

* The source takes the pump's place at vcp, so vtune sees the filter's R3 and
* C3 and carries the varactors' ripple as it does in the loop.
bvcp   vcp   0  v = v(vlo)*{lo} + v(vhi)*{hi} + {dv}
xlpf   vcp vtune 0 vmid 0 lpf

* The tank's start moves the varactors' mean charge, and behind R3 that step
* would take about 30 ns to leak away. The switch holds vtune on vcp until
* the swing has grown, so the measured window sees the loop's steady state.
shold  vcp vtune hold 0 holdsw
vhold  hold  0  pwl(0 1 {thold} 1 {thold + 20p} 0)
.model holdsw sw(vt=0.5 vh=0 ron=10 roff=1e12)

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
xvco   ip in qp qn vtune vbias presetb b0 b1 b2 b3 vdd 0 qvco
xouti  ip in oip oin vbn vddb 0 outbuf
xoutq  qp qn oqp oqn vbn vddb 0 outbuf
xdivi  ip in dvp dvn vbn vddb 0 divbuf
xdivq  qp qn dqp dqn vbn vddb 0 divbuf

* Divider input stage on I, held at divide-by-2 (p low, modin low against
* the cell's own vck, as the second cell drives it in the divider)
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
* Start kick
* ----------------------------------------------------------------------------
* A pulse across each tank, Q a quarter cycle after I. The defaults kick I
* alone with 0.44 pC, and the Q pulse then shares the I pulse's breakpoints.
* The bench sizes both pulses so that the swing starts near its settled value.
ikicki ip in pulse(0 {ikick}  50p            10p 10p {kwidth} 1)
ikickq qp qn pulse(0 {ikickq} {50p + tquarter} 10p 10p {kwidth} 1)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran {step} {tstop} 0 {step}
.save v(ip) v(in) v(qp) v(qn) v(vtune) v(vlo) v(vhi) i(vcore) i(vbuf)
.csparam tmeas = {tmeas}
.csparam tstop = {tstop}

.control
run
print tmeas tstop
meas tran vlo_v    avg v(vlo)    from=$&tmeas to=$&tstop
meas tran vhi_v    avg v(vhi)    from=$&tmeas to=$&tstop
meas tran vtune_v  avg v(vtune)  from=$&tmeas to=$&tstop
meas tran ripple_v pp  v(vtune)  from=$&tmeas to=$&tstop
meas tran icore_a  avg i(vcore)  from=$&tmeas to=$&tstop
meas tran ibuf_a   avg i(vbuf)   from=$&tmeas to=$&tstop
wrdata tank.dat v(ip) v(in) v(qp) v(qn)
.endc

* Terminal nodes of the devices under stress: the command bench writes this
* file into its run folder from the netlist walk.
.include vco.probes.sp

.end
