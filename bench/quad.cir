quad.cir: QVCO quadrature at the four buffer outputs
* ----------------------------------------------------------------------------
* quad.cir: QVCO quadrature testbench at the buffer outputs
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* vcp is lo*vlo + mid*vmid + hi*vhi + dv of the bias block. The record of the
* four outputs runs from tmeas to tstop. The Q tank's start kick follows the
* I tank's by tquarter, a quarter of the cycle at band 3 and slow.
.param band     = 3
.param lo       = 0
.param mid      = 1
.param hi       = 0
.param dv       = 0
.param thold    = 3n
.param istart   = 12m
.param tquarter = 62p
.param step     = 1.2p
.param tmeas    = 4n
.param tstop    = 7n

* Breakpoints closer than 1 fs are merged: a sliver step beside one stops the
* run with the RF MIMs' feed inductors ("lanepll QVCO tuning and start-up
* benches", section 1). pivrel as in the vco bench.
.option method=trap xmu=0.4 minbreak=1e-15 pivrel=1e-2

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd   0  {vdd}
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

* The source takes the pump's place at vcp, and the switch holds vtune on vcp
* until the swing has grown, as in the vco bench.
bvcp   vcp   0  v = v(vlo)*{lo} + v(vmid)*{mid} + v(vhi)*{hi} + {dv}
xlpf   vcp vtune 0 vmid 0 lpf
shold  vcp vtune hold 0 holdsw
vhold  hold  0  pwl(0 1 {thold} 1 {thold + 20p} 0)
.model holdsw sw(vt=0.5 vh=0 ron=10 roff=1e12)

* ----------------------------------------------------------------------------
* Oscillator and its loads
* ----------------------------------------------------------------------------
xvco   ip in qp qn vtune vbias presetb b0 b1 b2 b3 vdd 0 qvco
xouti  ip in i ib vbn vdd 0 outbuf
xoutq  qp qn q qb vbn vdd 0 outbuf
xdivi  ip in dvp dvn vbn vdd 0 divbuf
xdivq  qp qn dqp dqn vbn vdd 0 divbuf

* Divider input stage on I, held at divide-by-2 as in the vco bench. The
* whole divider in its place moved the spacings by under 0.05 deg at slow and
* doubled the run time.
xcell0 dvp dvn 0 0 vck0 mod0p mod0n f0p f0n vck0 vbn vdd 0 div23cml

* Output loads of the specification
cli    i     0  100f
clib   ib    0  100f
clq    q     0  100f
clqb   qb    0  100f

* Wire loads of the top level
xwip   ip    0  cparasitic c={cw_tank}
xwin   in    0  cparasitic c={cw_tank}
xwqp   qp    0  cparasitic c={cw_tank}
xwqn   qn    0  cparasitic c={cw_tank}
xwdvp  dvp   0  cparasitic c={cw_divin}
xwdvn  dvn   0  cparasitic c={cw_divin}
xwf0p  f0p   0  cparasitic c={cw_cellout}
xwf0n  f0n   0  cparasitic c={cw_cellout}
xwdqp  dqp   0  cparasitic c={cw_dummy}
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
* Start kicks
* ----------------------------------------------------------------------------
* Both tanks are kicked, a quarter cycle apart, so that the cores start near
* their steady spacing and the record can begin at 4 ns.
ikick  ip in pulse(0 {istart} 50p 10p 10p 100p 1)
ikickq qp qn pulse(0 {istart} {50p + tquarter} 10p 10p 100p 1)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran {step} {tstop} {tmeas} {step}
.save v(i) v(ib) v(q) v(qb) v(vtune)
.csparam tmeas = {tmeas}
.csparam tstop = {tstop}

.control
run
meas tran vtune_v avg v(vtune) from=$&tmeas to=$&tstop
wrdata outputs.dat v(i) v(q) v(ib) v(qb)

* CPU of this ngspice process for the CPU table, read from /proc, since this
* build's rusage gives elapsed time only. Double quotes: ngspice drops single ones.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print(chr(10) + 'ngspice cpu: %.2f s' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
