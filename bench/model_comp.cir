model_comp.cir: window comparators on a slow ramp through their thresholds
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* The ramp crosses each threshold 3 mV below to 3 mV above over 60
* reference cycles, 0.1 mV a cycle. Mismatch runs pass span=24m cycles=48,
* 1 mV a cycle, so that a comparator at 5 sigma still decides on the ramp.
* Their lag behind the input filters is then near 3 mV, the same in every
* sample, so only their spread is taken. The step limit of 50 ps takes a
* quarter of the CPU of 10 ps: over 16 seeds at slow 30 of the 32 decisions
* fell on the same clock edge as at 10 ps and two fell one edge later, and
* the nominal decisions at tt fell on the same edges, within 16 ps.
.param per=6.666667n tedge=150p span=3m cycles=60 tmax=50p
.param tramp={5*per} tstop={tramp + cycles*per + 3*per}

* ----------------------------------------------------------------------------
* Supply, bias ladder and clock
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 ibp ibn vlo vmid vhi vbias presetb vbn vdd 0 bias
vibp  ibp 0 {vdd/2}
vibn  ibn vdd 0
vclk  clks 0 pulse(0 {vdd} {per/2} {tedge} {tedge} {per/2 - tedge} {per})
rclk  clks clk 50
xwclk clk 0 cparasitic c={cw_clk}

* ----------------------------------------------------------------------------
* Ramps referred to the ladder taps
* ----------------------------------------------------------------------------
bramph inh 0 v = v(vhi) + (time < tramp ? -span : -span + 2*span*(time - tramp)/(cycles*per))
bramp_lo inl 0 v = v(vlo) + (time < tramp ? -span : -span + 2*span*(time - tramp)/(cycles*per))

* ----------------------------------------------------------------------------
* Comparators as in the top level
* ----------------------------------------------------------------------------
xhi   inh vhi clk above_hi vdd 0 vtcomp
xlo   inl vlo clk above_lo vdd 0 vtcomp
xwh   above_hi 0 cparasitic c=5f
xwl   above_lo 0 cparasitic c=5f

.tran 10p {tstop} 0 {tmax}
.option method=trap

* First change of each output on the ramp, the outputs before and after it,
* and the ramp itself
.meas tran t_hi when v(above_hi)={vdd/2} cross=1 td={tramp}
.meas tran t_lo when v(above_lo)={vdd/2} cross=1 td={tramp}
.meas tran hi_before find v(above_hi) at={tramp}
.meas tran lo_before find v(above_lo) at={tramp}
.meas tran hi_after find v(above_hi) at={tstop - per}
.meas tran lo_after find v(above_lo) at={tstop - per}
.meas tran ramp_start param='tramp'
.meas tran ramp_span param='span'
.meas tran ramp_cycles param='cycles'

.end
