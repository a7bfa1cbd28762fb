=============================================
lanepll charge pump, loop filter and power
=============================================

1 Charge pump
=============

1.1 Design
----------

The pump (spice/cp.sp) is a cascoded current-steering pump with three binary
legs of 50, 100 and 200 uA, so a code of 1 to 7 gives 50 to 350 uA. The legs
take their bias from the bias block's 20 uA through one reference, the
steering switches sit above the cascodes, and a replica follower holds the
dump node at the output voltage. With en low every current is steered to dump
and the output is high impedance.

Each leg has an offset sink of a tenth of its own size on the leg's gate, so
the offset current is 10 % of Icp at every code and the locked detector sits
at Ioff/Icp of a reference period, 0.67 ns nominal. That is beyond the
modulator's swing of +-0.42 ns, so the detector never crosses zero phase and
the up/down mismatch does not fold the modulator's noise into the band. A
source of the same size on each leg returns the offset charge to dump, so the
replica follower carries no mean current in lock.

1.2 Pump bench
--------------

bench/pump.cir is a deck bench (``pump`` in the sign-off configuration, run
by hand with ``make deck BENCH=pump``). It holds nine copies of detector,
pump, bias and filter, three at each of vlo - 50 mV, vmid and vhi + 50 mV,
with the divider 1 ns late, in phase and 1 ns early against a reference fed
through 50 ohm with 150 ps edges. Each vcp is held by 10 nF. Because the
detector's pulse widths move by a few picoseconds between copies, the up and
down currents are solved from the three charges and the measured widths of
each copy. The code is the deck parameter ``code`` (default 4), so a command
bench can call ``sim.bench("pump", folder, {"code": code}, ...)`` for each
code it needs. The figures it prints are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - icp_up_ua, icp_dn_ua
     - Up and down current at vmid (uA)
   * - mismatch_lo_pct, mismatch_mid_pct, mismatch_hi_pct
     - 2 (Iup - Idn)/(Iup + Idn) at vlo - 50 mV, vmid and vhi + 50 mV (%)
   * - icp_up_ua_lo, icp_dn_ua_lo, icp_up_ua_hi, icp_dn_ua_hi
     - Currents at the two ends of the window (uA)
   * - offset_ua, offset_ratio_pct
     - Offset current at vmid (uA) and its share of Icp (%)
   * - lock_offset_ns
     - Ioff/Icp of a reference period (ns)
   * - pfd_min_pulse_ps
     - Mean up and down pulse width at zero phase error (ps)
   * - cp_supply_ua, pfd_supply_ua
     - Supply current of one pump and one detector (uA)

1.3 Results
-----------

The table below gives the pump bench's figures on the schematic, from
``signoff sim signoff/lanepll.toml pump --corner C --at code=N`` on
2026-12-22, with the netlists of commit 1cfc94a. The held window is
vlo - 50 mV to vhi + 50 mV of the corner's supply. CPU time is the user time of
the signoff command, which is almost all ngspice.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Icp up (uA)
     - Icp down (uA)
     - Mismatch at vlo - 50 mV (%)
     - Mismatch at vmid (%)
     - Mismatch at vhi + 50 mV (%)
     - Offset (uA)
     - Offset share (%)
     - Lock offset (ns)
     - CPU (s)
   * - tt
     - 4
     - 203.0
     - 202.0
     - 0.59
     - 0.48
     - 1.21
     - 22.1
     - 10.9
     - 0.726
     - 221
   * - tt
     - 5
     - 251.9
     - 249.7
     - 0.73
     - 0.84
     - 1.27
     - 27.7
     - 11.1
     - 0.734
     - 194
   * - tt
     - 6
     - 299.3
     - 296.9
     - 0.78
     - 0.79
     - 1.13
     - 33.2
     - 11.1
     - 0.739
     - 197
   * - tt
     - 7
     - 345.7
     - 343.3
     - 0.76
     - 0.71
     - 0.88
     - 38.6
     - 11.2
     - 0.745
     - 226
   * - slow
     - 4
     - 249.7
     - 249.2
     - -0.52
     - 0.20
     - 1.04
     - 29.0
     - 11.6
     - 0.775
     - 162
   * - slow
     - 5
     - 309.9
     - 307.9
     - 0.30
     - 0.67
     - 1.34
     - 36.1
     - 11.7
     - 0.777
     - 161
   * - slow
     - 6
     - 369.0
     - 365.4
     - 1.03
     - 0.99
     - 1.41
     - 43.1
     - 11.7
     - 0.778
     - 167
   * - slow
     - 7
     - 427.1
     - 421.4
     - 1.78
     - 1.34
     - 1.49
     - 49.9
     - 11.8
     - 0.780
     - 201
   * - fast
     - 4
     - 187.4
     - 184.1
     - 0.27
     - 1.77
     - 1.57
     - 19.5
     - 10.5
     - 0.693
     - 192
   * - fast
     - 5
     - 231.8
     - 228.3
     - 0.27
     - 1.53
     - 1.32
     - 24.4
     - 10.6
     - 0.703
     - 191
   * - fast
     - 6
     - 275.2
     - 271.7
     - 0.22
     - 1.27
     - 1.17
     - 29.3
     - 10.7
     - 0.711
     - 191
   * - fast
     - 7
     - 317.1
     - 314.9
     - 0.09
     - 0.69
     - 0.89
     - 34.2
     - 10.8
     - 0.718
     - 216

