model_step.cir: phase-domain loop model in lock at a fixed band and pump code, with a reference step
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

.control
pre_osdi vco_phase.osdi
.endc

* ----------------------------------------------------------------------------
* Defaults (the model bench passes the fitted values)
* ----------------------------------------------------------------------------
* oscillator, 1/f^2 in ns^2
.param a0=0.0625 bit0=0.0012 bit1=0.0024 bit2=0.0048 bit3=0.0096 bank2=0
.param cv1=-0.004 cv2=0 cvb=0 ct1=0 ct2=0 ctv=0 ctb=0 vref=0.6 tref=27
* temperature ramp
.param temp_start=27 temp_stop=27 ramp_start=1 ramp_stop=2
* pump currents a code (up, down, offset sink) and compliance shape
.param iup0=300u iup1=375u iup2=450u iup3=525u iup4=600u iup5=675u iup6=750u iup7=825u
.param idn0=300u idn1=375u idn2=450u idn3=525u idn4=600u idn5=675u idn6=750u idn7=825u
.param iof0=30u iof1=37.5u iof2=45u iof3=52.5u iof4=60u iof5=67.5u iof6=75u iof7=82.5u
.param cv_0=0 cv_1=0.3 cv_2=0.6 cv_3=0.9 cv_4=1.2
.param su_0=1 su_1=1 su_2=1 su_3=1 su_4=0
.param sd_0=0 sd_1=1 sd_2=1 sd_3=1 sd_4=1
* filter, varactor load counted in c3
.param r1=7k c1=80p c2=2p r3=10k c3=2p rsw=500
* bias ladder
.param vmid=0.6
* detector reset delay, divider pulse, reference
.param pfd_delay=150p pulse_width=20p inject_delay=20p
.param tper=6.666667n ref_start=3.333333n ref_step=0 step_time=1
* run, band and pump code
.param band=7 pump_code=4
.param reset_time=10n v_start=0.6 x_start=-31 tstop=30u tmax=2n tprint=10n
* start from a recorded state: filter voltages against vtune, held with the
* pump off until release
.param dv_cp=0 dv_c1=0 release=0 rhold=5

* ----------------------------------------------------------------------------
* Reference and reset
* ----------------------------------------------------------------------------
* The step moves the reference while both trains are low.
vrefa refa 0 pulse(0 1 {ref_start} 1p 1p {tper/2 - 1p} {tper})
vrefb refb 0 pulse(0 1 {ref_start + ref_step} 1p 1p {tper/2 - 1p} {tper})
bref  refs 0 v = time < step_time ? v(refa) : v(refb)
vrst  rstn 0 pwl(0 0 {reset_time} 0 {reset_time + 1p} 1)
vtemp temp 0 pwl(0 {temp_start} {ramp_start} {temp_start} {ramp_stop} {temp_stop})

aconst [one_a zero_a] [one zero] level_in
vone  one_a  0 1
vzero zero_a 0 0
ain   [refs rstn] [dref drst] level_in
.model level_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* ----------------------------------------------------------------------------
* Oscillator and divider
* ----------------------------------------------------------------------------
* x is the count of VCO cycles less the moduli issued. A divider edge is the
* time point where x reaches zero; its one-shot then draws a triangle g whose
* area, set by digital delays alone, takes the new modulus off x exactly.
nvco  x vtune vb0 vb1 vb2 vb3 temp n g vco_fit
* The space before the bracket matters: without it ngspice drops the first
* parameter of an OSDI model card.
.model vco_fit vco_phase (a0={a0} bit0={bit0} bit1={bit1} bit2={bit2} bit3={bit3} bank2={bank2}
+ cv1={cv1} cv2={cv2} cvb={cvb} ct1={ct1} ct2={ct2} ctv={ctv} ctb={ctb} vref={vref} tref={tref} level=0.5
+ width={pulse_width})

across [x] [dcross] cross_in
.model cross_in adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
adiv  one dcross zero dwide ddiv ddivn shot
awide ddiv dwide pulse_delay
ainj  ddiv dinj inject
adacg [dinj] [g] triangle
.model shot d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pulse_delay d_buffer(rise_delay={pulse_width - 2e-12} fall_delay={pulse_width - 2e-12})
.model inject d_buffer(rise_delay={inject_delay} fall_delay={inject_delay})
.model triangle dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise={pulse_width}
+ t_fall={pulse_width})
.model unit_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=5e-12 t_fall=5e-12)

* Retime: the code taken at one divider edge sets the cycle after the next
aret0 dp0 ddiv zero zero dm0 dm0n shot
aret1 dp1 ddiv zero zero dm1 dm1n shot
aret2 dp2 ddiv zero zero dm2 dm2n shot
aret3 dp3 ddiv zero zero dm3 dm3n shot
ause0 dm0 ddiv zero zero du0 du0n shot
ause1 dm1 ddiv zero zero du1 du1n shot
ause2 dm2 ddiv zero zero du2 du2n shot
ause3 dm3 ddiv zero zero du3 du3n shot
adacn [du0 du1 du2 du3] [n0 n1 n2 n3] unit_out
bn    n 0 v = 16 + v(n0) + 2*v(n1) + 4*v(n2) + 8*v(n3)

