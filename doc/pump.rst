=============================================
lanepll charge pump, loop filter and power
=============================================

1 Charge pump
=============

1.1 Design
----------

The pump (spice/cp.sp) is a cascoded current-steering pump whose current is
set by a voltage across a resistor. A PMOS-input amplifier, with the bias
block's 20 uA as its tail, holds vref (the ladder's vlo, 0.35 vdd) across
eight rppd units of the same width and length as the filter's R1, and a copy
of that current (21 uA at tt) feeds the NMOS and PMOS references of the legs.
Icp is then a fixed multiple of vlo/R1, so the product Icp R1, which sets the
loop's crossover, follows only vdd over the corners. The sheet resistance,
its temperature coefficient and the MOS corner cancel. vref is a port of the
pump after ibias, wired to the bias block's vlo in spice/lanepll.sp and in
every bench that instantiates the pump.

The legs are a base of four steps, which is always on, and three binary legs
of one, two and four steps, with seven units of 10.5 uA (tt) to a step. Code k
gives 4 + k steps, so that no code step exceeds 5/4 and the 3-bit code, the
registers and the logic stay as they were. The table below lists the legs.

.. list-table::
   :header-rows: 1

   * - Leg
     - Units
     - Nominal current at tt (uA)
     - Switched by
   * - Base
     - 28
     - 294
     - always on
   * - One step
     - 7
     - 73.5
     - ic0
   * - Two steps
     - 14
     - 147
     - ic1
   * - Four steps
     - 28
     - 294
     - ic2

Each leg has its own cascode at the reference's current density, so the
legs' drain voltage and ratio do not move with the code. The steering
switches sit above the cascodes and are sized for code 7 at fast (about
1 mA) at the window's ends. A replica follower holds the dump node at the
output voltage, and 50 pF on dump keeps its step during a 1 ns pulse at 1 mA
near 20 mV. With en low every current is steered to dump and the output is
high impedance.

Each leg has an offset sink of a tenth of its own current on the leg's gate,
so the offset current is 10 % of Icp at every code and the locked detector
sits at Ioff/Icp of a reference period, 0.67 ns nominal. That is beyond the
modulator's swing of +-0.42 ns, so the detector never crosses zero phase and
the up/down mismatch does not fold the modulator's noise into the band. A
source of the same size on each leg returns the offset charge to dump, so the
replica follower carries no mean current in lock.

1.2 Pump bench
--------------

bench/pump.cir is a deck bench (``pump`` in the sign-off configuration, run
by hand with ``make deck BENCH=pump``). It holds nine copies of pump and
filter, three at each of vlo - 50 mV, vmid and vhi + 50 mV, with the divider
1 ns late, in phase and 1 ns early against a reference fed through 50 ohm
with 150 ps edges. Each vcp is held by 10 nF. Because the detector's pulse
widths move by a few picoseconds between the three phase cases, the up and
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

One bias block and three detectors serve the nine pumps. The pumps at vmid
load them as in the top level, the other pumps take ideal copies of the
detector's up and down and of the bias block's 20 uA, and every pump's
reference amplifier reads the one ladder's vlo. The pumps' amplifiers all sit
at the same vref, so the copied tail current is the one that a bias block of
their own would give. The operating point goes straight to source stepping,
and the run ends one edge after the measured window.

These changes were checked at code 4 on the schematic, with hand runs of
commit 1bef93e and of the working tree that followed it side by side on a
shared machine. At tt no figure moved by more than 0.003 % in mismatch or
0.03 uA in current, and at slow and fast by no more than 0.017 % (mismatch at
vlo - 50 mV, slow) and 0.08 uA. The bench's own accuracy at tt is coarser. A
run at a quarter of the time step with reltol 1e-4 gave mismatches higher by
0.07, 0.19 and 0.22 % at the three voltages, and a run with 24 settling
cycles gave currents up to 4.3 uA higher. The replica amplifier's dump node
is still settling after six cycles, and shorter windows moved the mismatch at
vlo - 50 mV by 0.15 %, so the six settling and four measured cycles stay. The
deck's CPU time fell from 229 to 85 s at tt (user and system), and from 212
and 224 s to 89 and 112 s at slow and fast (ngspice's elapsed time under
``signoff sim`` after the change).

1.3 Results
-----------