Up/down match is within the 2 % budget from vlo - 50 mV to vhi + 50 mV at
every corner for codes 4 to 7, the codes that the rule of section 2.2 picks
over 200 to 450 MHz/V. The worst case is 1.78 % (slow, code 7, vlo - 50 mV).
Codes 1 to 3 were not run. The offset is 10.5 to 11.8 % of Icp, a little above
the tenth set by the device sizes, so the lock offset is 0.69 to 0.78 ns. Icp
follows the bias block's current over the corners, about 23 % above nominal at
slow and 7 to 10 % below at fast.

2 Loop filter and loop gain
===========================

2.1 Filter
----------

The filter (spice/lpf.sp) is third order, with R1 and C1 for the zero, C2 for
the ripple pole, and R3 into C3 with the two varactors' load on vtune. Its values
below are read from the netlist's device sizes with the kit's sheet
resistance, end resistance, temperature coefficients and MIM density of each
corner (lanepll/loopgain.py, ``filter_values``). At tt the impedance and the
vtune transfer computed from them agree with an ngspice AC run of the filter
netlist (bench/lpf.cir) within 1 % from 100 kHz to 20 MHz
(tests/test_loopgain.py).

.. list-table::
   :header-rows: 1

   * - Element
     - tt
     - slow
     - fast
   * - R1 (kohm)
     - 2.50
     - 2.80
     - 2.23
   * - C1 (pF)
     - 199.8
     - 219.7
     - 179.8
   * - C2 (pF)
     - 4.99
     - 5.49
     - 4.49
   * - R3 (kohm)
     - 2.00
     - 2.24
     - 1.79
   * - C3 (pF), own capacitor
     - 1.00
     - 1.10
     - 0.90

The varactors' load on vtune is 1.12 pF at vhi and 2.96 pF at vlo (bench/lpf.cir
at tt, the QVCO at rest in band 7, small signal at the operating point). The
oscillating tank averages the C-V curve over its swing, so this is an estimate
of the load in lock. The model adds 40 fF of wire (spice/lanepll.sp) and
evaluates every case at both loads, taking the worse.

2.2 Model
---------

The open-loop gain is

   G(s) = Icp Kvco Z(s) H3(s) / (N s)

with the detector's Icp/2pi A/rad and the oscillator's 2pi Kvco/s rad/V, whose
2pi cancel (Kvco in Hz/V). Z(s) is the pump-side impedance
(R1 + 1/sC1) || 1/sC2 || (R3 + 1/sC3'), H3(s) = 1/(1 + s R3 C3') is the vtune
transfer, C3' is C3 with the varactor and wire load, and N = 26 2/3. The phase
margin is 180 deg plus the phase of G at its unity-gain crossover, and the
peaking is the largest gain of G/(1 + G) from 1 kHz to 1 GHz. The tests hold
the second-order case to its closed forms (crossover, atan(wc R1 C1) and the
peaking of the loop with a zero) and a light R3 C3 to atan(wc R3 C3) at an
unchanged crossover.

A loop bench can call the three functions of lanepll/loopgain.py listed below.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - pump_code(kvco)
     - Code 1 to 7 whose Icp Kvco lies nearest 1e5 A Hz/V (250 uA at 400 MHz/V) on a log scale
   * - lock_offset(code)
     - Nominal lock offset in seconds, 0.1 of a reference period at every code
   * - margins(kvco, code, corner, icp)
     - Phase margin (deg) and peaking (dB) at the corner's filter values, the worse of the two varactor loads; icp defaults to the code's current at the corner

The code's current at a corner is the mean of the up and down currents that the
pump bench measured at that corner and code (section 1.3). Codes 1 to 3, which
the rule does not pick over 200 to 450 MHz/V, scale from code 4. A measured Icp
can be passed instead.

2.3 Margin over the oscillator gain
-----------------------------------

