* cosim_smoke.cir: loop_logic in d_cosim from a 150 MHz clock
* ----------------------------------------------------------------------------

* Run from the repository root after python3 -m lanepll.cosim, because
* d_cosim looks for a relative library path in the working folder.

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vref     ref      0  pulse(0 1.2 0 150p 150p 3.1833n 6.6667n)
vreset   reset_n  0  pwl(0 0 20n 0 20.1n 1.2)

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
aref     [ref reset_n]  [dref dreset_n]  to_digital
alogic   [dref dreset_n]  [dp3 dp2 dp1 dp0]  logic
aout     [dp3 dp2 dp1 dp0]  [p3 p2 p1 p0]  to_analog

.model to_digital  adc_bridge  (in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model logic       d_cosim     (simulation="build/cosim/loop_logic.so" delay=10p)
.model to_analog   dac_bridge  (out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+                               t_rise=10p t_fall=10p)

* ----------------------------------------------------------------------------
* P as a number
* ----------------------------------------------------------------------------
bp       p  0  v = (8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0)) / 1.2

.option method=trap
.tran 10p 1u

* Mean P over 135 whole reference cycles, 32/3 within 0.01
.meas tran p_mean  avg v(p)  from=100n to=1000.0045n
.meas tran p_min   min v(p)  from=100n to=1u
.meas tran p_max   max v(p)  from=100n to=1u

.end
