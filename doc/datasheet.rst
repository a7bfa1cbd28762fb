=================
lanepll datasheet
=================

1 Description
=============

lanepll is a fractional-N charge-pump PLL on IHP SG13G2 that supplies I, Q, Ib and
Qb at 3.9 to 4.1 GHz from a 150 MHz reference, on 1.2 V ±5 % over −40 to 125 °C.
f_vco = N · 150 MHz with N from 26.0 to 27.33; a third-order MASH 1-1-1 on the
reference falling edge adds −3 to +4, so the multi-modulus divider (16 to 31) runs
on moduli 23 to 31. The loop bandwidth is 2 MHz.

The oscillator is a series-coupled quadrature LC VCO with two tail-less NMOS cores.
Each core is a cross-coupled pair on a centre-tapped coil returned to vdd, each
switching device in series (source side) with a coupling device whose gate is
driven by the other core's tank, and a filter coil from the common source to
ground. One coupling is crossed. The coupling gates see 75 ohm in series, which
gives the coupling path the phase lag that leaves only the I-first mode stable.
Each tank is tuned by an AC-coupled MOS varactor and a 4-bit binary bank.

2 Ports
=======

The top level (spice/lanepll.sp) has the ports below. The logic drives the
digital inputs at 0 and vdd.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 150 MHz reference, from a 50 ohm source
   * - i, ib, q, qb
     - out
     - Quadrature outputs, CML, each into 100 fF
   * - clk
     - out
     - Buffered reference for the logic
   * - p0..p3
     - in
     - Modulus bits P = N_k − 16, changed on the reference falling edge
   * - b0..b3
     - in
     - Band code; a bit high switches its capacitor in (code 0 is the highest band)
   * - bias_en, pump_en, preset
     - in
     - Bias enable, pump enable (pump output high impedance when low), filter preset to vmid
   * - ic0..ic2
     - in
     - Pump current, 50 uA a step (code 4 = 200 uA)
   * - above_hi, above_lo
     - out
     - Window comparators: vtune above vhi, vtune above vlo, at each rising clk
   * - vdd, vss
     - supply
     - 1.2 V ±5 %

3 Blocks
========

