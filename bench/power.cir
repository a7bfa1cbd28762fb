supply power of the whole IP at 4.0 GHz
* ----------------------------------------------------------------------------
* power.cir: supply power of the whole IP, block by block
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

.param band    = 7
.param vtset   = 0.68
.param modulus = 27
.param code    = 4
.param tedge   = 150p
.param release = 3n
.param tstop   = 20n

.csparam supply = {vdd}
.csparam tstop  = {tstop}
.csparam vtset = {vtset}
.csparam band  = {band}

* ----------------------------------------------------------------------------
* Supply, one ammeter a block
* ----------------------------------------------------------------------------
* The blocks below are the instances of lanepll.sp with each block's vdd pin
* on its own 0 V source, so every block's share is measured in place.
vdd       vdd  0            {vdd}
vi_refbuf vdd  vdd_refbuf   0
vi_bias   vdd  vdd_bias     0
vi_qvco   vdd  vdd_qvco     0
vi_outi   vdd  vdd_outi     0
vi_outq   vdd  vdd_outq     0
vi_divi   vdd  vdd_divi     0
vi_divq   vdd  vdd_divq     0
vi_mmd    vdd  vdd_mmd      0
vi_pfd    vdd  vdd_pfd      0
vi_cp     vdd  vdd_cp       0
vi_hi     vdd  vdd_hi       0
vi_lo     vdd  vdd_lo       0

* ----------------------------------------------------------------------------
* Reference, controls and codes
* ----------------------------------------------------------------------------
* The pump is disabled, so vtune stays at its preset value for the whole
* run. Its legs are biased and steered to dump, and a current-steering pump
* draws the same supply current as in lock.
vref      refsrc 0  pulse(0 {vdd} 1n {tedge} {tedge} {3.333333n - tedge} 6.666667n)
rref      refsrc ref 50
vbias_en  bias_en 0 {vdd}
vpump_en  pump_en 0 0
vpreset   preset  0 0

vic0      ic0  0  {vdd*(code - 2*floor(code/2))}
vic1      ic1  0  {vdd*(floor(code/2) - 2*floor(code/4))}
vic2      ic2  0  {vdd*floor(code/4)}

vb0       b0   0  {vdd*(band - 2*floor(band/2))}
vb1       b1   0  {vdd*(floor(band/2) - 2*floor(band/4))}
vb2       b2   0  {vdd*(floor(band/4) - 2*floor(band/8))}
vb3       b3   0  {vdd*floor(band/8)}

vp0       p0   0  {vdd*((modulus - 16) - 2*floor((modulus - 16)/2))}
vp1       p1   0  {vdd*(floor((modulus - 16)/2) - 2*floor((modulus - 16)/4))}
vp2       p2   0  {vdd*(floor((modulus - 16)/4) - 2*floor((modulus - 16)/8))}
vp3       p3   0  {vdd*floor((modulus - 16)/8)}

* ----------------------------------------------------------------------------
* Blocks as in lanepll.sp
* ----------------------------------------------------------------------------
xrefbuf ref clk vdd_refbuf 0 refbuf
xbias   bias_en preset ibp vdd_bias vlo vmid vhi vbias presetb vbn vdd_bias 0 bias

xqvco   ip in qp qn vtune vbias presetb b0 b1 b2 b3 vdd_qvco 0 qvco
xouti   ip in i ib vbn vdd_outi 0 outbuf
xoutq   qp qn q qb vbn vdd_outq 0 outbuf
xdivi   ip in dvp dvn vbn vdd_divi 0 divbuf
xdivq   qp qn dqp dqn vbn vdd_divq 0 divbuf

xmmd    dvp dvn p0 p1 p2 p3 fdiv vbn vdd_mmd 0 mmd
xpfd    clk fdiv up dn upb dnb vdd_pfd 0 pfd
xcp     up dn upb dnb pump_en ic0 ic1 ic2 vcp ibp vlo vdd_cp 0 cp
xlpf    vcp vtune preset vmid 0 lpf

xhi     vtune vhi clk above_hi vdd_hi 0 vtcomp
xlo     vtune vlo clk above_lo vdd_lo 0 vtcomp

