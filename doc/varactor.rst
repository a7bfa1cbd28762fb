=====================
lanepll QVCO varactor
=====================

1 Design
========

Each tank is tuned by a pair of inversion-mode MOS varactors. Every device is
an sg13_lv_nmos in the kit's RF mode (rfmode=1) with source and drain tied to
vtune and the body on vss. The gate of each device is AC-coupled to one tank
node through a cap_rfcmim and is held at vbias through a 2 Mohm rhigh. The gate
therefore sits at vbias while the tank stays at vdd, and the device sees
Vgs = vbias - vtune. A higher vtune leaves less inversion charge, so the
capacitance falls and Kvco is positive.

The kit's RF model places a fixed gate resistance (rgo of 40 ohm) in every
instance whatever its width. A single wide device (w=240u, ng=120) loaded the
tank with about 200 ohm at Vlo. The varactor is therefore built as 45 parallel
devices of w=4u, l=0.25u, ng=2 (m=45), which raises the parallel resistance of
the tank with varactor and bank from 210 ohm to about 2 kohm at Vlo.

A hold branch beside each gate resistor brings the gate to vbias within
about 0.1 us while the logic holds preset high (section 2.1). Its switch
cannot sit at the gate itself. In the vco bench the gate swings by 0.36 to
0.67 V around vbias at slow and by 1.05 to 1.09 V at fast, with peaks up
to 2.12 V, so a PMOS there would conduct on the peaks and an NMOS cannot
pass 1 V. The branch therefore runs through 20 kohm to a node bypassed to
vss by 150 fF, which keeps 4 to 9 mV of the swing at slow and 24 to 26 mV
at fast, and the PMOS switch connects that node to vbias.

The ports of the varactor are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - a, b
     - Tank nodes
   * - vtune
     - Tuning voltage, on source and drain of every device
   * - vbias
     - Gate bias from the bias block
   * - presetb
     - Hold switch drive from the bias block, low while preset is high
   * - vdd
     - N-well of the hold switches
   * - vss
     - Body of the varactors, substrate of the passives

The cells of the varactor are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Instance
     - Device
     - Reason
   * - xca, xcb
     - cap_rfcmim 55 um x 55 um (4.5 pF), bottom plate on the gate
     - AC coupling, about 5 times the device's Cmax, with the RF MIM's loss
   * - xra, xrb
     - rhigh w=0.5u l=620u (2 Mohm at 27 C)
     - gate bias, its noise under the phase-noise limit (section 3)
   * - xmva, xmvb
     - sg13_lv_nmos w=4u l=0.25u ng=2 m=45, rfmode=1
     - tuning capacitance, many instances for Q
   * - xrha, xrhb
     - rhigh w=0.5u l=6.8u (20 kohm)
     - hold branch, settles the gate with about 0.1 us
   * - xcha, xchb
     - cap_cmim 10 um x 10 um (150 fF)
     - keeps the gate's RF off the hold switch
   * - xsha, xshb
     - sg13_lv_pmos w=2u l=0.13u, n-well on vdd
     - hold switch, about 2 kohm on

2 Bias
======

The bias block makes vbias from its resistor ladder as a fixed fraction of
vdd. The varactor needs vbias = 0.83 vdd. This puts the steep part of the
large-signal C-V curve inside the tuning window (Vlo = 0.35 vdd to
Vhi = 0.65 vdd) at every corner, because both the window and vbias follow
vdd and the device threshold moves by less than the window width.

The tap of the ladder reaches vbias through a 1 Mohm rhigh with 1.6 pF of
MIM to vss, a pole near 100 kHz. Supply ripple and the tap's own noise would
otherwise reach all four varactor gates alike, at the full Kvco. Each gate's
2 Mohm resistor with its 5 pF adds a second pole near 16 kHz.

2.1 Start
---------

The ladder is off while the logic is in reset, so the gates, vbias and the
loop filter start from vss when bias_en rises. Through the two filters alone
the gates need about 190 us to come within 2 mV of their final value (the
design review, finding M1), while the band search starts after the bias wait
and counts the oscillator at once. The bias block therefore holds every
bias of the varactors at its final value while the logic holds preset high
(the BIAS, SEARCH and STOP states). It inverts preset into presetb, which
drives three sets of switches:

- a PMOS across the 1 Mohm vbias filter (xvbsw, w=4u), which leaves the
  ladder tap's 5.6 kohm to charge vbias and the four gate branches,
- the hold branch of every varactor gate (section 1),
- a divider of two 1.6 kohm rppd resistors on vmid, with a PMOS header and
  an NMOS footer, which the filter's preset switches need. Behind the
  ladder's own 10 kohm tap, the 200 pF of C1 would bring vtune within 2 mV
  of vmid only 12 us after the enable. The divider draws 0.37 mA (tt) while
  preset is high and nothing otherwise, and it holds vmid within 0.5 mV of
  the ladder's value at tt and slow and 1.3 mV above it at fast.