Every block is a hand-written subcircuit in spice/, one a file, with the reasons
for its sizes beside the devices. The power figures below are from the power
bench at tt in the CI run of commit edc92c8 (bench/power.cir, schematic), which
runs the whole IP in band 7 with the pump disabled and the modulus fixed at 27.
The oscillator ran at 3.953 GHz there, as band 7 of the repaired QVCO sits
below 4.0 GHz at that vtune. The blocks draw 47.84 mW in all, the logic not
included.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Power at tt
   * - coil, fcoil
     - Pi models of the kit's inductor2 geometry: 1.20 nH differential, Q 17 at 4 GHz; 0.6 nH filter coil
     - (passive)
   * - core, varactor, bank (qvco)
     - Series-coupled tail-less cores; 45 rfmode NMOS varactors a side behind RF MIMs with 2 Mohm gate resistors; 4-bit bank biased from the bit complements (an on switch's nodes at an eighth of vdd)
     - 33.52 mW
   * - outbuf, divbuf
     - CML buffers, AC-coupled from the tanks; a dummy divbuf loads the Q tank
     - 6.66 mW (two outbuf), 2.30 mW (two divbuf)
   * - div23cml, cml2cmos, div23tspc, retime (mmd)
     - Two CML 2/3 cells, converter, two TSPC 2/3 cells, four retime flops on fdiv
     - 4.37 mW
   * - refbuf, pfd
     - Two inverters; two kit sg13g2_dfrbp_1 flops with a transistor reset delay
     - 0.02 and 0.06 mW
   * - cp
     - Cascoded current-steering pump, 50 uA a code step, an offset sink of a tenth of each leg that follows the code, replica follower on the dump node
     - 0.60 mW
   * - lpf
     - R1 2.5 kohm, C1 200 pF, C2 5 pF, R3 2 kohm, C3 1 pF (rppd, cap_cmim), preset switches
     - (passive)
   * - vtcomp, bias
     - StrongARM comparators; constant-gm reference, ladder vlo, vmid, vhi (0.35, 0.50, 0.65 vdd), vbias (0.83 vdd)
     - 0.02 and 0.29 mW
   * - logic (rtl/)
     - Registers, sequencer, band search, MASH 1-1-1, lock detector, tracker ("lanepll logic")
     - not simulated

The loop-gain model (lanepll/loopgain.py) picks the pump code from the fitted
Kvco and holds at least 57.9 degrees of phase margin over 200 to 450 MHz/V at
every corner ("lanepll charge pump, loop filter and power").

4 Design choices
================

The choices that the requirement names are listed with the run that supports each.

.. list-table::
   :header-rows: 1

   * - Choice
     - Reason
     - Run
   * - NMOS-only cores, tail-less
     - Keeps the swing at 1.2 V: the tanks reach 2.2 V peak at tt, which also
       shows the cost (device stress, section 6)
     - vco bench, tt
   * - No switched inductor
     - The bank alone covers the range with margin at every corner, so the Q
       penalty of an inductor switch buys nothing
     - vco bench, f_min_ghz and f_max_ghz at tt, slow and fast
   * - Four-bit bank
     - Corners shift the range by about 5 %; sixteen bands keep at least 43 %
       overlap with the range covered at every corner
     - vco bench, overlap_min_pct at tt, slow and fast

5 Results
=========

The figures of the sign-off rows, at every corner and each with the run that made
it, are tabulated in the lanepll overview, section 2 (Results). All of them come from schematics;
nothing is extracted yet. The loop's two-run form and its bring-up are described
in "lanepll closed-loop bench", section 1.

6 Not met and not built
=======================

Every row that is not met and every part not built yet is listed with its reason in
signoff/pending, which CI prints. The main open points of this release are the
device stress of the tail-less cores (tank peaks above the 1.6 V junction rating,
with six recorded repair attempts in "VCO failures"), the bank layout, the logic's flow, the spur, phase-noise and jitter rows,
and the CI wall time (section 7).

7 CPU time
==========

The CPU time (user and system seconds) of each bench corner is given below.
The loop, model and div figures are those the benches printed in the CI run of
commit 758404c on a clean clone, with every bench corner of the spec check side
by side. The vco and start-up benches print no CPU time, so theirs come from the
runs of commit 955d9f3 with two ngspice processes at once, and the power figure
from a run at tt on the same day. The same ngspice run costs more CPU time in CI
than alone (the settling run at tt took 659 s there and 494 s in ``make loop``
at commit d6a43c4), so CI figures and hand figures should not be mixed.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - loop (fit, delay, settling, model step and three transistor runs)
     - 2,849
     - 2,527
     - 2,946
   * - model (block runs, open loop, cold starts, three 2 ms ramps)
     - 2,209
     - 2,615
     - 2,168
   * - div (bias, QVCO, delay and six or seven search runs)
     - 1,743
     - 1,441
     - 1,876
   * - vco
     - 464
     - 1,182
     - 456
   * - startup
     - 458
     - 420
     - 512
   * - power
     - 175
     - –
     - –
   * - logic (no corners)
     - 20
     - –
     - –

The whole CI run of commit 758404c took 71 min 45 s of wall time on 8 cores
(523 CPU minutes of user time), against 92 min 51 s for commit edc92c8. The
transistor runs of the loop bench now run at trtol 3 ("lanepll closed-loop
bench", section 3), which halved their CPU time alone (1,144 to 588 s for the
+0.5 ns step at tt), and the divider search runs in rounds ("lanepll
multi-modulus divider", section 8), which cut the faults check from 2,169 to
932 s. The spec check still took 3,305 s, against 3,335 s before. Its end was
set by the loop bench's serial chain (fit, delay run, five alignment runs, then
the settling run) at fast, which started after 11 minutes, when the start-up
bench at fast ended, and ran 44 minutes beside some twenty other ngspice
processes. The model benches started after 20 to 24 minutes and ended after 49
to 52. The faults check's pole was the faulted divider at slow (16 runs in four
rounds, 2,246 s of CPU). The run misses the 60-minute aim for CI (pending,
ci-wall-time).
