pump currents, up/down match and offset at one pump code
* ----------------------------------------------------------------------------
* pump.cir: detector and pump at held tuning voltages
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

.param code  = 4
.param per   = 6.666667n
.param dphi  = 1n
.param tedge = 150p
.param settle = 6
.param cycles = 4
.param vlow  = {0.35*vdd - 0.05}
.param vmidl = {0.50*vdd}
.param vhigh = {0.65*vdd + 0.05}

.csparam per   = {per}
.csparam vhalf = {vdd/2}
.csparam code  = {code}
.csparam settle = {settle}
.csparam cycles = {cycles}

* ----------------------------------------------------------------------------
* Detector, and pump into the filter
* ----------------------------------------------------------------------------
* The reference and divider come through 50 ohm each. The filter output is
* held by the 10 nF on vcp, so one pump copy stands for one tuning voltage.
.subckt detector rs div up dn upb dnb vddp
rref   rs    ref   50
rdiv   div   divi  50
xpfd   ref   divi  up dn upb dnb vddp 0 pfd

xw_up  up    0  cparasitic c={cw_pump}
xw_dn  dn    0  cparasitic c={cw_pump}
xw_upb upb   0  cparasitic c={cw_pump}
xw_dnb dnb   0  cparasitic c={cw_pump}
.ends detector

.subckt pumpcopy up dn upb dnb vset out vcp ib lo vdd vddc ic0 ic1 ic2
xcp    up dn upb dnb vdd ic0 ic1 ic2 out ib lo vddc 0 cp
xlpf   vcp   vt 0 vset 0 lpf
chold  vcp   0  10n

xw_vcp vcp   0  cparasitic c={cw_vcp}
xw_vt  vt    0  cparasitic c={cw_vtune}
.ends pumpcopy

* ----------------------------------------------------------------------------
* Supplies, code and clocks
* ----------------------------------------------------------------------------
* Nine pumps: three held voltages, each with the divider lagging (p), in
* phase (z) and leading (m). The in-phase pump at mid and its detector have
* their own supplies for the supply figures.
vdd      vdd    0  {vdd}
vddc     vddc   0  {vdd}
vddp     vddp   0  {vdd}

vic0     ic0    0  {vdd*(code - 2*floor(code/2))}
vic1     ic1    0  {vdd*(floor(code/2) - 2*floor(code/4))}
vic2     ic2    0  {vdd*floor(code/4)}

vref     rs     0  pulse(0 {vdd} 2n          {tedge} {tedge} {per/2 - tedge} {per})
vdivp    div_p  0  pulse(0 {vdd} {2n + dphi} {tedge} {tedge} {per/2 - tedge} {per})
vdivz    div_z  0  pulse(0 {vdd} 2n          {tedge} {tedge} {per/2 - tedge} {per})
vdivm    div_m  0  pulse(0 {vdd} {2n - dphi} {tedge} {tedge} {per/2 - tedge} {per})

vsetlo   vset_lo  0  {vlow}
vsetmid  vset_mid 0  {vmidl}
vsethi   vset_hi  0  {vhigh}

* ----------------------------------------------------------------------------
* Bias and detectors, shared
* ----------------------------------------------------------------------------
* One bias block serves all pumps. Its ladder's vlo meets only the pumps'
* amplifier gates, and its 20 uA output feeds the in-phase pump at mid, whose
* tail current is copied into the others. Their amplifiers sit at the same
* vref, so each tail would draw the same current from its own bias block.
* One detector serves each phase case. It drives the pump at mid, and the
* pumps at lo and hi take copies of its up and dn, so its load is that of one
* pump, as in the top level.
xbias    vdd 0 ib vdd lo mid hi vb presetb vbn vdd 0 bias
vib      ib  ib_mid_z  0

xdet_p   rs div_p up_mid_p dn_mid_p upb_p dnb_p vdd  detector
xdet_z   rs div_z up_mid_z dn_mid_z upb_z dnb_z vddp detector
xdet_m   rs div_m up_mid_m dn_mid_m upb_m dnb_m vdd  detector