The bias wait of the sequencer (BIAS_CYCLES in rtl/lanepll_logic.sv, equal
to the default in rtl/sequencer.sv) is sized from the biasstart bench
(bench/biasstart.cir, lanepll/biasstart.py). The bench holds the bias block,
the loop filter and both varactor pairs, with the tank nodes at vdd as the
coils' centre taps hold them and vtune held at vmid through the filter's
preset, as in the top level. It starts from the operating point with the
enable low, which is the discharged state after a long reset, and raises
bias_en and preset together through 1 kohm with a 100 ps edge. A node has
settled once it stays within 2 mV of its value at the end of the 40 us run.
That end counts as final only if no node moves by 0.2 mV or more over the
last quarter of the run, which every corner met with under 0.002 mV. The
bench writes the four gates and vbias to gates.txt, with time zero at the
edge of bias_en, in the column order v(xvari.ga), v(xvari.gb), v(xvarq.ga),
v(xvarq.gb), v(vbias).

A second run of the same deck releases preset 5 us after the enable and
goes on for 300 us. The release step is the largest change of any gate
1 us after preset falls, from the switches' charge, and the release drift
is its change at the end of the run. The drift comes from the varactors'
own gate current, about 1 nA a gate, which flows through 20 kohm while the
switches are on and through the 2 Mohm resistor and the shared 1 Mohm once
they are off, so the gates end 5 to 6 mV below their value in the search.
At 350 MHz/V that is about 2 MHz, which the loop takes up within the tuning
window.

The results are listed below (`signoff sim signoff/lanepll.toml biasstart
--corner C`, working tree of 2026-12-23, schematic, BIAS_CYCLES = 450).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Gates and vbias settled (us)
     - vtune settled (us)
     - Bias wait (us)
     - Margin (us)
     - Release step (mV)
     - Release drift (mV)
   * - tt
     - 1.601
     - 1.204
     - 3.000
     - 1.399
     - +0.33
     - −6.03
   * - slow
     - 1.926
     - 1.635
     - 3.000
     - 1.074
     - +0.27
     - −5.13
   * - fast
     - 1.264
     - 0.889
     - 3.000
     - 1.736
     - +0.42
     - −5.80

The gates settle last at every corner. BIAS_CYCLES is 450 (3 us), which is
the slow corner's settling time with half of it again as margin, rounded up
to a whole microsecond. Each corner took about 11 s of CPU time for both
runs. The row bias_wait of the sign-off configuration takes the margin
column, with a minimum of 0 us. Its planted case
(tests/faults/bias_hold_switch_narrow.patch) draws the vbias switch 0.5 um
by 1 um. The biasstart deck run by hand on a patched copy gave margins of
−3.87 us (tt), −7.07 us (slow) and −1.73 us (fast), and the sign-off run of
that fault was not made here.

2.2 Other benches
-----------------

Decks that model no logic hold preset low, so the hold switches are off
and the preset divider draws nothing. The table below compares the figures
of the vco, startup and power benches with the hold switches in place
(`signoff sim signoff/lanepll.toml BENCH --corner C`, working tree of
2026-12-23, schematic) against the CI run of commit 0046b0d, given in
brackets. The power bench was run at tt only.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (bench)
     - tt
     - slow
     - fast
   * - f_min_ghz (vco)
     - 3.5783 (3.5785)
     - 3.4327 (3.4333)
     - 3.6939 (3.6940)
   * - f_max_ghz (vco)
     - 4.3586 (4.3587)
     - 4.2793 (4.2796)
     - 4.4312 (4.4313)
   * - overlap_min_pct (vco)
     - 43.27 (43.15)
     - 51.57 (51.34)
     - 46.57 (46.47)
   * - soa_margin_v (vco)
     - −0.6289 (−0.6312)
     - −0.2391 (−0.2429)
     - −0.9165 (−0.9190)
   * - q_lag_min_deg (startup)
     - 89.19 (90.00)
     - 89.17 (89.77)
     - 89.28 (90.01)
   * - total_mw (power)
     - 48.03 (47.95)
     - –
     - –

The range moved by under 1 MHz and the stress margin by under 4 mV at every
corner. The div bench at tt gave margin_pct 35.00 (35.00), and the pump
bench at tt ran to its end. The loop and model benches were not run with
the hold switches. The start-up bench's eight mismatch cases draw other samples,
because the netlist now holds more devices ahead of the bank and the cores.
Its two nominal cases still read 90.0 degrees at tt. The Q-first case at
band 0, vhi and seed 6, run alone at tt, gives 90.18 degrees on the netlist
before the change, 89.19 degrees after it and 89.98 degrees after it with
nominal models. The CPU time of the ngspice runs was 544 s (tt), 1,224 s
(slow) and 541 s (fast) for the vco bench and 596 s (tt) and 608 s (fast)
for the startup bench.

The vco bench's stress walk covers the hold switches with their switch off.
Their worst pair is drain-bulk at 0.244 V (tt), 0.216 V (slow) and 0.271 V
(fast), which leaves at least 1.33 V of margin, while the row's worst pair
is the drain-bulk junction of a core device. During the band search the
switch is on, with its gate at 0 V and its n-well at vdd. Its gate-bulk
voltage is then vdd (1.26 V at fast) and its gate-source and gate-drain
voltages are vbias with at most 26 mV of ripple, under 1.07 V, all within
the 1.6 V rating. The bias block's switches and the preset divider see DC
voltages no larger than vdd. The hold switches therefore add nothing to
the device_stress row, which stays unmet because of the tank peaks.

