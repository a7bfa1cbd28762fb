switched bank alone: one LSB step and the on-state Q at the tank frequency
* ----------------------------------------------------------------------------
* bank.cir: bank admittance at the tank frequency
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

.param freq = 4g
.csparam freq = {freq}

* ----------------------------------------------------------------------------
* Three banks at bands 0, 1 and 15
* ----------------------------------------------------------------------------
* The tank nodes sit at vdd as through the coil's centre tap and are driven
* differentially with 1 V in all. The band bits and their complements are
* held at the rails, as the logic and the complement inverters hold them.
vdd    vdd   0    {vdd}
vhigh  high  0    {vdd}

va0    a0    vdd  dc 0 ac 0.5
vb0    b0    vdd  dc 0 ac 0.5 180
xband0  a0  b0  0    0    0    0    high high high high 0 bank

va1    a1    vdd  dc 0 ac 0.5
vb1    b1    vdd  dc 0 ac 0.5 180
xband1  a1  b1  high 0    0    0    0    high high high 0 bank

va15   a15   vdd  dc 0 ac 0.5
vb15   b15   vdd  dc 0 ac 0.5 180
xband15 a15 b15 high high high high 0    0    0    0    0 bank

* ----------------------------------------------------------------------------
* Differential admittance
* ----------------------------------------------------------------------------
.control
set num_threads=1
ac lin 1 $&freq $&freq
let omega    = 2*pi*frequency
let c0       = imag(-i(va0))/omega
let c1       = imag(-i(va1))/omega
let c15      = imag(-i(va15))/omega
let step_ff  = real(c1 - c0)*1e15
let range_ff = real(c15 - c0)*1e15
let q_on     = imag(-i(va15))/real(-i(va15))
print step_ff range_ff q_on
.endc
.end
