qfirst.cir: QVCO start with Q a quarter cycle ahead of I
* ----------------------------------------------------------------------------
* qfirst.cir: QVCO start-up testbench, Q kicked first
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* At full supply, both tanks are kicked to about their settled swing with Q a
* quarter cycle ahead of I. The oscillator must turn to I leading Q by itself.
* vcp is lo*vlo + mid*vmid + hi*vhi of the bias block. The lag came within
* 0.1 degree of 90 by 6 ns at tt and fast and by 11 ns at slow (signoff sim of
* a 24 ns run of this deck, schematic with the extracted bank), so the end
* window starts at 11 ns.
.param band     = 0
.param lo       = 0
.param mid      = 1
.param hi       = 0
.param ikick    = 45m
.param kwidth   = 30p
.param tquarter = 65p
.param step     = 4p
.param fine     = 1.1p
.param tfine    = 11n
.param tstop    = 14n

* Breakpoints closer than 1 fs are merged: a sliver step beside one stops the
* run with the RF MIMs' feed inductors ("lanepll QVCO tuning and start-up
* benches", section 1).
.option method=trap xmu=0.4 minbreak=1e-15

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsup   vdd   0  {vdd}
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
ikickq qp qn pulse(0 {ikick} 50p              10p 10p {kwidth} 1)
ikicki ip in pulse(0 {ikick} {50p + tquarter} 10p 10p {kwidth} 1)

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

.control
run
wrdata tank.dat v(ip) v(in) v(qp) v(qn)

* CPU of this ngspice process for the CPU table, read from /proc, since this
* build's rusage gives elapsed time only. Double quotes: ngspice drops single ones.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print(chr(10) + 'ngspice cpu: %.2f s' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