The table below gives the pump bench's figures on the schematic, from
``signoff sim signoff/lanepll.toml pump --corner C --at code=N,...`` on
2026-12-23 with the netlists of commit a9fd778. All eight codes were run at tt.
At slow and fast the codes that the rule picks there (1 to 3 and 3 to 7) were
run together with codes 0 and 7, and the other codes are interpolated (section
2.2). The held window is vlo - 50 mV to vhi + 50 mV of the corner's supply.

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
   * - tt
     - 0
     - 300.1
     - 299.8
     - 0.55
     - 0.10
     - 0.32
     - 33.8
     - 11.3
     - 0.750
   * - tt
     - 1
     - 375.1
     - 374.3
     - 0.60
     - 0.21
     - 0.30
     - 42.5
     - 11.3
     - 0.755
   * - tt
     - 2
     - 450.3
     - 448.9
     - 0.43
     - 0.31
     - 0.40
     - 51.1
     - 11.4
     - 0.757
   * - tt
     - 3
     - 524.9
     - 523.7
     - 0.49
     - 0.24
     - 0.46
     - 59.6
     - 11.4
     - 0.757
   * - tt
     - 4
     - 600.0
     - 597.6
     - 0.59
     - 0.40
     - 0.50
     - 68.2
     - 11.4
     - 0.758
   * - tt
     - 5
     - 674.9
     - 671.9
     - 0.63
     - 0.45
     - 0.55
     - 76.7
     - 11.4
     - 0.757
   * - tt
     - 6
     - 749.8
     - 746.1
     - 0.68
     - 0.50
     - 0.60
     - 85.1
     - 11.4
     - 0.756
   * - tt
     - 7
     - 824.7
     - 820.2
     - 0.74
     - 0.55
     - 0.64
     - 93.5
     - 11.4
     - 0.755
   * - slow
     - 0
     - 253.9
     - 254.1
     - 0.17
     - -0.08
     - -0.26
     - 31.0
     - 12.2
     - 0.814
   * - slow
     - 1
     - 317.2
     - 316.7
     - 0.36
     - 0.16
     - 0.03
     - 38.8
     - 12.2
     - 0.816
   * - slow
     - 2
     - 380.5
     - 379.3
     - 0.50
     - 0.33
     - 0.24
     - 46.6
     - 12.3
     - 0.816
   * - slow
     - 3
     - 443.7
     - 441.8
     - 0.60
     - 0.45
     - 0.40
     - 54.2
     - 12.2
     - 0.815
   * - slow
     - 7
     - 697.1
     - 691.5
     - 0.91
     - 0.81
     - 0.81
     - 84.3
     - 12.1
     - 0.806
   * - fast
     - 0
     - 356.8
     - 355.6
     - 0.96
     - 0.35
     - 0.88
     - 38.2
     - 10.7
     - 0.714
   * - fast
     - 3
     - 624.6
     - 621.1
     - 0.79
     - 0.57
     - 0.83
     - 67.8
     - 10.9
     - 0.723
   * - fast
     - 4
     - 713.4
     - 710.0
     - 1.04
     - 0.47
     - 1.00
     - 77.4
     - 10.9
     - 0.723
   * - fast
     - 5
     - 802.4
     - 798.4
     - 1.11
     - 0.51
     - 1.03
     - 87.0
     - 10.9
     - 0.723
   * - fast
     - 6
     - 891.7
     - 886.6
     - 1.13
     - 0.57
     - 1.01
     - 96.7
     - 10.9
     - 0.723
   * - fast
     - 7
     - 981.4
     - 974.3
     - 1.13
     - 0.72
     - 0.95
     - 106.4
     - 10.9
     - 0.723

Up/down match is within the 2 % budget from vlo - 50 mV to vhi + 50 mV at
every corner and every code that was run. The worst case is 1.13 % (fast, codes 6 and 7, vlo - 50 mV). The
offset is 10.7 to 12.3 % of Icp, a little above the tenth set by the device
sizes, so the lock offset is 0.71 to 0.82 ns, beyond the modulator's swing at
every code. Each step adds 74.6 to 74.9 uA at tt.

Icp now follows vlo/R1 over the corners. Code 0 gives 300.0 uA at tt, 254.0
uA at slow and 356.2 uA at fast, so Icp R1 (R1 of section 2.1) is 0.749,
0.711 and 0.794 V, a spread of 1.12 from slow to fast against 1.67 for the
earlier pump. Of that, 1.105 is vdd. The detector's minimum pulse
(pfd_min_pulse_ps) is 519 ps at tt, 735 ps at slow and 377 ps at fast. The
three commands took 1936 s (tt, eight codes), 1116 s (slow, five codes) and
1375 s (fast, six codes) of CPU, user and system time from ``time -v``,
which is almost all ngspice.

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