The table below is generated by ``python3 -m lanepll.loopgain`` into
doc/tables/loop_margins.csv (model, from the schematic's filter values). It
covers 200 to 450 MHz/V at each corner with the code rule. The crossover and
bandwidth columns span the two varactor loads.

.. csv-table::
   :file: tables/loop_margins.csv
   :header-rows: 1

The least margin is 57.9 deg (fast, 200 MHz/V, code 7), against the 55 deg
budget. The closed-loop -3 dB bandwidth is 1.5 to 2.4 MHz at tt, 2.0 to 3.3
MHz at slow and 1.3 to 1.9 MHz at fast. The largest peaking is 2.4 dB (fast,
200 MHz/V). At the first loop's fitted gains (291, 395 and 239 MHz/V at tt,
slow and fast) the rule gives codes 7, 5 and 7 and margins of 62.6, 59.6 and
59.7 deg.

2.4 Attempts
------------

Each attempt below was checked over 200 to 450 MHz/V, the three corners' R
and C and both varactor loads. The two grid searches were scratch scripts that
are not kept in the project. They ran the same equations on a fixed grid of
3000 frequencies, the first with the nominal code current at every corner and
the second with the pump bench's code-4 current at tt and slow and 0.85 times
nominal at fast (before its pump run). The chosen filter's figure is from the
margin table above.

.. list-table::
   :header-rows: 1

   * - Filter and rule
     - Least margin
     - Note
   * - R1 7 kohm, C1 80 pF, C2 2 pF, R3 10 kohm, C3 1 pF; Icp Kvco at 200 uA times 250 MHz/V
     - 29.8 deg (slow, 375 MHz/V, code 3, load at vlo)
     - First loop; the varactor load of up to 3 pF was not counted
   * - Grid of R1 3 to 10 kohm, C1 60 to 150 pF, C2 1 to 8 pF, R3 1 to 15 kohm, C3 0 to 3 pF and Icp Kvco 3e4 to 1e5 A Hz/V, with the ripple transimpedance at 150 MHz no higher than the first filter's
     - 55.1 deg, crossover near 0.9 MHz
     - Too narrow a loop for a 2 MHz bandwidth
   * - Grid of R1 2 to 5 kohm, C1 100 to 200 pF, C2 2 to 10 pF, R3 1 to 5 kohm, C3 0 to 2 pF and Icp Kvco 6e4 to 1.4e5 A Hz/V, with up to twice the first filter's ripple transimpedance
     - 57.9 deg (chosen: R1 2.5 kohm, C1 200 pF, C2 5 pF, R3 2 kohm, C3 1 pF)
     - Crossover 0.9 to 2.1 MHz over every case

The chosen filter has 5.6 to 5.8 dB more transimpedance at 150 MHz than the
first one, and the offset current at code 7 is 39 uA at tt against 20 uA
before. Both raise the reference spur, whose row is judged by the spur bench.
C1 is 200 pF of MIM (about 0.13 mm2).

3 Power
=======

bench/power.cir is the deck bench ``power`` (every leaf block in its cell
list). It instantiates the blocks of spice/lanepll.sp with each block's vdd pin
on its own 0 V source, so that every block's current is measured in place.
tests/test_power.py checks that every instance and wire load of lanepll.sp
appears in the deck with the same nets. The reference comes from a 50 ohm
source with 150 ps edges, the outputs drive 100 fF each, and the modulus bits
(27), band (7), pump code (4) and enables are sources at 0 and vdd. The pump is
disabled so that vtune stays near its preset, and a current-steering pump draws
the same supply current as in lock. The logic's power is not included. The
run lasts five reference periods (33.3 ns), and the figures are means over the
last two, with the two before them printed as a settling check.

The table below gives the run of ``signoff sim signoff/lanepll.toml power
--corner tt`` on 2026-12-22 with the netlists of commit 1cfc94a (schematic). The oscillator ran at 3.989 GHz with
vtune at 0.694 V. The two periods before gave 51.06 mW. The command took 139 s
of CPU time.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - qvco
     - 38.87
   * - outbuf, two
     - 6.51
   * - mmd
     - 2.39
   * - divbuf, two
     - 2.26
   * - cp
     - 0.60
   * - bias
     - 0.30
   * - pfd
     - 0.08
   * - vtcomp, two
     - 0.02
   * - refbuf
     - 0.02
   * - Total (total_mw)
     - 51.05

The total is within the specification's 90 mW at typical. The QVCO takes 76 %
of it, against the 12 mW of the first budget. The run holds pump code 4, while
the code rule picks 7 at the tt oscillator gain of the first loop. One pump
draws 0.14 mA more at code 7 than at code 4 (pump bench at tt, cp_supply_ua),
which adds about 0.17 mW.