* ----------------------------------------------------------------------------
* Pumps
* ----------------------------------------------------------------------------
xlo_p   up_lo_p  dn_lo_p  upb_p dnb_p vset_lo  out_lo_p  vcp_lo_p  ib_lo_p  lo vdd vdd  ic0 ic1 ic2 pumpcopy
xlo_z   up_lo_z  dn_lo_z  upb_z dnb_z vset_lo  out_lo_z  vcp_lo_z  ib_lo_z  lo vdd vdd  ic0 ic1 ic2 pumpcopy
xlo_m   up_lo_m  dn_lo_m  upb_m dnb_m vset_lo  out_lo_m  vcp_lo_m  ib_lo_m  lo vdd vdd  ic0 ic1 ic2 pumpcopy
xmid_p  up_mid_p dn_mid_p upb_p dnb_p vset_mid out_mid_p vcp_mid_p ib_mid_p lo vdd vdd  ic0 ic1 ic2 pumpcopy
xmid_z  up_mid_z dn_mid_z upb_z dnb_z vset_mid out_mid_z vcp_mid_z ib_mid_z lo vdd vddc ic0 ic1 ic2 pumpcopy
xmid_m  up_mid_m dn_mid_m upb_m dnb_m vset_mid out_mid_m vcp_mid_m ib_mid_m lo vdd vdd  ic0 ic1 ic2 pumpcopy
xhi_p   up_hi_p  dn_hi_p  upb_p dnb_p vset_hi  out_hi_p  vcp_hi_p  ib_hi_p  lo vdd vdd  ic0 ic1 ic2 pumpcopy
xhi_z   up_hi_z  dn_hi_z  upb_z dnb_z vset_hi  out_hi_z  vcp_hi_z  ib_hi_z  lo vdd vdd  ic0 ic1 ic2 pumpcopy
xhi_m   up_hi_m  dn_hi_m  upb_m dnb_m vset_hi  out_hi_m  vcp_hi_m  ib_hi_m  lo vdd vdd  ic0 ic1 ic2 pumpcopy

fib_lo_p   vdd ib_lo_p   vib 1
fib_lo_z   vdd ib_lo_z   vib 1
fib_lo_m   vdd ib_lo_m   vib 1
fib_mid_p  vdd ib_mid_p  vib 1
fib_mid_m  vdd ib_mid_m  vib 1
fib_hi_p   vdd ib_hi_p   vib 1
fib_hi_z   vdd ib_hi_z   vib 1
fib_hi_m   vdd ib_hi_m   vib 1

eup_lo_p   up_lo_p  0 up_mid_p 0 1
edn_lo_p   dn_lo_p  0 dn_mid_p 0 1
eup_lo_z   up_lo_z  0 up_mid_z 0 1
edn_lo_z   dn_lo_z  0 dn_mid_z 0 1
eup_lo_m   up_lo_m  0 up_mid_m 0 1
edn_lo_m   dn_lo_m  0 dn_mid_m 0 1
eup_hi_p   up_hi_p  0 up_mid_p 0 1
edn_hi_p   dn_hi_p  0 dn_mid_p 0 1
eup_hi_z   up_hi_z  0 up_mid_z 0 1
edn_hi_z   dn_hi_z  0 dn_mid_z 0 1
eup_hi_m   up_hi_m  0 up_mid_m 0 1
edn_hi_m   dn_hi_m  0 dn_mid_m 0 1

vs_lo_p  out_lo_p  vcp_lo_p  0
vs_lo_z  out_lo_z  vcp_lo_z  0
vs_lo_m  out_lo_m  vcp_lo_m  0
vs_mid_p out_mid_p vcp_mid_p 0
vs_mid_z out_mid_z vcp_mid_z 0
vs_mid_m out_mid_m vcp_mid_m 0
vs_hi_p  out_hi_p  vcp_hi_p  0
vs_hi_z  out_hi_z  vcp_hi_z  0
vs_hi_m  out_hi_m  vcp_hi_m  0

* ----------------------------------------------------------------------------
* Filter start
* ----------------------------------------------------------------------------
* The 10 nF holds keep each vcp within a millivolt of its start, so the
* filter nodes start there too and no preset is needed.
.ic v(vcp_lo_p)={vlow}   v(xlo_p.vt)={vlow}   v(xlo_p.xlpf.c1)={vlow}
.ic v(vcp_lo_z)={vlow}   v(xlo_z.vt)={vlow}   v(xlo_z.xlpf.c1)={vlow}
.ic v(vcp_lo_m)={vlow}   v(xlo_m.vt)={vlow}   v(xlo_m.xlpf.c1)={vlow}
.ic v(vcp_mid_p)={vmidl} v(xmid_p.vt)={vmidl} v(xmid_p.xlpf.c1)={vmidl}
.ic v(vcp_mid_z)={vmidl} v(xmid_z.vt)={vmidl} v(xmid_z.xlpf.c1)={vmidl}
.ic v(vcp_mid_m)={vmidl} v(xmid_m.vt)={vmidl} v(xmid_m.xlpf.c1)={vmidl}
.ic v(vcp_hi_p)={vhigh}  v(xhi_p.vt)={vhigh}  v(xhi_p.xlpf.c1)={vhigh}
.ic v(vcp_hi_z)={vhigh}  v(xhi_z.vt)={vhigh}  v(xhi_z.xlpf.c1)={vhigh}
.ic v(vcp_hi_m)={vhigh}  v(xhi_m.vt)={vhigh}  v(xhi_m.xlpf.c1)={vhigh}