A loop bench can call the functions of lanepll/loopgain.py listed below.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - pump_code(kvco)
     - Code 0 to 7 whose nominal Icp Kvco lies nearest 1.42e5 A Hz/V (600 uA at 237 MHz/V) on a log scale
   * - nominal_current(code)
     - (4 + code) times 75 uA, the current at tt by design that the rule counts on
   * - lock_offset(code)
     - Nominal lock offset in seconds, 0.1 of a reference period at every code
   * - loop_figures(kvco, code, corner, icp)
     - Unity-gain crossover and -3 dB bandwidth over the two varactor loads, the least phase margin (deg) and the largest peaking (dB), at the corner's filter values; icp defaults to the code's current at the corner
   * - margins(kvco, code, corner, icp)
     - Phase margin and peaking of loop_figures

The rule takes only the fitted Kvco. The code's current at a corner is the mean
of the up and down currents that the pump bench measured at that corner and
code (section 1.3), and a code that was not run at a corner is interpolated
between the nearest two that were. A measured Icp can be passed instead. The
window that the rule must hold is a crossover of 1.5 to 2.5 MHz (2 MHz within
25 %) with at least 55 deg of margin, in every band at every corner.

2.3 Loop figures in every band
------------------------------

The oscillator gains are those of the vco bench (``signoff sim
signoff/lanepll.toml vco --corner C``, schematic, working tree at commit
10772e0, 2026-12-23), each band's frequency change from the vlo point to the
vhi point over the measured vtune. They span 182 to 298 MHz/V at tt, 265 to
396 MHz/V at slow and 171 to 279 MHz/V at fast, falling from band 0 to band 15.
The vco runs took 533, 1310 and 594 s of CPU (user and system) at tt, slow and
fast.

The table below sums up the loop at each corner over the sixteen bands, with
the code the rule picks for each band's gain, the corner's measured pump
current and filter values and both varactor loads (model, schematic values).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Crossover (MHz)
     - -3 dB bandwidth (MHz)
     - Phase margin (deg)
     - Peaking (dB)
   * - tt
     - 2 to 6
     - 1.86 to 2.12
     - 2.88 to 3.39
     - 60.1 to 61.1
     - 1.13 to 1.20
   * - slow
     - 1 to 3
     - 1.74 to 2.05
     - 2.76 to 3.32
     - 58.8 to 60.4
     - 1.01 to 1.08
   * - fast
     - 3 to 7
     - 1.99 to 2.26
     - 3.04 to 3.56
     - 60.7 to 61.4
     - 1.26 to 1.34

Every band at every corner lies within the 1.5 to 2.5 MHz window with at
least 55 deg of margin. The crossover spreads by 1.30 from its lowest to its
highest value over all 48 cases, from the code steps (at most 5/4) and from
vdd, which moves Icp R1 by 1.10 from slow to fast. The closed-loop -3 dB
bandwidth is about 1.6 times the crossover. With the measured pump currents the rule holds the window at all
three corners for any Kvco from 140 to 555 MHz/V, well beyond the
measured spread of the gains.

The table below is generated by ``python3 -m lanepll.loopgain`` into
doc/tables/loop_margins.csv, which exits non-zero if any row leaves the
window. The crossover and bandwidth columns span the two varactor loads.

.. csv-table::
   :file: tables/loop_margins.csv
   :header-rows: 1

2.4 Attempts
------------

The first attempts below were checked over 200 to 450 MHz/V, the three
corners' R and C and both varactor loads. The two grid searches were scratch
scripts that are not kept in the project. They ran the same equations on a
fixed grid of 3000 frequencies, the first with the nominal code current at
every corner and the second with the pump bench's code-4 current at tt and slow
and 0.85 times nominal at fast (before its pump run). The last two rows are
checked over the measured gains of every band.

