pump.cir: detector, pump and filter at held tuning voltages
* ----------------------------------------------------------------------------
* pump.cir: detector, pump and filter testbench
* ----------------------------------------------------------------------------
* The corner header (models, .temp, .param vdd) is included ahead of this deck.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/pfd.sp
.include ../spice/cp.sp
.include ../spice/lpf.sp
.include ../spice/bias.sp

.option method=trap

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
.param per   = 6.666667n
.param dphi  = 1n
.param tedge = 150p
.param vlow  = {0.35*vdd - 0.05}
.param vmidl = {0.50*vdd}
.param vhigh = {0.65*vdd + 0.05}
.csparam per   = {per}
.csparam dphi  = {dphi}
.csparam vhalf = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------
* Nine copies run side by side: three held voltages, each with ref leading
* (p), in phase (z) and lagging (m). The pump and detector of mid_z have
* their own supplies for the current figures.
vdd      vdd    0  {vdd}
vddc     vddc   0  {vdd}
vddp     vddp   0  {vdd}

vref     rs     0  pulse(0 {vdd} 2n              {tedge} {tedge} {per/2 - tedge} {per})
vdivp    div_p  0  pulse(0 {vdd} {2n + dphi}     {tedge} {tedge} {per/2 - tedge} {per})
vdivz    div_z  0  pulse(0 {vdd} 2n              {tedge} {tedge} {per/2 - tedge} {per})
vdivm    div_m  0  pulse(0 {vdd} {2n - dphi}     {tedge} {tedge} {per/2 - tedge} {per})

vsetlo   vset_lo  0  {vlow}
vsetmid  vset_mid 0  {vmidl}
vsethi   vset_hi  0  {vhigh}

* ----------------------------------------------------------------------------
* Held at vlo - 50 mV
* ----------------------------------------------------------------------------
rr_lo_p     rs      ref_lo_p   50
rd_lo_p     div_p   divi_lo_p  50
xpfd_lo_p   ref_lo_p divi_lo_p up_lo_p dn_lo_p upb_lo_p dnb_lo_p vdd 0 pfd
xcp_lo_p    up_lo_p dn_lo_p upb_lo_p dnb_lo_p vdd 0 0 vdd out_lo_p ib_lo_p vdd 0 cp
xbias_lo_p  vdd ib_lo_p vdd lo_lo_p mid_lo_p hi_lo_p vb_lo_p vbn_lo_p vdd 0 bias
vs_lo_p     out_lo_p vcp_lo_p 0
xlpf_lo_p   vcp_lo_p vt_lo_p 0 vset_lo 0 lpf
ch_lo_p     vcp_lo_p 0 10n

rr_lo_z     rs      ref_lo_z   50
rd_lo_z     div_z   divi_lo_z  50
xpfd_lo_z   ref_lo_z divi_lo_z up_lo_z dn_lo_z upb_lo_z dnb_lo_z vdd 0 pfd
xcp_lo_z    up_lo_z dn_lo_z upb_lo_z dnb_lo_z vdd 0 0 vdd out_lo_z ib_lo_z vdd 0 cp
xbias_lo_z  vdd ib_lo_z vdd lo_lo_z mid_lo_z hi_lo_z vb_lo_z vbn_lo_z vdd 0 bias
vs_lo_z     out_lo_z vcp_lo_z 0
xlpf_lo_z   vcp_lo_z vt_lo_z 0 vset_lo 0 lpf
ch_lo_z     vcp_lo_z 0 10n

rr_lo_m     rs      ref_lo_m   50
rd_lo_m     div_m   divi_lo_m  50
xpfd_lo_m   ref_lo_m divi_lo_m up_lo_m dn_lo_m upb_lo_m dnb_lo_m vdd 0 pfd
xcp_lo_m    up_lo_m dn_lo_m upb_lo_m dnb_lo_m vdd 0 0 vdd out_lo_m ib_lo_m vdd 0 cp
xbias_lo_m  vdd ib_lo_m vdd lo_lo_m mid_lo_m hi_lo_m vb_lo_m vbn_lo_m vdd 0 bias
vs_lo_m     out_lo_m vcp_lo_m 0
xlpf_lo_m   vcp_lo_m vt_lo_m 0 vset_lo 0 lpf
ch_lo_m     vcp_lo_m 0 10n

