* ----------------------------------------------------------------------------
* mmd.sp   multi-modulus divider, moduli 16 to 31
* ----------------------------------------------------------------------------

* Modulus latency: a code that reaches d0..d3 between fdiv rising edges k-1
* and k, and holds until fdiv falls after edge k, sets the cycle from edge
* k+1 to edge k+2 to 16 + P input periods.

.subckt mmd inp inn d0 d1 d2 d3 fdiv vbn vdd vss

* ---------------------------------------------------------------- 2/3 chain
xcell0 inp    inn    p0     fdiv   mod0   f0p    f0n    vbn    vdd    vss    div23cml
xconv  f0p    f0n    ck1    vdd    vss    cml2cmos
xcell1 ck1    p1     mod2   fdiv   ck2    vdd    vss    div23tspc
xcell2 ck2    p2     mod3   mod2   ck3    vdd    vss    div23tspc
xcell3 ck3    p3     vdd    mod3   ck4    vdd    vss    div23tspc

* ---------------------------------------------------------------- modulus retime
* The first TSPC cell's modout is the output, and it also clocks the retime
* flops, because it is the last CMOS modout in the chain to rise and fall.
xret0  d0     fdiv   p0     vdd    vss    retime
xret1  d1     fdiv   p1     vdd    vss    retime
xret2  d2     fdiv   p2     vdd    vss    retime
xret3  d3     fdiv   p3     vdd    vss    retime

* ---------------------------------------------------------------- wire loads
xw1    f0p    vss    cparasitic c=5f
xw2    f0n    vss    cparasitic c=5f
xw3    mod0   vss    cparasitic c=2f
xw4    ck1    vss    cparasitic c=5f
xw5    ck2    vss    cparasitic c=3f
xw6    ck3    vss    cparasitic c=3f
xw7    ck4    vss    cparasitic c=2f
xw8    mod2   vss    cparasitic c=3f
xw9    mod3   vss    cparasitic c=3f
xw10   fdiv   vss    cparasitic c=5f
xw11   p0     vss    cparasitic c=5f
xw12   p1     vss    cparasitic c=5f
xw13   p2     vss    cparasitic c=5f
xw14   p3     vss    cparasitic c=5f

.ends mmd
