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
2 Mohm resistor with its 5 pF adds a second pole near 16 kHz. The gates then
settle with a time constant of about 10 us after power-up.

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
20 kohm resistors. Supply ripple reaches the gates at 0.83 of its value through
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