.. list-table::
   :header-rows: 1

   * - Filter and rule
     - Result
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
   * - That filter; codes 1 to 7 of 50 uA steps from the bias block's current, rule at 1e5 A Hz/V
     - Code 7 in every band at tt and fast; crossover 1.16 to 1.25 MHz at tt, 0.89 to 0.94 MHz at fast, 1.85 to 2.00 MHz at slow (model bench, CI run of commit 0046b0d)
     - Icp R1 spread by 1.67 from slow to fast, and 350 uA was too little for the gains at tt and fast (design review, finding M5)
   * - That filter; the pump of section 1.1 (4 to 11 steps of 75 uA, Icp R1 set by vlo), rule at 1.42e5 A Hz/V
     - Crossover 1.74 to 2.26 MHz, least margin 58.8 deg (slow, band 3, code 2) over every band and corner
     - Chosen

The filter is unchanged, so its ripple transimpedance at 150 MHz is the same
(204 to 206 ohm at tt, 188 to 189 ohm at slow, 223 to 226 ohm at fast, both
varactor loads). The ripple that the offset current makes grows with the
offset current at the chosen codes. At tt that is 51 to 85 uA at codes 2 to 6
against 39 uA at code 7 before (up to 6.9 dB), at fast 68 to 106 uA at codes 3
to 7 against 34 uA (up to 9.9 dB), and at slow 39 to 54 uA at codes 1 to 3
against 36 to 50 uA at codes 5 to 7. The reference spur, which this raises, is
judged by the spur bench, which is not built yet.

2.5 Closed loop
---------------

The loop bench was run at each corner with the new pump (``signoff sim
signoff/lanepll.toml loop --corner C``, schematic, netlists of commit a9fd778,
2026-12-23). The table below gives its fitted band and code, the loop-gain
model's figures at that gain and code, and its rows beside those of the CI run
of commit 0046b0d, where the earlier rule picked codes 7, 6 and 7 (344, 367
and 316 uA) for the same fitted gains at tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Band, Kvco of the fit, code
     - 6, 236 MHz/V, 4
     - 4, 333 MHz/V, 2
     - 8, 212 MHz/V, 5
     - –
   * - Crossover, loop-gain model (MHz)
     - 1.95 to 2.00
     - 1.92 to 1.98
     - 2.11 to 2.17
     - 1.5 to 2.5
   * - Phase margin, peaking (loop-gain model)
     - 60.7 deg, 1.17 dB
     - 59.2 deg, 1.03 dB
     - 61.0 deg, 1.29 dB
     - 55 deg
   * - Lock offset of the settling run (ns)
     - 0.899
     - 0.944
     - 0.825
     - –
   * - freq_error_ppm
     - 2.741 (0.548)
     - 2.367 (2.231)
     - 2.04 (0.4477)
     - 20
   * - phase_drift_ps
     - 0.6642 (0.2222)
     - 0.442 (0.3426)
     - 0.3488 (0.08223)
     - 5
   * - count_errors
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0
   * - sign_errors
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0
   * - step_mismatch_pct
     - 8.753 (4.379)
     - 7.937 (4.523)
     - 9.691 (4.486)
     - 20
   * - CPU, user and system (s)
     - 2696
     - 1895
     - 2426
     - –
   * - Wall time
     - 43 min 32 s
     - 12 min 51 s
     - 17 min 50 s
     - –

The figures in parentheses are those of the CI run of commit 0046b0d. Every
row is met at every corner. The step runs of the whole transistor deck took 752
to 762 s of CPU each at tt, 445 to 453 s at slow and 682 to 705 s at fast. The
tt run shared the machine with the pump bench runs, which is most of its longer
wall time.

2.6 Loop model
--------------

The model bench was run at each corner with the new pump (``signoff sim
signoff/lanepll.toml model --corner C``, model with the schematic's block
runs, netlists of commit a9fd778, 2026-12-23). It builds the pump-code table
from its own fit of each band's Kvco across the window, so a band near a code
boundary can take the next code. The table below lists its figures. The loop
figures are the model's own at each cold start's band and code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Pump-code table, bands 0 to 15
     - 2 3 3 3 3 4 4 4 4 5 5 5 6 6 6 6
     - 1 1 1 1 2 2 2 2 2 3 3 3 3 3 3 4
     - 3 3 3 4 4 4 5 5 5 5 6 6 6 6 7 7
   * - Bands and codes of the cold starts at N = 26.0, 26 2/3, 27.33
     - 8, 6, 4; codes 4, 4, 3
     - 6, 4, 2; codes 2, 2, 1
     - 10, 8, 6; codes 6, 5, 5
   * - Crossover at the cold starts (MHz)
     - 1.86 to 2.01
     - 1.76 to 2.00
     - 2.11 to 2.25
   * - Phase margin at the cold starts (deg)
     - 64.2 to 64.7
     - 62.8 to 64.1
     - 63.3 to 63.7
   * - Peaking at the cold starts (dB)
     - 1.07 to 1.13
     - 0.93 to 1.01
     - 1.18 to 1.24
   * - lock_time_us (row cold_start)
     - 22.636
     - 22.636
     - 22.636
   * - ramp_lol_flags (row ramp_loss_of_lock)
     - 0
     - 0
     - 0
   * - ramp_slips (row ramp_cycle_slips)
     - 0
     - 0
     - 0
   * - Worst detector error over a ramp (ns)
     - 0.93 to 1.17
     - 0.96 to 1.20
     - 0.93 to 1.17
   * - Bench CPU, user and system (s)
     - 1817
     - 2142
     - 1994
   * - Wall time
     - 13 min 59 s
     - 15 min 45 s
     - 34 min 40 s