3 Bias noise
============

The figures in this section are a hand estimate, not a simulation. Each
gate resistor's noise current, 4kT/R, flows into the gate node, whose
capacitance is taken as the coupling MIM alone at its low corner (4.1 pF), so
the estimate errs on the high side. Above the node's corner near 16 kHz the
noise voltage at 1 MHz is then the current divided by 2 pi f C. One gate moves
one of the four varactors, which is taken as a quarter of the measured Kvco,
and the four gates are uncorrelated. The single-sideband phase noise is the
frequency noise over 2 fm squared. The vbias filter's 1 Mohm reaches all four
gates alike through both poles and adds under −140 dBc/Hz at every corner.

The table below uses the largest Kvco that the vco bench measured at vlo at
each corner (band 0, commit 955d9f3) and the resistance of the kit's rhigh at
the corner's sheet resistance and temperature.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 17 17

   * - Corner
     - Kvco (MHz/V)
     - Gate resistor
     - Temperature
     - Noise at a gate (nV/rtHz)
     - L at 1 MHz (dBc/Hz)
   * - tt
     - 293
     - 2.0 Mohm
     - 27 C
     - 3.5
     - −128.6
   * - slow
     - 405
     - 2.0 Mohm
     - 125 C
     - 4.1
     - −124.6
   * - fast
     - 263
     - 1.75 Mohm
     - −40 C
     - 3.3
     - −130.0

Every corner is at least 10 dB under the −112 dBc/Hz limit, with 2.6 dB to
spare at slow. The same estimate gives −111.6 dBc/Hz at slow for the earlier
20 kohm resistors.

The hold branches add to the table above by the same method. With its
switch off, a branch is its 20 kohm in series with 150 fF, whose impedance
at 1 MHz is about 1 Mohm. The resistor's noise voltage therefore drives a
noise current of about 17 fA/rtHz into the gate (tt), while the 150 fF
adds to the gate node and lowers the 2 Mohm's share by about 4 %. The off
switch sits with both ends at the gate's bias, so its channel carries no
current. Its drain junction to the n-well leaks 36 fA at tt and 82 pA at
slow (an operating point of one varactor pair at each corner), which raises
the gate by 0.16 mV at slow through the 2 Mohm and adds a shot noise of
5 fA/rtHz. The varactors' own gate current (1 nA a gate) is of the same
order as the branch's noise current and is not counted here, as before.
The totals are listed below, with the branch's 20 kohm and 150 fF taken at
the corner's sheet resistance and cap corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Branch at a gate (nV/rtHz)
     - Switch leakage at a gate (nV/rtHz)
     - Total at a gate (nV/rtHz)
     - L at 1 MHz (dBc/Hz)
   * - tt
     - 0.64
     - under 0.01
     - 3.47
     - −128.7
   * - slow
     - 0.81
     - 0.19
     - 4.02
     - −124.8
   * - fast
     - 0.48
     - under 0.01
     - 3.23
     - −130.2

The hold branches move every corner by less than 0.2 dB, and the estimate
falls slightly because the branch's 150 fF lowers the 2 Mohm's share by
more than the branch adds. With the switch on, during the band search, the
gates see the ladder tap's noise through 20 kohm, which the search's count
averages. Supply ripple reaches the gates at 0.83 of its value through
both poles, which leaves about 0.7 MHz/V at 1 MHz at slow against about
340 MHz/V without them.

4 Measured tuning
=================

The figures below come from lanepll/vco.py (schematic, first cut) with the
full QVCO, its buffers and the bias block, with vbias at 0.83 vdd. Kvco is
the slope between Vlo and Vhi of the band that holds 4.0 GHz.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 17 17

   * - Corner
     - Band for 4.0 GHz
     - vtune (V)
     - Kvco (MHz/V)
     - Slope Vlo to Vmid (MHz/V)
     - Slope Vmid to Vhi (MHz/V)
   * - tt
     - 7
     - 0.62
     - 328
     - 325
     - 331
   * - slow
     - 6
     - 0.53
     - 495
     - 538
     - 451
   * - fast
     - 7
     - 0.53
     - 269
     - 268
     - 270

Kvco falls from band 0 to band 15 because the varactor is a smaller share of
the tank capacitance as bank bits are switched in (tt: 526 MHz/V at band 0,
202 MHz/V at band 15).

5 The kit's accumulation varactor
=================================

The kit's accumulation device, sg13_hv_svaricap, would be the natural choice.
The testbench bench/svaricap_hot.cir drives a pair of svaricap gates with a
4 GHz differential sine at 125 C. Its transient stops at the initial time
point (0 s, one data row) with the message "Timestep too small; initial
timepoint: trouble with xvar:dsubw-instance d.xvar.dsubw". The same deck at
27 C runs to its 2 ns end (1008 points). The device cannot be simulated at the
hot end of the range, so the lv NMOS in RF mode stands in until the kit's model
can serve.
