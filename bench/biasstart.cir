biasstart.cir: varactor gate bias from the bias enable
* ----------------------------------------------------------------------------
* biasstart.cir: varactor gate bias start from the enable
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* bias_en and preset rise together at enable, and preset is held to the end
* of the start run. A second run releases preset after hold and goes on for
* tail, long enough for the gates to settle behind their own resistors.
.param enable  = 100n
.param edge    = 100p
.param release = 1
.param tstop   = 40u
.param hold    = 5u
.param tail    = 300u
.param step    = 1n
.param maxstep = 20n

.csparam enable      = {enable}
.csparam release_at  = {enable + hold}
.csparam release_end = {enable + hold + tail}

* ----------------------------------------------------------------------------
* Supply and logic
* ----------------------------------------------------------------------------
* The logic's outputs come through 1 kohm, a weak standard-cell driver.
vdd      vdd      0  {vdd}
vbias_en enable_s 0  pwl(0 0 {enable} 0 {enable + edge} {vdd})
vpreset  preset_s 0  pwl(0 0 {enable} 0 {enable + edge} {vdd} {release} {vdd} {release + edge} 0)
rbias_en enable_s bias_en 1k
rpreset  preset_s preset  1k
xwen     bias_en  0  cparasitic c=10f
xwpre    preset   0  cparasitic c=20f

* ----------------------------------------------------------------------------
* Bias block, loaded as in the top level
* ----------------------------------------------------------------------------
xbias    bias_en preset ibp ibn vlo vmid vhi vbias presetb vbn vdd 0 bias
xpump    ibp ibp 0 0 sg13_lv_nmos w=2u l=1u                   $ pump mirror input
rspare   ibn vdd 1k

* ----------------------------------------------------------------------------
* Filter and varactors
* ----------------------------------------------------------------------------
* preset holds vcp, C1 and vtune on the block's own vmid, so vtune reaches
* vmid behind the filter's output network as in the top level. The pump is
* off in the bias wait and is left out. The tank nodes sit at vdd, as the
* coils' centre taps hold them with the cores still.
xlpf     vcp vtune preset vmid 0 lpf
xvari    vdd vdd vtune vbias presetb vdd 0 varactor
xvarq    vdd vdd vtune vbias presetb vdd 0 varactor

* Wire loads of the top level
xwvcp    vcp     0  cparasitic c={cw_vcp}
xwvt     vtune   0  cparasitic c={cw_vtune}
xwvbn    vbn     0  cparasitic c={cw_vbn}
xwvb     vbias   0  cparasitic c={cw_vbias}
xwvlo    vlo     0  cparasitic c={cw_tap}
xwvhi    vhi     0  cparasitic c={cw_tap}
xwvmid   vmid    0  cparasitic c={cw_tap}
xwpb     presetb 0  cparasitic c={cw_presetb}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The run starts from the operating point with the enable low, which is the
* state after a long reset. The ladder is off, so every bias node and the
* filter sit at vss while the coupling MIMs hold vdd from tank to gate. uic
* with only the supply set would leave the RF MIMs' feed nodes at 0 V against
* the tank, and the run stops in its first step (Timestep too small at the
* gate).
.option method=trap
.tran {step} {tstop} 0 {maxstep}

.control
* Start run, time from the edge of bias_en
run
meas tran gate_at_edge max v(xvari.ga) from=0 to=$&enable
meas tran vbias_at_edge max v(vbias) from=0 to=$&enable
let since = time - enable
setscale since
wrdata gates.txt v(xvari.ga) v(xvari.gb) v(xvarq.ga) v(xvarq.gb) v(vbias)
wrdata tune.txt v(vtune) v(vmid)

* Release run, time from the fall of preset
alterparam release = $&release_at
alterparam tstop   = $&release_end
reset
run
let since = time - release_at
setscale since
wrdata release.txt v(xvari.ga) v(xvari.gb) v(xvarq.ga) v(xvarq.gb) v(vbias)

* CPU of this ngspice process for the CPU table, read from /proc, since this
* build's rusage gives elapsed time only. Double quotes: ngspice drops single ones.
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); s = s if 'ngspice' in s[1] else open('/proc/%s/stat' % s[3]).read().split(); print(chr(10) + 'ngspice cpu: %.2f s' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
