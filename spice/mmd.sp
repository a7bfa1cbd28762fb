* ----------------------------------------------------------------------------
* mmd.sp   multi-modulus divider, moduli 16 to 31
* ----------------------------------------------------------------------------

* Modulus latency: a code that is on d0..d3 when fdiv falls after rising
* edge k sets the cycle from edge k+1 to edge k+2 to 16 + P input periods.
* fdiv stays high for about 4.5 input periods (5 at slow), so a code that
* follows edge k by less than that counts from edge k+1.

.subckt mmd inp inn d0 d1 d2 d3 fdiv vbn vdd vss

* ---------------------------------------------------------------- 2/3 chain
* Two CML cells come first, so the modulus loop of the input cell holds only
* CML latches, and the converter and TSPC delay fall in the loop of the
* second cell, which runs at half the input rate.
xcell0 inp    inn    p0     mod1p  mod1n  mod0p  mod0n  f0p    f0n    vck0   vbn    vdd    vss    div23cml
xcell1 f0p    f0n    p1     fdiv   vck1   mod1p  mod1n  f1p    f1n    vck1   vbn    vdd    vss    div23cml
xconv  f1p    f1n    ck2    vdd    vss    cml2cmos
xcell2 ck2    p2     mod3   fdiv   ck3    vdd    vss    div23tspc
xcell3 ck3    p3     vdd    mod3   ck4    vdd    vss    div23tspc

* ---------------------------------------------------------------- modulus retime
* The first TSPC cell's modout is the output, and it also clocks the retime
* flops, because it is the last CMOS modout in the chain to rise and fall.
xret0  d0     fdiv   p0     vdd    vss    retime
xret1  d1     fdiv   p1     vdd    vss    retime
xret2  d2     fdiv   p2     vdd    vss    retime
xret3  d3     fdiv   p3     vdd    vss    retime

* ---------------------------------------------------------------- wire loads
xw1    f0p    vss    cparasitic c={cw_cellout}
xw2    f0n    vss    cparasitic c={cw_cellout}
xw3    mod1p  vss    cparasitic c=3f
xw4    mod1n  vss    cparasitic c=3f
xw5    f1p    vss    cparasitic c=5f
xw6    f1n    vss    cparasitic c=5f
xw7    ck2    vss    cparasitic c=5f
xw8    ck3    vss    cparasitic c=3f
xw9    ck4    vss    cparasitic c=2f
xw10   mod3   vss    cparasitic c=3f
xw11   fdiv   vss    cparasitic c=5f
xw12   p0     vss    cparasitic c=5f
xw13   p1     vss    cparasitic c=5f
xw14   p2     vss    cparasitic c=5f
xw15   p3     vss    cparasitic c=5f
xw16   mod0p  vss    cparasitic c=2f

.ends mmd