xw01 clk   0 cparasitic c={cw_clk}
xw02 ip    0 cparasitic c={cw_tank}
xw03 in    0 cparasitic c={cw_tank}
xw04 qp    0 cparasitic c={cw_tank}
xw05 qn    0 cparasitic c={cw_tank}
xw06 dvp   0 cparasitic c={cw_divin}
xw07 dvn   0 cparasitic c={cw_divin}
xw08 dqp   0 cparasitic c={cw_dummy}
xw09 dqn   0 cparasitic c={cw_dummy}
xw10 fdiv  0 cparasitic c={cw_fdiv}
xw11 up    0 cparasitic c={cw_pump}
xw12 dn    0 cparasitic c={cw_pump}
xw13 upb   0 cparasitic c={cw_pump}
xw14 dnb   0 cparasitic c={cw_pump}
xw15 vcp   0 cparasitic c={cw_vcp}
xw16 vtune 0 cparasitic c={cw_vtune}
xw17 vbn   0 cparasitic c={cw_vbn}
xw18 vbias 0 cparasitic c={cw_vbias}
xw19 vlo   0 cparasitic c={cw_tap}
xw20 vhi   0 cparasitic c={cw_tap}
xw21 vmid  0 cparasitic c={cw_tap}
xw22 presetb 0 cparasitic c={cw_presetb}

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
cli   i   0  100f
clib  ib  0  100f
clq   q   0  100f
clqb  qb  0  100f

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* 20 mV on the I tank at the operating point starts the oscillator. A guess
* of the tail bias helps the divider's latches to an operating point; a
* shunt on every node would pull the 2 Mohm varactor gates and vbias down.
* Breakpoints closer than 1 fs are merged: a sliver step beside one stops the
* run with the RF MIMs' feed inductors ("lanepll QVCO tuning and start-up
* benches", section 1).
* The whole IP's operating point is found with a 1e12 ohm shunt on every
* node: without it gmin and source stepping and the transient op failed at tt
* with the bias hold switches, the pump reference and the bank pull-downs of
* this release. The shunt moves a varactor gate behind 2 Mohm by about 2 uV
* (hand run at tt: 48.87 mW).
* vbn and vtune are held by 1 nF each through the oscillator's start and let
* go at release. Left alone, the start lifts vbn by 10 mV and vtune by 0.1 V,
* and both take some 20 ns to come back through the bias diode and the
* filter, which held the mean power up to 0.5 mW high over the first
* reference periods (hand runs at tt on the schematic, commit 1bef93e). The
* holds meet their nodes through 100 Mohm at the operating point, because a
* stiffer hold there stopped it, and through 1 ohm from 10 ps to release.
bhold_vbn  vbn    hold_vbn  i = v(vbn, hold_vbn)*(10n + max(0, min(min(1, time/10p), ({release} + 100p - time)/100p)))
chold_vbn  hold_vbn  0  1n
bhold_vt   vtune  hold_vt   i = v(vtune, hold_vt)*(10n + max(0, min(min(1, time/10p), ({release} + 100p - time)/100p)))
chold_vt   hold_vt   0  1n

.option method=trap minbreak=1e-15 rshunt=1e12
.nodeset v(vbn)=0.55
.ic v(ip)={vdd + 0.01} v(in)={vdd - 0.01}
+ v(vcp)={vtset} v(vtune)={vtset} v(xlpf.c1)={vtset}
.tran 5p {tstop}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Means over the last reference period, and over the period half a period
* earlier as a settling check.
.control
run
let tmid   = tstop - 6.666667n
let tearly = tstop - 1.5*6.666667n
let tlate  = tstop - 0.5*6.666667n

meas tran t_first when v(ip)=v(in) rise=1 td=$&tmid
meas tran t_last  when v(ip)=v(in) rise=21 td=$&tmid
let f_ghz = 20/(t_last - t_first)/1e9
meas tran vtune_v avg v(vtune) from=$&tmid to=$&tstop
meas tran vtune_early avg v(vtune) from=$&tearly to=$&tlate

foreach block refbuf bias qvco outi outq divi divq mmd pfd cp hi lo
  meas tran i_{$block} avg i(vi_{$block}) from=$&tmid to=$&tstop
  meas tran e_{$block} avg i(vi_{$block}) from=$&tearly to=$&tlate
end
* The ammeters carry each block's current from vdd, so they read positive,
* while the supply source reads the total as negative.
let blocks = i_refbuf + i_bias + i_qvco + i_outi + i_outq + i_divi + i_divq + i_mmd + i_pfd + i_cp + i_hi + i_lo
let early  = e_refbuf + e_bias + e_qvco + e_outi + e_outq + e_divi + e_divq + e_mmd + e_pfd + e_cp + e_hi + e_lo
meas tran i_total avg i(vdd) from=$&tmid to=$&tstop
let total_mw  = -i_total*supply*1e3
let blocks_mw = blocks*supply*1e3
let early_mw  = early*supply*1e3

let qvco_mw    = i_qvco*supply*1e3
let outbuf_mw  = (i_outi + i_outq)*supply*1e3
let divbuf_mw  = (i_divi + i_divq)*supply*1e3
let mmd_mw     = i_mmd*supply*1e3
let refbuf_mw  = i_refbuf*supply*1e3
let pfd_mw     = i_pfd*supply*1e3
let cp_mw      = i_cp*supply*1e3
let vtcomp_mw  = (i_hi + i_lo)*supply*1e3
let bias_mw    = i_bias*supply*1e3

echo "note: band $&band, vtune $&vtune_v V ($&vtune_early V half a period earlier), measured frequency $&f_ghz GHz, modulus fixed"
echo "note: modulus bits, band code, pump code and enables from sources at 0 and vdd; the logic's power is not included"
echo "note: mean over $&tmid to $&tstop s, blocks sum to $&blocks_mw mW, $&early_mw mW half a period earlier"
echo "note: qvco $&qvco_mw mW, outbuf x2 $&outbuf_mw mW, divbuf x2 $&divbuf_mw mW, mmd $&mmd_mw mW"
echo "note: refbuf $&refbuf_mw mW, pfd $&pfd_mw mW, cp $&cp_mw mW, vtcomp x2 $&vtcomp_mw mW, bias $&bias_mw mW"
print total_mw

* CPU of this ngspice process for the CPU table, read from /proc, since this
* build's rusage gives elapsed time only. Double quotes: ngspice drops single ones.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print(chr(10) + 'ngspice cpu: %.2f s' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