* ----------------------------------------------------------------------------
* Held at vmid
* ----------------------------------------------------------------------------
rr_mid_p    rs      ref_mid_p  50
rd_mid_p    div_p   divi_mid_p 50
xpfd_mid_p  ref_mid_p divi_mid_p up_mid_p dn_mid_p upb_mid_p dnb_mid_p vdd 0 pfd
xcp_mid_p   up_mid_p dn_mid_p upb_mid_p dnb_mid_p vdd 0 0 vdd out_mid_p ib_mid_p vdd 0 cp
xbias_mid_p vdd ib_mid_p vdd lo_mid_p mid_mid_p hi_mid_p vb_mid_p vbn_mid_p vdd 0 bias
vs_mid_p    out_mid_p vcp_mid_p 0
xlpf_mid_p  vcp_mid_p vt_mid_p 0 vset_mid 0 lpf
ch_mid_p    vcp_mid_p 0 10n

rr_mid_z    rs      ref_mid_z  50
rd_mid_z    div_z   divi_mid_z 50
xpfd_mid_z  ref_mid_z divi_mid_z up_mid_z dn_mid_z upb_mid_z dnb_mid_z vddp 0 pfd
xcp_mid_z   up_mid_z dn_mid_z upb_mid_z dnb_mid_z vdd 0 0 vdd out_mid_z ib_mid_z vddc 0 cp
xbias_mid_z vdd ib_mid_z vdd lo_mid_z mid_mid_z hi_mid_z vb_mid_z vbn_mid_z vdd 0 bias
vs_mid_z    out_mid_z vcp_mid_z 0
xlpf_mid_z  vcp_mid_z vt_mid_z 0 vset_mid 0 lpf
ch_mid_z    vcp_mid_z 0 10n

rr_mid_m    rs      ref_mid_m  50
rd_mid_m    div_m   divi_mid_m 50
xpfd_mid_m  ref_mid_m divi_mid_m up_mid_m dn_mid_m upb_mid_m dnb_mid_m vdd 0 pfd
xcp_mid_m   up_mid_m dn_mid_m upb_mid_m dnb_mid_m vdd 0 0 vdd out_mid_m ib_mid_m vdd 0 cp
xbias_mid_m vdd ib_mid_m vdd lo_mid_m mid_mid_m hi_mid_m vb_mid_m vbn_mid_m vdd 0 bias
vs_mid_m    out_mid_m vcp_mid_m 0
xlpf_mid_m  vcp_mid_m vt_mid_m 0 vset_mid 0 lpf
ch_mid_m    vcp_mid_m 0 10n

* ----------------------------------------------------------------------------
* Held at vhi + 50 mV
* ----------------------------------------------------------------------------
rr_hi_p     rs      ref_hi_p   50
rd_hi_p     div_p   divi_hi_p  50
xpfd_hi_p   ref_hi_p divi_hi_p up_hi_p dn_hi_p upb_hi_p dnb_hi_p vdd 0 pfd
xcp_hi_p    up_hi_p dn_hi_p upb_hi_p dnb_hi_p vdd 0 0 vdd out_hi_p ib_hi_p vdd 0 cp
xbias_hi_p  vdd ib_hi_p vdd lo_hi_p mid_hi_p hi_hi_p vb_hi_p vbn_hi_p vdd 0 bias
vs_hi_p     out_hi_p vcp_hi_p 0
xlpf_hi_p   vcp_hi_p vt_hi_p 0 vset_hi 0 lpf
ch_hi_p     vcp_hi_p 0 10n

rr_hi_z     rs      ref_hi_z   50
rd_hi_z     div_z   divi_hi_z  50
xpfd_hi_z   ref_hi_z divi_hi_z up_hi_z dn_hi_z upb_hi_z dnb_hi_z vdd 0 pfd
xcp_hi_z    up_hi_z dn_hi_z upb_hi_z dnb_hi_z vdd 0 0 vdd out_hi_z ib_hi_z vdd 0 cp
xbias_hi_z  vdd ib_hi_z vdd lo_hi_z mid_hi_z hi_hi_z vb_hi_z vbn_hi_z vdd 0 bias
vs_hi_z     out_hi_z vcp_hi_z 0
xlpf_hi_z   vcp_hi_z vt_hi_z 0 vset_hi 0 lpf
ch_hi_z     vcp_hi_z 0 10n