The three rows are met at every corner. Both end-code starts locked at 18.80
us at each corner, and the end-code lock detection passed. The ramp at N =
27.33 at slow stepped the bank once (band 3 to 2) without a loss of lock. The
jitter rows printed no value, because the jitter estimate is not built. The
model's crossovers agree with those of the loop-gain model at the same gain
and code within 0.05 MHz. Its margins take the filter's C3 with the varactors
at vmid alone, so they are higher than the worse of the two loads in section
2.3. The fast run shared the machine with the pump bench runs, which is most
of its longer wall time.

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
run lasts 20 ns, and the figures are means over the last reference period,
with the period half a period earlier printed as a settling check.

The oscillator is at full swing within 2 ns, but its start lifts the tail
bias vbn by 10 mV and vtune by 0.1 V, and both take some 20 ns to come back,
which held the mean power up to 0.5 mW high in the first periods. The deck
therefore holds vbn and vtune on 1 nF each until 3 ns. The oscillator's own
current still rises by 0.2 mW over the next 10 ns, while its swing grows
from 2.07 to 2.09 V and the varactors' hold nodes fall by 15 mV behind their
20 kohm, so the measured period starts at 13.3 ns.

These changes were checked on the schematic with hand runs of commit 1bef93e
and of the deck that followed it, side by side on a shared machine. At tt a
66.7 ns run of the earlier deck came to 48.75 to 48.76 mW over its last four
periods with vtune still falling through 0.69 V, and a 40 ns run with the
holds gave 48.77 to 48.80 mW from 12 ns on, with vtune at 0.68 V. The earlier
deck's 48.79 mW lies within 0.05 mW of both, which is taken as the figure's
tolerance. The deck now gives 48.77 mW at tt (vtune 0.681 V) and 41.42 mW at
slow, against 48.79 and 41.51 mW before. At slow the detector, pump and
divider shares differ from the earlier two-period means by up to 0.02 mW
each, as a divider cycle (7.1 ns there) no longer fits the one period
measured, and the oscillator's by 0.04 mW at a vtune 5 mV lower. At fast the earlier deck stopped on a time step too
small at 2.4 ns, and the deck now gives 52.90 mW. Its CPU time (user and
system) fell from 198 to 127 s at tt, and from 155 s to 92 s at slow
(ngspice's elapsed time under ``signoff sim`` after the change).

The table below gives the run of ``signoff sim signoff/lanepll.toml power
--corner tt`` on 2026-12-23 with the netlists of commit a9fd778 (schematic).
The oscillator ran at 3.9528 GHz with vtune at 0.703 V. The two periods before
gave 48.95 mW. The command took 225 s of CPU time.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - qvco
     - 33.63
   * - outbuf, two
     - 6.65
   * - mmd
     - 4.37
   * - divbuf, two
     - 2.30
   * - cp
     - 1.47
   * - bias
     - 0.29
   * - pfd
     - 0.07
   * - vtcomp, two
     - 0.02
   * - refbuf
     - 0.02
   * - Total (total_mw)
     - 48.82

The total is within the specification's 90 mW at typical. The run holds pump
code 4 (600 uA at tt), the code that the rule picks for bands 5 to 8 at tt.
The pump draws 0.87 mW more than the earlier pump at code 4 (0.60 mW), which
moves the total from the 47.95 mW of the CI run of commit 0046b0d to 48.82 mW.
In the pump bench at tt one pump draws 0.89 mA at code 0 and 1.40 mA at
code 7 (cp_supply_ua), 74 uA more a code step.
