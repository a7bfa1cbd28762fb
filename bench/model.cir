model.cir: phase-domain loop model with the logic in d_cosim
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

.control
pre_osdi vco_count.osdi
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
* bias ladder and comparators
.param vlo=0.42 vmid=0.6 vhi=0.78 off_hi=0 off_lo=0 comp_delay=2n pol_hi=1 pol_lo=1
* detector reset delay, span of the moduli's sum (6 bits), reference
.param pfd_delay=150p sum_span=64
.param tper=6.666667n ref_start=3.333333n
* run
.param reset_time=10n v_start=0.6 x_start=-31 tstop=30u tmax=2n
* varactor gate error from bias_en rising (gate minus its settled value), as
* times and values, and the tuning span of the fit
.param gt_0=0u gt_1=1u gt_2=2u gt_3=3u gt_4=4u gt_5=5u gt_6=6u gt_7=7u
.param gt_8=8u gt_9=9u gt_10=10u gt_11=11u gt_12=12u gt_13=13u gt_14=14u gt_15=15u
.param gt_16=16u gt_17=17u gt_18=18u gt_19=19u gt_20=20u gt_21=21u gt_22=22u gt_23=23u
.param gt_24=24u gt_25=25u gt_26=26u gt_27=27u gt_28=28u gt_29=29u gt_30=30u gt_31=31u
.param ge_0=0 ge_1=0 ge_2=0 ge_3=0 ge_4=0 ge_5=0 ge_6=0 ge_7=0
.param ge_8=0 ge_9=0 ge_10=0 ge_11=0 ge_12=0 ge_13=0 ge_14=0 ge_15=0
.param ge_16=0 ge_17=0 ge_18=0 ge_19=0 ge_20=0 ge_21=0 ge_22=0 ge_23=0
.param ge_24=0 ge_25=0 ge_26=0 ge_27=0 ge_28=0 ge_29=0 ge_30=0 ge_31=0
.param vlow=-10 vhigh=10

* ----------------------------------------------------------------------------
* Reference and reset
* ----------------------------------------------------------------------------
* The reference is a NAND ring of half a period each way, so its edges are
* digital events at exact times and no analog breakpoint is placed. The ring
* starts when its enable rises, one bridge delay after the enable's ramp
* ends, so the first falling edge comes half a period after ref_start.
ven   ena 0 pwl(0 0 {ref_start - 2p} 0 {ref_start - 1p} 1)
aen   [ena] [den] level_in
aref  [den dref] dref ref_ring
.model ref_ring d_nand(rise_delay={tper/2} fall_delay={tper/2})
vrst  rstn 0 pwl(0 0 {reset_time} 0 {reset_time + 1p} 1)
vtemp temp 0 pwl(0 {temp_start} {ramp_start} {temp_start} {ramp_stop} {temp_stop})

aconst [one_a zero_a] [one zero] level_in
vone  one_a  0 1
vzero zero_a 0 0
ain   [rstn] [drst] level_in
.model level_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* ----------------------------------------------------------------------------
* Oscillator and divider
* ----------------------------------------------------------------------------
* x is the count of VCO cycles less s, the sum of the moduli issued modulo
* sum_span. A divider edge is the time point where y, x wrapped into half a
* span either side of zero, reaches zero, and that edge adds the modulus of
* the cycle it starts to s. The oscillator integrates x + s, so each step of s
* takes exactly one modulus off x, whichever time points the step falls
* between, and s places no time point of its own. x itself grows by sum_span
* at each wrap of s, some 8.5 million cycles over a 2 ms ramp.
nvco  x vtune gerr vb0 vb1 vb2 vb3 temp s vco_fit
* The space before the bracket matters: without it ngspice drops the first
* parameter of an OSDI model card.
.model vco_fit vco_count (a0={a0} bit0={bit0} bit1={bit1} bit2={bit2} bit3={bit3} bank2={bank2}
+ cv1={cv1} cv2={cv2} cvb={cvb} ct1={ct1} ct2={ct2} ctv={ctv} ctb={ctb} vref={vref} tref={tref} level=0.5
+ vlow={vlow} vhigh={vhigh} span={sum_span})

* Gate error of the varactors, held at its first value until bias_en rises and
* at its last after the record ends. pwl() carries its end segments on, so
* an extra point at each end holds the value flat.
bgerr gerr 0 v = pwl(time, -1, {ge_0},
+ {gt_0}, {ge_0}, {gt_1}, {ge_1}, {gt_2}, {ge_2}, {gt_3}, {ge_3}, {gt_4}, {ge_4}, {gt_5}, {ge_5},
+ {gt_6}, {ge_6}, {gt_7}, {ge_7}, {gt_8}, {ge_8}, {gt_9}, {ge_9}, {gt_10}, {ge_10}, {gt_11}, {ge_11},
+ {gt_12}, {ge_12}, {gt_13}, {ge_13}, {gt_14}, {ge_14}, {gt_15}, {ge_15}, {gt_16}, {ge_16}, {gt_17}, {ge_17},
+ {gt_18}, {ge_18}, {gt_19}, {ge_19}, {gt_20}, {ge_20}, {gt_21}, {ge_21}, {gt_22}, {ge_22}, {gt_23}, {ge_23},
+ {gt_24}, {ge_24}, {gt_25}, {ge_25}, {gt_26}, {ge_26}, {gt_27}, {ge_27}, {gt_28}, {ge_28}, {gt_29}, {ge_29},
+ {gt_30}, {ge_30}, {gt_31}, {ge_31}, {gt_31 + 1}, {ge_31})