rr_hi_m     rs      ref_hi_m   50
rd_hi_m     div_m   divi_hi_m  50
xpfd_hi_m   ref_hi_m divi_hi_m up_hi_m dn_hi_m upb_hi_m dnb_hi_m vdd 0 pfd
xcp_hi_m    up_hi_m dn_hi_m upb_hi_m dnb_hi_m vdd 0 0 vdd out_hi_m ib_hi_m vdd 0 cp
xbias_hi_m  vdd ib_hi_m vdd lo_hi_m mid_hi_m hi_hi_m vb_hi_m vbn_hi_m vdd 0 bias
vs_hi_m     out_hi_m vcp_hi_m 0
xlpf_hi_m   vcp_hi_m vt_hi_m 0 vset_hi 0 lpf
ch_hi_m     vcp_hi_m 0 10n

* ----------------------------------------------------------------------------
* Filter start
* ----------------------------------------------------------------------------
* The 10 nF holds keep each vcp within a millivolt of its start over the run,
* so the filter nodes start there too and no preset is needed.
.ic v(vcp_lo_p)={vlow}   v(vt_lo_p)={vlow}   v(xlpf_lo_p.c1)={vlow}
.ic v(vcp_lo_z)={vlow}   v(vt_lo_z)={vlow}   v(xlpf_lo_z.c1)={vlow}
.ic v(vcp_lo_m)={vlow}   v(vt_lo_m)={vlow}   v(xlpf_lo_m.c1)={vlow}
.ic v(vcp_mid_p)={vmidl} v(vt_mid_p)={vmidl} v(xlpf_mid_p.c1)={vmidl}
.ic v(vcp_mid_z)={vmidl} v(vt_mid_z)={vmidl} v(xlpf_mid_z.c1)={vmidl}
.ic v(vcp_mid_m)={vmidl} v(vt_mid_m)={vmidl} v(xlpf_mid_m.c1)={vmidl}
.ic v(vcp_hi_p)={vhigh}  v(vt_hi_p)={vhigh}  v(xlpf_hi_p.c1)={vhigh}
.ic v(vcp_hi_z)={vhigh}  v(vt_hi_z)={vhigh}  v(xlpf_hi_z.c1)={vhigh}
.ic v(vcp_hi_m)={vhigh}  v(vt_hi_m)={vhigh}  v(xlpf_hi_m.c1)={vhigh}

.tran 5p {2n + 15*per} 0 10p

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* One cycle of a copy carries Iup wu - Idn wd - Ioff per. The detector's
* pulse widths shift by a few picoseconds between copies, so the lead, lag
* and in-phase charges are solved for Iup and Idn with the measured widths.
.control
run
let t1 = 2n + 8*per
let t2 = 2n + 14*per

foreach held lo mid hi
  foreach case p z m
    meas tran i_{$held}_{$case}  avg i(vs_{$held}_{$case}) from=$&t1 to=$&t2
    meas tran wu_{$held}_{$case} trig v(up_{$held}_{$case}) val=$&vhalf rise=10 targ v(up_{$held}_{$case}) val=$&vhalf fall=10
    meas tran wd_{$held}_{$case} trig v(dn_{$held}_{$case}) val=$&vhalf rise=10 targ v(dn_{$held}_{$case}) val=$&vhalf fall=10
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
  let mismatch_pct_{$held} = 200*(icp_up_ua_{$held} - icp_dn_ua_{$held})/(icp_up_ua_{$held} + icp_dn_ua_{$held})
  let vcp_{$held}_v = v_{$held}
end

meas tran i_cp  avg i(vddc) from=$&t1 to=$&t2
meas tran i_pfd avg i(vddp) from=$&t1 to=$&t2

let net_ua_mid = i_mid_z*1e6
let offset_ua = (icp_up_ua_mid*wu_mid_z - icp_dn_ua_mid*wd_mid_z)/per - net_ua_mid
let static_offset_ns = -net_ua_mid*per/icp_up_ua_mid*1e9
let pfd_min_pulse_ps = 0.5*(wu_mid_z + wd_mid_z)*1e12
let cp_supply_ua = -i_cp*1e6
let pfd_supply_ua = -i_pfd*1e6

print icp_up_ua_lo icp_dn_ua_lo mismatch_pct_lo
print icp_up_ua_mid icp_dn_ua_mid mismatch_pct_mid
print icp_up_ua_hi icp_dn_ua_hi mismatch_pct_hi
print net_ua_mid offset_ua static_offset_ns
print pfd_min_pulse_ps cp_supply_ua pfd_supply_ua
print vcp_lo_v vcp_mid_v vcp_hi_v
.endc

.end