* ----------------------------------------------------------------------------
* Modulator, fixed band and pump code
* ----------------------------------------------------------------------------
alogic [dref drst] [dp3 dp2 dp1 dp0] modulator
* Output delay above the largest time step, as in model.cir
.model modulator d_cosim(simulation="./logic.so" delay=3e-9)
vb0   vb0 0 {band - 2*floor(band/2)}
vb1   vb1 0 {floor(band/2) - 2*floor(band/4)}
vb2   vb2 0 {floor(band/4) - 2*floor(band/8)}
vb3   vb3 0 {floor(band/8)}
vic0  ic0 0 {pump_code - 2*floor(pump_code/2)}
vic1  ic1 0 {floor(pump_code/2) - 2*floor(pump_code/4)}
vic2  ic2 0 {floor(pump_code/4)}
bpen  pen 0 v = time < {release} ? 0 : 1
vpre  pre 0 0

* ----------------------------------------------------------------------------
* Detector and pump
* ----------------------------------------------------------------------------
apfdu one dref zero dreset dup dupn pfd_flop
apfdd one ddiv zero dreset ddn ddnn pfd_flop
aclear [dup ddn] dclear pfd_and
.model pfd_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay={pfd_delay - 1e-12} fall_delay=1e-12)

* The hold also resets the detector, which a pre-roll can leave pairing each
* divider edge with the reference edge after it. The OR's 1 ps is taken off
* the AND, so that the reset delay stays pfd_delay.
bhold hold 0 v = 1 - v(pen)
ahold [hold] [dhold] level_in
areset [dclear dhold] dreset pfd_or
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
apump [dup ddn] [up dn] pump_out
.model pump_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)

bcode code 0 v = v(ic0) + 2*v(ic1) + 4*v(ic2)
biup  iup  0 v = pwl(v(code), 0, {iup0}, 1, {iup1}, 2, {iup2}, 3, {iup3}, 4, {iup4}, 5, {iup5}, 6, {iup6}, 7, {iup7})
bidn  idn  0 v = pwl(v(code), 0, {idn0}, 1, {idn1}, 2, {idn2}, 3, {idn3}, 4, {idn4}, 5, {idn5}, 6, {idn6}, 7, {idn7})
biof  iof  0 v = pwl(v(code), 0, {iof0}, 1, {iof1}, 2, {iof2}, 3, {iof3}, 4, {iof4}, 5, {iof5}, 6, {iof6}, 7, {iof7})
bsup  sup  0 v = pwl(v(vcp), {cv_0}, {su_0}, {cv_1}, {su_1}, {cv_2}, {su_2}, {cv_3}, {su_3}, {cv_4}, {su_4})
bsdn  sdn  0 v = pwl(v(vcp), {cv_0}, {sd_0}, {cv_1}, {sd_1}, {cv_2}, {sd_2}, {cv_3}, {sd_3}, {cv_4}, {sd_4})
bcp   0 vcp i = v(pen) * (v(up)*v(iup)*v(sup) - v(dn)*v(idn)*v(sdn) - v(iof)*v(sdn))

* ----------------------------------------------------------------------------
* Filter with preset
* ----------------------------------------------------------------------------
rf1   vcp c1 {r1}
cf1   c1 0 {c1}
cf2   vcp 0 {c2}
rf3   vcp vtune {r3}
cf3   vtune 0 {c3}
bpre1 vcp   0 i = v(pre) * (v(vcp) - {vmid}) / {rsw}
bpre2 c1    0 i = v(pre) * (v(c1) - {vmid}) / {rsw}
bpre3 vtune 0 i = v(pre) * (v(vtune) - {vmid}) / {rsw}

* Hold at the start state. A braced sum goes into a B-source as its text, so
* it is put in parentheses. The hold is stiff against the filter's own
* currents between nodes held at different voltages (5 uA through R1).
bhld1 vcp   0 i = (1 - v(pen)) * (v(vcp) - ({v_start + dv_cp})) / {rhold}
bhld2 c1    0 i = (1 - v(pen)) * (v(c1) - ({v_start + dv_c1})) / {rhold}
bhld3 vtune 0 i = (1 - v(pen)) * (v(vtune) - {v_start}) / {rhold}

.ic v(x)={x_start} v(vcp)={v_start + dv_cp} v(c1)={v_start + dv_c1} v(vtune)={v_start}

* Only the filter nodes are kept, at the print step: a 2 ms run holds some 30
* million time points, and every vector kept at each of them ran ngspice out of
* memory.
.tran {tprint} {tstop} 0 {tmax} uic
.option method=trap interp
.save v(vtune) v(vcp) v(c1)

.control
set num_threads=1
run
rusage all
eprint ddiv > div.txt
eprint du3 du2 du1 du0 > moduli.txt
wrdata vtune.txt v(vtune) v(vcp) v(c1)
.endc
.end