bwrap y 0 v = v(x) - {sum_span}*floor((v(x) + {sum_span}/2)/{sum_span})
across [y] [dcross] cross_in
.model cross_in adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
adiv  one dcross zero dwide ddiv ddivn shot
awide ddiv dwide pulse_delay
.model shot d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pulse_delay d_buffer(rise_delay=18e-12 fall_delay=18e-12)
.model unit_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=5e-12 t_fall=5e-12)

* Sum of the moduli modulo sum_span: a 6-bit adder and register of XSPICE
* gates and flops. Each divider edge adds 16 plus the code that the retime
* stage holds just before the edge, which is the modulus of the cycle that
* the edge starts. The bits reach s through real_to_v bridges, which set no
* breakpoint. Every bit is a code model loaded at each Newton iteration, so
* the sum is kept as narrow as the largest modulus allows.
.subckt sum_bit addend carry_in clock carry_out level
abit_p [held addend]   half      sum_xor
abit_s [half carry_in] next      sum_xor
abit_g [held addend]   both      sum_and
abit_t [half carry_in] pass      sum_and
abit_c [both pass]     carry_out sum_or
abit_r next clock NULL NULL held held_n shot
abit_d held NULL weight bit_real
abit_v weight level real_volt
.ends
.model sum_xor   d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model sum_and   d_and(rise_delay=1e-12 fall_delay=1e-12)
.model sum_or    d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bit_real  d_to_real(zero=0 one=1 delay=1e-12)
.model real_volt real_to_v(transition_time=1e-12)

xsum0  dm0  zero ddiv dc0  s0   sum_bit
xsum1  dm1  dc0  ddiv dc1  s1   sum_bit
xsum2  dm2  dc1  ddiv dc2  s2   sum_bit
xsum3  dm3  dc2  ddiv dc3  s3   sum_bit
xsum4  one  dc3  ddiv dc4  s4   sum_bit
xsum5  zero dc4  ddiv dc5  s5   sum_bit
bsum  s 0 v = v(s0) + 2*v(s1) + 4*v(s2) + 8*v(s3) + 16*v(s4) + 32*v(s5)

* Retime: the code taken at one divider edge sets the cycle after the next
aret0 dp0 ddiv zero zero dm0 dm0n shot
aret1 dp1 ddiv zero zero dm1 dm1n shot
aret2 dp2 ddiv zero zero dm2 dm2n shot
aret3 dp3 ddiv zero zero dm3 dm3n shot
ause0 dm0 ddiv zero zero du0 du0n shot
ause1 dm1 ddiv zero zero du1 du1n shot
ause2 dm2 ddiv zero zero du2 du2n shot
ause3 dm3 ddiv zero zero du3 du3n shot

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
alogic [dref ddiv drst dhi dlo] [dcal dlol dlock dpreset dpump dbias di2 di1 di0
+ db3 db2 db1 db0 dp3 dp2 dp1 dp0] logic_top
* The output delay is above the largest time step (tmax), since d_cosim cuts
* the step to a third of its delay when an output changes after the solver
* has run past the input, and an input edge in that gap may be lost. The
* modulus still settles 0.33 ns before the compared reference edge.
.model logic_top d_cosim(simulation="./logic.so" delay=3e-9)
aband [db0 db1 db2 db3] [vb0 vb1 vb2 vb3] unit_out
acode [di0 di1 di2 dpump dpreset] [ic0 ic1 ic2 pen pre] unit_out

* ----------------------------------------------------------------------------
* Detector and pump
* ----------------------------------------------------------------------------
apfdu one dref zero dclear dup dupn pfd_flop
apfdd one ddiv zero dclear ddn ddnn pfd_flop
* The flops' reset and fall delays of 2 ps are taken off the gate, so both
* pump currents fall pfd_delay after the later detector output rises.
aclear [dup ddn] dclear pfd_and
.model pfd_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay={pfd_delay - 2e-12} fall_delay=1e-12)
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

* ----------------------------------------------------------------------------
* Window comparators, sampled on the reference
* ----------------------------------------------------------------------------
bchi  chi 0 v = 0.5 + 0.5*tanh({pol_hi}*(v(vtune) - {vhi + off_hi}) / 1m)
bclo  clo 0 v = 0.5 + 0.5*tanh({pol_lo}*(v(vtune) - {vlo + off_lo}) / 1m)
acomp [chi clo] [dchi dclo] level_in
asamh dchi dref zero zero dhi dhin sampler
asaml dclo dref zero zero dlo dlon sampler
.model sampler d_dff(clk_delay={comp_delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)

.ic v(x)={x_start} v(vcp)={v_start} v(c1)={v_start} v(vtune)={v_start}

* Only vtune is kept, at the print step: a 2 ms run holds millions of time
* points, and every vector kept at each of them ran ngspice out of memory.
.tran 10n {tstop} 0 {tmax} uic
.option method=trap interp
.save v(vtune)

.control
set num_threads=1
run
rusage all
eprint ddiv > div.txt
eprint dlock > lock.txt
eprint dlol > lol.txt
eprint dcal > cal.txt
eprint dbias > bias.txt
eprint db3 db2 db1 db0 > band.txt
eprint du3 du2 du1 du0 > moduli.txt
eprint di2 di1 di0 > icp.txt
.endc
.end
