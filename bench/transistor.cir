lanepll transistor run
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* transistor.cir: whole transistor loop with the modulator in d_cosim
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* reference.sp holds the reference source (vref from refsrc to ground), an
* edge train that the loop bench writes into the run folder.
.param band   = 7
.param code   = 3
.param vtune0 = 0.536
.param enable = 1
.param stop   = 20n
.param trtol  = 3

.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param band0 = {band - 2 * floor(band / 2)}
.param band1 = {floor(band / 2) - 2 * floor(band / 4)}
.param band2 = {floor(band / 4) - 2 * floor(band / 8)}
.param band3 = {floor(band / 8) - 2 * floor(band / 16)}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
.include reference.sp
rref     refsrc   ref  50
vdd      vdd      0  {vdd}
vbias_en bias_en  0  {vdd}
vpump_en pump_en  0  pwl(0 0 {enable} 0 {enable + 10p} {vdd})
vpreset  preset   0  0
vic0     ic0      0  {vdd * bit0}
vic1     ic1      0  {vdd * bit1}
vic2     ic2      0  {vdd * bit2}
vb0      b0       0  {vdd * band0}
vb1      b1       0  {vdd * band1}
vb2      b2       0  {vdd * band2}
vb3      b3       0  {vdd * band3}
vrst     rst      0  pwl(0 0 0.5n 0 0.51n {vdd})

* ----------------------------------------------------------------------------
* Loop and output loads
* ----------------------------------------------------------------------------
xtop ref i ib q qb clk p0 p1 p2 p3 b0 b1 b2 b3 bias_en pump_en preset ic0 ic1 ic2 above_hi above_lo
+    vdd 0 lanepll
cli  i  0 100f
clib ib 0 100f
clq  q  0 100f
clqb qb 0 100f

* ----------------------------------------------------------------------------
* Modulator, clocked by the buffered reference
* ----------------------------------------------------------------------------
alogic_in  [clk rst] [dclk drst] logic_in
alogic     [dclk drst] [dp3 dp2 dp1 dp0] loop_logic
alogic_out [dp3 dp2 dp1 dp0] [p3 p2 p1 p0] logic_out

.model logic_in   adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model loop_logic d_cosim(simulation="cosim/loop_logic.so" delay=10p)
.model logic_out  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f
+                            t_rise=50p t_fall=50p)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* A guess of the tail bias helps the divider's latches to an operating point.
* A 10 Mohm shunt on every node pulled the 2 Mohm varactor gates and the
* filtered vbias down and moved the VCO by +3 %; the 1e12 ohm shunt here moves
* them by about 2 uV. Without it the start run at fast, with the bank
* pull-downs of this release, found its operating point only by source
* stepping and then stopped at 2.3 ns (timestep too small at vmid). 20 mV
* across the I tank at the operating point drives a few mA through the coil,
* which starts the oscillator when it is released.
* Breakpoints closer than 1 fs are merged: a sliver step beside one stops the
* run with the RF MIMs' feed inductors ("lanepll QVCO tuning and start-up
* benches", section 1).
.option method=trap xmu=0.4 minbreak=1e-15 rshunt=1e12
.nodeset v(xtop.vbn)=0.55
.ic v(xtop.ip)={vdd + 0.01} v(xtop.in)={vdd - 0.01}
+   v(xtop.vcp)={vtune0} v(xtop.vtune)={vtune0} v(xtop.xlpf.c1)={vtune0}
.tran 5p {stop}
* The XSPICE devices cut trtol from 7 to 1 for the whole deck. At trtol 3 the
* runs take 30 to 50 % less CPU time and, on the same decks at every corner,
* gave the counts and pump-charge signs of trtol 1, with the VCO within 520 ppm
* and the divider edges within 35 ps ("lanepll closed-loop bench", section 3).
* A run that stops on a time step too small is run again at trtol 2, then 1.
.csparam trtol = {trtol}
.control
set num_threads=1
set xtrtol = $&trtol
run
wrdata output.txt v(i) v(ib)
wrdata divider.txt v(xtop.fdiv) v(xtop.xmmd.p0) v(xtop.xmmd.p1) v(xtop.xmmd.p2) v(xtop.xmmd.p3)
wrdata filter.txt v(xtop.xlpf.c1) v(xtop.vcp) v(xtop.vtune) v(xtop.vlo) v(xtop.vhi)
eprint dp3 dp2 dp1 dp0 > moduli.txt
.endc
.end