* The operating point goes straight to source stepping. The plain Newton
* and gmin-stepped solutions fail on this deck, and took 54 s of its 65 s
* operating point (hand run at tt on the schematic, commit 1bef93e), which
* found the same solution within 4 uV.
.option method=trap noopiter gminsteps=0

* The run ends one edge after the window, since the last pulses measured end
* early in their cycle.
.tran 10p {2n + (settle + cycles)*per + tedge} 0 20p

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* One cycle of a copy carries Iup wu - Idn wd - Ioff per. The detector's
* pulse widths move by a few picoseconds between copies, so the lagging,
* leading and in-phase charges are solved for Iup and Idn with the measured
* widths of each copy.
.control
run
let t1 = 2n + settle*per
let t2 = t1 + cycles*per
let last = settle + cycles

foreach held lo mid hi
  foreach case p z m
    meas tran i_{$held}_{$case}  avg i(vs_{$held}_{$case}) from=$&t1 to=$&t2
    meas tran wu_{$held}_{$case} trig v(up_{$held}_{$case}) val=$&vhalf rise=$&last targ v(up_{$held}_{$case}) val=$&vhalf fall=$&last
    meas tran wd_{$held}_{$case} trig v(dn_{$held}_{$case}) val=$&vhalf rise=$&last targ v(dn_{$held}_{$case}) val=$&vhalf fall=$&last
  end
  meas tran v_{$held} avg v(vcp_{$held}_z) from=$&t1 to=$&t2

  let a11 = wu_{$held}_p - wu_{$held}_z
  let a12 = wd_{$held}_z - wd_{$held}_p
  let a21 = wu_{$held}_z - wu_{$held}_m
  let a22 = wd_{$held}_m - wd_{$held}_z
  let b1  = (i_{$held}_p - i_{$held}_z)*per
  let b2  = (i_{$held}_z - i_{$held}_m)*per
  let det = a11*a22 - a12*a21
  let icp_up_ua_{$held} = (b1*a22 - a12*b2)/det*1e6
  let icp_dn_ua_{$held} = (a11*b2 - b1*a21)/det*1e6
  let mismatch_{$held}_pct = 200*(icp_up_ua_{$held} - icp_dn_ua_{$held})/(icp_up_ua_{$held} + icp_dn_ua_{$held})
  let vcp_{$held}_v = v_{$held}
end

meas tran vlo_ladder avg v(lo) from=$&t1 to=$&t2
meas tran vhi_ladder avg v(hi) from=$&t1 to=$&t2
meas tran i_cp  avg i(vddc) from=$&t1 to=$&t2
meas tran i_pfd avg i(vddp) from=$&t1 to=$&t2

* In phase, Iup wu - Idn wd - Ioff per is the mean current into the filter.
let icp_up_ua = icp_up_ua_mid
let icp_dn_ua = icp_dn_ua_mid
let offset_ua = (icp_up_ua_mid*wu_mid_z - icp_dn_ua_mid*wd_mid_z)/per - i_mid_z*1e6
let offset_ratio_pct = 200*offset_ua/(icp_up_ua_mid + icp_dn_ua_mid)
let lock_offset_ns = offset_ua/icp_up_ua_mid*per*1e9
let pfd_min_pulse_ps = 0.5*(wu_mid_z + wd_mid_z)*1e12
let cp_supply_ua = -i_cp*1e6
let pfd_supply_ua = -i_pfd*1e6

echo "note: pump code $&code, held vcp $&vcp_lo_v, $&vcp_mid_v and $&vcp_hi_v V, ladder vlo $&vlo_ladder V and vhi $&vhi_ladder V"
print icp_up_ua icp_dn_ua offset_ua offset_ratio_pct lock_offset_ns
print mismatch_lo_pct mismatch_mid_pct mismatch_hi_pct
print icp_up_ua_lo icp_dn_ua_lo icp_up_ua_hi icp_dn_ua_hi
print pfd_min_pulse_ps cp_supply_ua pfd_supply_ua

* CPU of this ngspice process for the CPU table, read from /proc, since this
* build's rusage gives elapsed time only. Double quotes: ngspice drops single ones.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print(chr(10) + 'ngspice cpu: %.2f s' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
