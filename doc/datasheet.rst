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
for its sizes beside the devices. The supply currents below are schematic figures
at tt. The QVCO and buffer currents are the range over the 80 points (16 bands, five
vtune values) of the vco bench (lanepll/vco.py, its CSV of band, vtune, frequency
and currents) in the CI run of this release (commit bd88c2f). The pump and detector currents are
from bench/pump.cir, and the divider, reference buffer, comparator and bias
currents from scratch testbenches that are not part of the project, all taken
while each block was designed and not rerun after the last changes. No power row
is built yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Supply at tt
   * - coil, fcoil
     - Pi models of the kit's inductor2 geometry: 1.20 nH differential, Q 17 at 4 GHz; 0.6 nH filter coil
     - (passive)
   * - core, varactor, bank (qvco)
     - Series-coupled tail-less cores; 45 rfmode NMOS varactors a side behind 4.5 pF; 4-bit bank
     - 29.7 to 33.3 mA with bias
   * - outbuf, divbuf
     - CML buffers, AC-coupled from the tanks; a dummy divbuf loads the Q tank
     - 7.0 to 7.4 mA for four
   * - div23cml, cml2cmos, div23tspc, retime (mmd)
     - CML 2/3, converter, three TSPC 2/3 cells, four retime flops on the falling edge of fdiv
     - 1.97 mA at 4.0 GHz
   * - refbuf
     - Two inverters; 93 ps delay, 31 ps edges into 20 fF
     - 13 uA
   * - pfd
     - Two kit sg13g2_dfrbp_1 flops, reset delayed about 158 ps by transistor inverters
     - 60 uA at 150 MHz
   * - cp
     - Cascoded current-steering pump, 50 uA a code step, 20 uA offset sink, replica follower on the dump node, en folded into the switch gates
     - 464 uA
   * - lpf
     - R1 7.01 kohm, C1 80 pF, C2 2 pF, R3 10 kohm, C3 1 pF (rppd, cap_cmim), preset switches
     - (passive)
   * - vtcomp
     - StrongARM latch with input filters and SR latch
     - 8 to 10 uA
   * - bias
     - Constant-gm reference with start-up; vbn for 100 uA units, 20 uA to the pump, ladder vlo, vmid, vhi (0.35, 0.50, 0.65 vdd) and vbias (0.83 vdd)
     - 221 uA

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
     - Corners shift the range by about 5 %; sixteen bands keep at least 55 %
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
device stress of the tail-less cores at tt and fast (tank peaks above the 1.6 V
junction rating), the QVCO current (30 to 33 mA at tt against the 12 mW budget;
the power row itself is not built yet), the rest of the logic, the phase-domain
model, the bank layout and the logic's flow.
