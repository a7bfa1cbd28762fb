* ----------------------------------------------------------------------------
* lanepll.sp: top level of the analog blocks
* ----------------------------------------------------------------------------
* Logic (modulator, band, enables) sits outside this level and drives p0..p3,
* b0..b3, bias_en, pump_en, preset and ic0..ic2 at 0 and vdd.

* ----------------------------------------------------------------------------
* Wire loads of the top level
* ----------------------------------------------------------------------------
* The benches that hold part of the top level take its wire loads from this
* subcircuit, with the nets they leave out on ground.
* The dummy divbuf on Q carries the divider's input load (about 45 fF a side)
* plus its wire, so that I and Q see equal loads.
.subckt wireloads clk ip in qp qn dvp dvn dqp dqn fdiv up dn upb dnb vcp vtune vbn vbias vlo vhi vmid presetb vss
xw01 clk   vss cparasitic c=20f
xw02 ip    vss cparasitic c=8f
xw03 in    vss cparasitic c=8f
xw04 qp    vss cparasitic c=8f
xw05 qn    vss cparasitic c=8f
xw06 dvp   vss cparasitic c=5f
xw07 dvn   vss cparasitic c=5f
xw08 dqp   vss cparasitic c=50f
xw09 dqn   vss cparasitic c=50f
xw10 fdiv  vss cparasitic c=10f
xw11 up    vss cparasitic c=5f
xw12 dn    vss cparasitic c=5f
xw13 upb   vss cparasitic c=5f
xw14 dnb   vss cparasitic c=5f
xw15 vcp   vss cparasitic c=30f
xw16 vtune vss cparasitic c=40f
xw17 vbn   vss cparasitic c=30f
xw18 vbias vss cparasitic c=20f
xw19 vlo   vss cparasitic c=10f
xw20 vhi   vss cparasitic c=10f
xw21 vmid  vss cparasitic c=10f
xw22 presetb vss cparasitic c=20f
.ends wireloads

.subckt lanepll ref i ib q qb clk p0 p1 p2 p3 b0 b1 b2 b3 bias_en pump_en preset
+ ic0 ic1 ic2 above_hi above_lo vdd vss

* ----------------------------------------------------------------------------
* Reference and bias
* ----------------------------------------------------------------------------
* The spare 20 uA sink of the bias block returns to vdd.
xrefbuf ref clk vdd vss refbuf
xbias   bias_en preset ibp vdd vlo vmid vhi vbias presetb vbn vdd vss bias

* ----------------------------------------------------------------------------
* Oscillator and buffers
* ----------------------------------------------------------------------------
xqvco   ip in qp qn vtune vbias presetb b0 b1 b2 b3 vdd vss qvco
xouti   ip in i ib vbn vdd vss outbuf
xoutq   qp qn q qb vbn vdd vss outbuf
xdivi   ip in dvp dvn vbn vdd vss divbuf
xdivq   qp qn dqp dqn vbn vdd vss divbuf

* ----------------------------------------------------------------------------
* Divider and detector
* ----------------------------------------------------------------------------
xmmd    dvp dvn p0 p1 p2 p3 fdiv vbn vdd vss mmd
xpfd    clk fdiv up dn upb dnb vdd vss pfd
xcp     up dn upb dnb pump_en ic0 ic1 ic2 vcp ibp vlo vdd vss cp
xlpf    vcp vtune preset vmid vss lpf

* ----------------------------------------------------------------------------
* Window comparators
* ----------------------------------------------------------------------------
xhi     vtune vhi clk above_hi vdd vss vtcomp
xlo     vtune vlo clk above_lo vdd vss vtcomp

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
xwires clk ip in qp qn dvp dvn dqp dqn fdiv up dn upb dnb vcp vtune vbn vbias vlo vhi vmid presetb vss wireloads

.ends lanepll
