startup.cir: QVCO start from a supply ramp or from a Q-first drive
* ----------------------------------------------------------------------------
* startup.cir: QVCO start-up testbench
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* qfirst = 0 ramps the supply with seeded noise in the tanks. qfirst = 1
* starts at full supply and rings the tanks at fdrive with Q 90 degrees ahead
* of I until tdrive. vcp is lo*vlo + mid*vmid + hi*vhi of the bias block.
.param band   = 0
.param lo     = 0
.param mid    = 1
.param hi     = 0
.param qfirst = 1
.param fdrive = 4.4g
.param idrive = 12m
.param tdrive = 6n
.param tramp  = 2n
.param nrms   = 50u
.param nstep  = 20p
.param nstop  = 3n
.param step   = 4p
.param fine   = 1.1p
.param tfine  = 45n
.param tstop  = 48n

* Breakpoints closer than 1 fs are merged: a sliver step beside one stops the
* run with the RF MIMs' feed inductors ("lanepll QVCO tuning and start-up
* benches", section 1).
.option method=trap xmu=0.4 minbreak=1e-15

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsup   vdd   0  pwl(0 {vdd*qfirst} {tramp} {vdd})
ebuf   vddb  0  vdd 0 1
een    en    0  vdd 0 1

xbias  en 0 ibp vdd vlo vmid vhi vbias presetb vbn vdd 0 bias
xpump  ibp ibp 0 0 sg13_lv_nmos w=2u l=1u                   $ pump mirror input

* ----------------------------------------------------------------------------
* Band and tuning voltage
* ----------------------------------------------------------------------------
eb0    b0    0  vdd 0 {band - 2*floor(band/2)}
eb1    b1    0  vdd 0 {floor(band/2) - 2*floor(band/4)}
eb2    b2    0  vdd 0 {floor(band/4) - 2*floor(band/8)}
eb3    b3    0  vdd 0 {floor(band/8) - 2*floor(band/16)}

bvcp   vcp   0  v = v(vlo)*{lo} + v(vmid)*{mid} + v(vhi)*{hi}
xlpf   vcp vtune 0 vmid 0 lpf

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
* Start
* ----------------------------------------------------------------------------
* Ramp: gaussian current noise into each tank node until nstop, drawn from
* the run's seed (trrandom repeats for a fixed seed). The sources set a
* breakpoint at every step to the end of the run, which nearly doubles the
* time points, so a Q-first run gives them a single step.
vnz0   nz0   0  dc 0 trrandom(2 {qfirst ? tstop : nstep} 0 {nrms} 0)
vnz1   nz1   0  dc 0 trrandom(2 {qfirst ? tstop : nstep} 0 {nrms} 0)
vnz2   nz2   0  dc 0 trrandom(2 {qfirst ? tstop : nstep} 0 {nrms} 0)
vnz3   nz3   0  dc 0 trrandom(2 {qfirst ? tstop : nstep} 0 {nrms} 0)
bnz0   ip    0  i = v(nz0)*(1 - {qfirst})*u({nstop} - time)
bnz1   in    0  i = v(nz1)*(1 - {qfirst})*u({nstop} - time)
bnz2   qp    0  i = v(nz2)*(1 - {qfirst})*u({nstop} - time)
bnz3   qn    0  i = v(nz3)*(1 - {qfirst})*u({nstop} - time)

* Q-first: currents across both tanks, faded out around tdrive. Below about
* 10 mA the cores hold their own order against the drive at tt.
bdi    ip in  i = {qfirst*idrive}*sin(2*pi*{fdrive}*time)*0.5*(1 - tanh((time - {tdrive})/0.3n))
bdq    qp qn  i = {qfirst*idrive}*sin(2*pi*{fdrive}*time + pi/2)*0.5*(1 - tanh((time - {tdrive})/0.3n))

* ----------------------------------------------------------------------------
* Time step
* ----------------------------------------------------------------------------
* The start runs at step. From tfine to the end the step is held at fine,
* 200 steps a cycle at 4.5 GHz, for the phase (bench/step_bound.va, built by
* make model-osdi).
.control
pre_osdi $ROOT/build/model/step_bound.osdi
.endc
nfine  0  fine_step
.model fine_step step_bound tfine={tfine} fine={fine}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran {step} {tstop} 0 {step}
.save v(ip) v(in) v(qp) v(qn)
.csparam tdrive = {tdrive}
.csparam tstop  = {tstop}

.control
run
print tdrive tstop
wrdata tank.dat v(ip) v(in) v(qp) v(qn)
.endc

.end
