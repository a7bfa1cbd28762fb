lanepll settling run
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* settle.cir: fitted oscillator and behavioural divider in the loop
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* Oscillator fit of the preset band (five vtune points), pump code, timing.
* The loop bench writes the corner's values; these defaults are a tt fit.
.param v1 = 0.36    v2 = 0.42    v3 = 0.60    v4 = 0.78    v5 = 0.84
.param f1 = 3.948e9 f2 = 3.966e9 f3 = 4.019e9 f4 = 4.071e9 f5 = 4.088e9
.param vtune0        = 0.536
.param code          = 3
.param phase         = 0
.param first_edge    = 3n
.param period        = 6.666667n
.param edge          = 150p
.param gate          = 60n
.param enable        = 1
.param stop          = 270n
.param divider_delay = 150p
.param max_step      = {divider_delay * 2 / 3}

.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vref    refsrc  0  pulse(0 {vdd} {first_edge - edge / 2} {edge} {edge} {period / 2 - edge} {period})
rref    refsrc  refin  50
ven     en      0  pwl(0 0 {enable} 0 {enable + 10p} {vdd})
vpreset preset  0  0
vic0    ic0     0  {vdd * bit0}
vic1    ic1     0  {vdd * bit1}
vic2    ic2     0  {vdd * bit2}
vrst    rst     0  pwl(0 0 1n 0 1.01n {vdd})
vgate   gate    0  pwl(0 0 {gate} 0 {gate + 1p} {vdd})

* ----------------------------------------------------------------------------
* Reference, bias, detector, pump and filter
* ----------------------------------------------------------------------------
xrefbuf refin refo vdd 0 refbuf
xbias   vdd preset ibp ibn vlo vmid vhi vbias presetb vbn vdd 0 bias
xpfd    refo divo up dn upb dnb vdd 0 pfd
xcp     up dn upb dnb en ic0 ic1 ic2 vcp ibp vlo vdd 0 cp
xlpf    vcp vtune preset vmid 0 lpf
rspare  ibn vdd 1k

* Estimated wire loads
xw_refo  refo  0 cparasitic c=20f
xw_divo  divo  0 cparasitic c=15f
xw_up    up    0 cparasitic c=5f
xw_dn    dn    0 cparasitic c=5f
xw_upb   upb   0 cparasitic c=5f
xw_dnb   dnb   0 cparasitic c=5f
xw_vcp   vcp   0 cparasitic c=30f
xw_vtune vtune 0 cparasitic c=40f
xw_vbias vbias 0 cparasitic c=20f
xw_vmid  vmid  0 cparasitic c=10f

* Varactor load of both cores, tanks at their centre-tap level (vdd)
xvari vdd vdd vtune vbias presetb vdd 0 varactor
xvarq vdd vdd vtune vbias presetb vdd 0 varactor

* ----------------------------------------------------------------------------
* Fitted oscillator and behavioural divider with its modulator
* ----------------------------------------------------------------------------
* d_cosim cuts the analog step when an output comes later than its delay
* after the input, and drops the inputs queued behind it in that step. The
* step is bound below the divider delay so that this never happens.
avco    vtune vclk vco_fit
abridge [refo rst gate] [dref drst dgate] logic_in
agated  [vclk dgate] dclk gate_and
adiv    [dclk dref drst] [ddiv dp3 dp2 dp1 dp0] behav_div
adac    [ddiv] [divo] div_out

.model vco_fit   d_osc(cntl_array=[{v1} {v2} {v3} {v4} {v5}] freq_array=[{f1} {f2} {f3} {f4} {f5}]
+                      duty_cycle=0.5 init_phase={phase} rise_delay=1p fall_delay=1p)
.model logic_in  adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model gate_and  d_and(rise_delay=1p fall_delay=1p)
.model behav_div d_cosim(simulation="cosim/behav_div.so" delay={divider_delay})
.model div_out   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f
+                           t_rise=30p t_fall=30p)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.ic v(vcp)={vtune0} v(vtune)={vtune0} v(xlpf.c1)={vtune0}
.option method=trap
.tran 10p {stop} 0 {max_step}
.control
set num_threads=1
run
eprint vclk > vco_edges.txt
eprint ddiv > div_edges.txt
eprint dp3 dp2 dp1 dp0 > moduli.txt
wrdata vtune.txt v(vtune) v(vlo) v(vhi)
.endc
.end
