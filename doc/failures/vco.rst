VCO failures
============

Tank resonated near 11 GHz
--------------------------

The first tank held only the varactor and the bank (70 fF differential with
every bit off), and the QVCO ran at 10.8 GHz on a 1.2 nH coil that needs
1.09 to 1.58 pF. The bank now carries a fixed differential MIM and the
varactor was enlarged, which moved band 0 to the top of the range.

Switched bank Q of 27
---------------------

With 16 um for the bank LSB switch, the on-state Q of the bank was 27 at
4 GHz, against the 40 that is required. The switch widths were doubled
(32 um for the LSB, scaled like the MIMs), which gives an on-state Q of 54
at tt for about 50 fF more off-state capacitance.

No start at the slow corner
---------------------------

With the switch gates DC-coupled to the opposite tank node, the pair ran at
an overdrive of nearly vdd and gave only 0.5 mS of negative conductance per
mA. Band 15 at Vlo did not start at slow even at 10 mA, because the coil Q
falls to 9 at 125 C with rcoil at 1.1. The switch gates are now AC-coupled
and biased from a replica at low overdrive, and the coil width went from 12 um
to 16 um (Q of 16 at 3.75 GHz, tt). Band 15 now starts at slow.

Transient stopped at the fast corner
------------------------------------

At -40 C the transient stopped with "Timestep too small" on the tuning
source branch within the first nanoseconds. The bench now feeds vtune through
100 ohm and sets xmu=0.4, which keeps trapezoidal integration but damps its
ringing on that node.

Initial conditions drove the coil
---------------------------------

A first start used .ic to put the two tank nodes 0.2 V apart. The operating
point then forced 150 mA through the coil, which is a short at DC, and the
start was violent. A 100 ps current kick across the tank replaced it.

Kvco of 117 MHz/V
-----------------

With 72 um of varactor per side, band 0 tuned by only 42 MHz over the window
at tt, because the tank swing of about 0.75 V smears the C-V curve across
more than the window. The varactor width was raised until band 8 tuned at
about 280 MHz/V at tt.

No start at slow with a wide varactor
-------------------------------------

A single varactor instance of w=240u, ng=120 did not let band 0 start at slow
with vtune at Vlo. In RF mode the kit's model adds a fixed gate resistance
(rgo, 40 ohm) to each instance, so the wide device put about 200 ohm of
parallel loss on the tank. The varactor is now 45 parallel instances of
w=4u (m=45), which leaves about 2 kohm for varactor and bank together at Vlo.

Bank range short by a quarter
-----------------------------

The bank covered 3.79 to 4.47 GHz at tt, although its small-signal step was
27 fF. In the running oscillator the bank moved the tank by only 340 fF over
the 15 codes, because the off-state junction capacitance of the switches
grows with the swing. The MIMs and switches were scaled up by 1.37 and the
fixed MIM reduced to keep band 0 at the top of the range.

Filter coil tuned to the fundamental
------------------------------------

The first filter coil of 2 nH was sized for a guessed 80 fF at the common
source node. The node holds about 0.7 pF (the two coupling devices' sources),
so the coil resonated at 4.3 GHz instead of near 8 GHz. It is now 0.6 nH
(7.3 GHz with the node at its DC bias). With the filter in place the core
current rose from 14.8 mA to 17.5 mA at tt, because the swing grew.

Tank swing over the junction rating (open)
------------------------------------------

The kit rates the drain-bulk and source-bulk junctions at 1.6 V for both lv
and hv NMOS (VDB_MAX, VSB_MAX in the model cards). The switch drains sit on
the tank, whose DC level is vdd, so the single-ended amplitude must stay under
0.34 V at the fast corner. The tail-less core is limited by the supply, not by
its current, and peaks near 2 V at tt. Start-up at slow needs about three
times the current that a 0.34 V amplitude at fast would allow, because the
coil Q moves from 9 (slow) to 22 (fast). The hv devices would only raise the
gate ratings. An amplitude control that acts on the replica bias, or a tail
device, is needed to meet the device stress row.

Q ahead of I at band 15
-----------------------

The two cores are identical, so nothing in the first core set the sign of the
quadrature. A tt transient started with Q kicked 60 ps before I settled with
Q leading by 91 degrees at band 15 (3.65 GHz), while band 0 fell back to I
first. A 75 ohm rppd in series with each coupling gate now delays the
coupling drive, and the same Q-first starts settle with Q lagging I by
90.0 degrees (band 15) and 90.5 degrees (band 0). The lag costs current,
because the coupling devices now conduct longer beside the switches. The QVCO
with the bias block draws 25.5 to 28.5 mA at tt against 17 to 19 mA without
the resistors, well over the 10 mA that its 12 mW budget allows (open).

No start at slow in band 15
---------------------------

The start-up bench found what the vco bench could not: at slow, band 15 with
vtune at Vlo had almost no excess loop gain. From tanks driven at full swing the
oscillation shrank to 10 to 20 mV and stayed there (nominal models), and with a
mismatch sample a supply-ramp start at band 15, Vmid, died within 16 ns and had
not restarted at 120 ns. The vco bench had reported a frequency there from a
steady swing of only 0.225 V peak-to-peak differential (a rerun of that point),
just over its 0.2 V floor, against about 1.7 V once the core starts. The cause
is the replica bias: its 2.4 kohm resistor from vdd gave 5.7 mA a core at rest at
slow against 7.2 mA at tt (an operating point of one core), the opposite of what
the coil needs, whose Q falls to 9 at 125 C. Four changes were tried at slow (hand runs of the start-up deck on the starts
that had failed, and of single vco bench points):

* replica resistor 1.6 kohm: the four weakest starts (band 15 at Vlo and Vmid,
  band 8 at Vhi) oscillated, the slowest after about 45 ns; QVCO 31.4 mA at tt (band 7, Vmid) and 41.1 mA at fast (band 0, Vhi).
* replica resistor 0.97 kohm: the two starts at band 15 that had died settled
  within 25 ns; 35.7 and 47.1 mA.
* a constant-gm reference (beta multiplier, rppd) mirrored into the replica:
  the rest current still fell from fast (10.3 mA) to tt (9.0 mA) to slow
  (8.1 mA), so it did not help where help is needed.
* the replica itself as the unit device of a constant-gm loop: the same order
  (10.3, 8.4 and 7.1 mA at fast, tt and slow); why the loop did not hold the
  replica's gm was not traced further.

The replica resistor is now 1.35 kohm: in a hand run of the start-up bench at
slow every start settles, the last by 34 ns (band 15, Vlo, supply ramp,
mismatch seed 2), and a single vco bench point gives 33.0 mA at tt (band 7, Vmid) and 43.4 mA at fast (band 0, Vhi)
against 27.4 and 35.5 mA before. The cost goes to the device stress and power
rows, which were not met before either; a bias that follows the coil loss, or
an amplitude control with a high start-up current, is the fix for both (open).

Output buffer edge at slow (open)
---------------------------------

Into 100 fF per side the output buffer gives 0.94 V differential with 37 ps
20-80 % edges at tt (band 7). At slow, band 0 (4.46 GHz) gives 0.77 V and
43 ps, over the 40 ps target, since the tail current and the pair's gm both
drop at 125 C. A lower load resistor with a larger tail would fix the edge
within the buffer budget.

Bank switch junctions forward-biased
------------------------------------

The vco bench reads the bank switches of both cores in every band. At tt the
least junction reverse bias of a switch node was −0.57 V and the largest gate
drive of an off switch +0.57 V (bit 0 of the Q bank, band 14), because the
bias resistors held every switch node at vss whether the bit was on or off. An
off switch was then forward-biased and partly on once per cycle. The resistors
now return to the bit's complement, made by one inverter a bit in the QVCO, so
an off switch's nodes sit at vdd. In the vco bench at commit 955d9f3 the gate
of every off switch stays at least 0.48 V below its source and drain (fast),
and the nodes of an on switch follow the tank's common mode down to −0.08 V at
worst, far below conduction. The inverters' low side now returns to vsw, an
eighth of vdd, so an on switch's nodes sit near 0.15 V and its junctions keep
at least +0.077 V of reverse bias (fast) in the vco bench runs of the circuit
of commit 018b52e ("lanepll QVCO tuning and start-up benches", section 3), for
about a fifth of the on switch's overdrive. vsw was later removed, and an on
switch's nodes are again held at vss, now by pull-downs (section "Swing fell
during a supply-ramp start").

Bank steps too large once the switches were off
-----------------------------------------------

With the off switches reverse-biased, their junction capacitance fell and
each bank step grew. The range widened to 3.63 to 4.65 GHz at tt and the least
band overlap fell from 53.4 % to 30.7 % (vco bench at tt, commit 15e852e). The
switch widths were doubled, which raises the off-state capacitance, lowers
each step, and lowers the on-state resistance against the RF MIM's plate loss.

Runs with the RF MIM stopped at a breakpoint
--------------------------------------------

With cap_rfcmim in the bank, every supply-ramp start at slow stopped at 2 ns,
the end of the ramp, with "Timestep too small" on a feed inductor or an inner
node of a bit 3 MIM. The stop did not depend on the integration method (gear
failed as well), on the iteration limit (itl4 of 100) or on trtol (1000), so
it was not a truncation-error limit. Three time points were written within
1e-19 s of the breakpoint: ngspice had stepped a sliver short of it. At such
a step the MIM's pH inductors in series with its pF plate leave the matrix
numerically singular, Newton fails, and every smaller step fails again.
Raising the model's 1 aF start-up capacitors (cic0) to 0.1 fF did not help,
and a smooth ramp moved the stop to the end of the run, the next breakpoint.
The bank's bit 3 back on cap_cmim ran through. The QVCO decks now merge
breakpoints closer than 1 fs (minbreak), 1/4000 of the largest step. On a
deck that ran under the default (fast, band 0, vcp at vhi + 50 mV, RF MIMs)
the tank waveform with the option is identical bit for bit.

Start at slow lost in band 15
-----------------------------

After the bank and varactor repairs, the supply-ramp start at slow, band 15,
vcp at vlo, mismatch seed 2 ended with 0.24 V on the I tank, under the 0.5 V
floor. The tanks swing to about 1.4 V by 5 ns, fall to about 0.02 V by 30 ns
and grow again afterwards, so the start is decided by how deep that dip goes.
Restoring the 20 kohm varactor gate resistors and the unfiltered vbias did not
change the dip (0.41 V at 46 ns, hand runs with the RF MIMs), so the cause is
the small excess gain of band 15 at slow that was already recorded. The added
devices likely changed the mismatch sample that seed 2 draws as well. The
replica resistor went from 1.35 to 1.2 kohm, and in hand runs the same start
reached 1.2 V by 40 ns and 1.9 V by 46 ns. In the start-up bench at slow
(commit 955d9f3) every start settles, this one last, under half its final
value until 40 ns.

Transient run twice in the vco deck
-----------------------------------

The first vco deck held .meas cards and a .control section with run. In batch
mode ngspice then ran the transient twice, and the second run started from the
first run's end state (vtune 1.42 V against 0.53 V, core current 52 mA against
30 mA). The measurements now sit in the .control section after run.

Tuning node off its setting after the start
-------------------------------------------

With vtune behind the filter's R3 and C3, as in the loop, the start of the
oscillator moved the varactors' mean charge and left vtune 125 mV above vcp at
4 ns (band 15, vcp at vlo, tt). The step leaks away through R3 with a time
constant of about 30 ns, so a 10 ns run read the frequency at the wrong tuning
voltage. A switch across R3 now holds vtune on vcp for the first 3 ns. Up to
32 mV of offset returns when it opens, so the range and overlap are read at the
measured mean of vtune, on the line through two tuning points.

Q-first drive too weak to set the order
---------------------------------------

The start-up bench's Q-first drive of 4 mA peak did not set the wrong order. At
band 0 (vmid, tt) Q lagged I by 79 degrees with a spread of 120 degrees over
3 to 6 ns, while the drive was still on, so that case was an ordinary start. At
12 mA the tanks read −95 degrees before release, and at 30 mA −90 degrees with
a 5 V peak-to-peak differential swing. The drive is now 12 mA, at the band's
frequency measured at the corner, and a case that does not read between −135 and
−45 degrees before release fails the bench.

Repeated time points at breakpoints
-----------------------------------

ngspice writes a time point twice at some breakpoints (the end of the supply
ramp, the end of the run). The zero-crossing reader rejects a record whose time
does not increase, so the start-up bench failed on a good run. Repeated points
are now dropped before the measurement (the later value is kept), and time that
runs backwards still fails.

Device stress attempts
----------------------

Row device_stress is not met in this release. The tanks swing about their
centre taps, which sit at vdd, so the tank nodes peak near twice vdd. A repair
was simulated on 2026-12-22 and is not in this release: the centre taps fed
from a lower supply made of kit devices, the coupling gates AC-coupled and
biased at 0.85 vdd, the bank's switch nodes biased from the bit's complement,
every tank capacitor a cap_rfcmim, 1 Mohm varactor gate resistors with a
100 kHz filter on vbias. The bank bias, the varactor gate bias (with 2 Mohm)
and the RF MIMs are now in the circuit, and the centre-tap supply is not. The
attempts are listed in the table below. Each
margin is from a hand run of the vco deck from time zero over every device on
a tank node, at fast, band 0, Vhi + 50 mV; the last column is the start of
band 15 at slow at Vlo - 50 mV.

.. list-table::
   :header-rows: 1

   * - No.
     - Centre-tap supply
     - Margin, whole run (V)
     - Margin after 16 ns (V)
     - Band 15 at slow
   * - 1
     - NMOS follower, gate on vdd
     - 0.053
     - 0.053
     - no start
   * - 2
     - Regulator at 0.58 vdd
     - -0.353
     - -0.223
     - starts
   * - 3
     - Regulator at 0.50 vdd, vbias 0.6 vdd
     - 0.004
     - 0.183
     - starts
   * - 4
     - Regulator at 0.48 vdd
     - 0.071
     - 0.248
     - starts; start-up cases stop at their first time step
   * - 5
     - 1600 um NMOS follower, coupling bias 0.85 vdd
     - 0.149
     - 0.157
     - starts
   * - 6
     - 1600 um NMOS follower, coupling bias 0.8 vdd, vbias 0.74 vdd
     - 0.025
     - not run
     - starts in the vco deck, 5 of 10 start-up cases fail

Attempt 5 gave 0.157 V of margin at fast and 0.444 V at slow over the whole
vco bench, but two faults kept it out of the release. First, some transients
stop at their first time step (40 fs, "Timestep too small") on a bank switch
node, a tank node or the tap node. cap_rfcmim holds a 1 aF capacitor from each
terminal to its substrate port behind the model's pH feed inductance; raising
it to 0.1 fF (cic0) cured one failing deck but not the next. The stops at
breakpoints found later with the RF MIM (section "Runs with the RF MIM stopped
at a breakpoint") are likely the same fault, but the attempt decks were not
rerun with merged breakpoints. Second, with vbias lowered to 0.6 vdd to keep
the varactor's gate-bulk pair inside its rating at fast, the varactors sat in
depletion over most of the window at slow, each band tuned by only 40 to 80
MHz, and the least band overlap fell to 3.19 %. vbias at 0.7 vdd restored
about 133 MHz of tuning in band 0, but that run stopped on the first-step
fault before it finished.

Attempt 6 was built on the bank, varactor-bias and RF MIM repairs (commit
955d9f3), with merged breakpoints, and simulated on 2026-12-22. The centre taps
came from a 1600 um NMOS follower with its gate on vdd. The bank's complement
inverters ran from the centre tap, so that off-switch nodes sat at the tank's
level, the coupling gates were AC-coupled through 35 um RF MIMs and biased at
0.8 vdd, and vbias went to 0.74 vdd. At fast the margin was 0.025, 0.029 and
0.026 V at bands 0, 8 and 15 at vhi + 50 mV (hand runs of 8 ns from time zero),
limited by the varactor's and the coupling device's gate-bulk pairs. The
whole vco bench at fast, run with `signoff sim` on a copy of the attempt, met
the row with soa_margin_v = 0.0216 V (varactor gate-bulk, band 1, vhi + 50 mV),
with f_min_ghz = 3.6929, f_max_ghz = 4.4494 and overlap_min_pct = 68.9, at
19.1 to 19.7 mA of core current and 523 s of CPU time.
At slow, band 0 tuned from 4.118 to 4.330 GHz and band 15 from 3.437 to
3.573 GHz between vlo − 50 mV and vhi + 50 mV, so the lower vbias cost no
tuning, and band 15 started in the vco deck. The start-up bench at slow failed
5 of its 10 cases, however: the supply-ramp starts at bands 7, 8 and 15 ended
with no swing, and the Q-first starts at band 15 (vlo and vmid) died after the
drive. With the tanks a threshold under vdd the cores drew 14 to 15 mA at slow
against 22 to 25 mA, which leaves band 15 without excess gain. A replica
resistor of 1.03 kohm did not rescue band 15 in hand runs of the two failing
cases at vlo: the supply-ramp start still showed no swing at 48 ns, and the
Q-first start fell to 0.05 V and had grown back only to 0.40 V. A centre-tap
supply that keeps the start-up current, such as an amplitude control that
lowers it once the swing is up, remains the open fix. The best figure in CI
remains that of the present circuit (README, section 2).

Swing fell during a supply-ramp start
-------------------------------------

Once every mismatch sample of the start-up bench drew its own seed, the
supply-ramp start at slow in band 7 at vlo (seed 3) ended its 48 ns with the I
swing still falling (1.148 V, then 1.019 V), and the bench failed iq_order (CI
run of commit 951182a). A hand run of the same case to 160 ns showed the swing
growing to 2.3 V at 6 ns, falling to 0.41 V at 64 ns, and growing back to
2.4 V with Q still 89.4 deg behind I. The dip was the same with the bias
block's and the filter's preset held high from the ramp, so vbias, the varactor
gates, vlo and vtune were not its cause. The saved bank nodes were: the supply
ramp lifts every on switch's nodes to about 0.9 V through the MIMs, and they
came down towards vsw (0.15 V) only through the 20 kohm bias resistors and a
vsw of 8.75 kohm, in about 100 ns. On the way the on switches, their gates at
vdd, passed through half-on, where the bank's loss is largest. The same happens
to a bit that turns on in a band step, with its nodes starting from vdd.

Small NMOS pull-downs beside the bias resistors, gated by the bit, with vsw
made stiffer (7 and 1 kohm) took the start to a least swing of 1.65 V in the
same case, but band 15 at vlo (seed 2) then fell to 0.10 V, because every
switch node of both banks discharged into vsw. With the pull-downs to vss and
the complements' low side at vss (vsw removed), hand runs at slow of the three
supply-ramp cases at bands 7, 8 and 15 gave no dip: least swing after the
start 2.44, 2.40 and 2.07 V, against 0.41, 0.46 and 0.10 V with pull-downs to
vsw. The nodes of an on switch now sit at vss; before vsw they followed the
tank's common mode down to −0.08 V (fast), far below conduction.

The supply-ramp starts that failed in attempt 6 of the device-stress repairs
(above) ended with no swing at bands 7, 8 and 15 at slow; whether the same
bank settling played a part there was not run.

Phase noise at slow
-------------------

The pn bench gave −109.56 dBc/Hz at 1 MHz at slow, 3.9 GHz, against the
specification's −112 dBc/Hz (estimate, schematic, commit d441558), while tt
gave −117.49 dBc/Hz. The switch gate bias sets 81 % of it. Its slow noise moves
the carrier through the gates' pushing, 95.3 MHz/V at that point. The flicker
noise of the replica device xm5 on vg reaches both gates alike and gives 47 %
of the gate noise, and the two 10 kohm gate resistors give 26 % each. Two
repairs were estimated by hand with the noise deck at one bias point of the
same cycle and the bench's pushing, ISF and other sources unchanged. They are
listed below, and neither is in spice/core.sp yet.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Repair
     - Switch gate bias (dBc/Hz)
     - L(1 MHz) at slow, 3.9 GHz (dBc/Hz)
   * - None (bench run)
     - −110.5
     - −109.56
   * - 100 kohm rhigh and 10 pF cap_cmim between vg and the gate resistors
     - −113.9
     - −112.1
   * - The same filter and 5 kohm gate resistors
     - −116.8
     - −113.7

The filter alone leaves 0.1 dB of margin. The smaller gate resistors load the
tanks through the coupling MIMs, so the swing, the start at slow (band 15) and
the ISF would change, and only the vco, start-up and pn benches can judge that
repair.

Kick linearity at fast with the extracted bank
----------------------------------------------

In the CI run of commit 2a3b4db the pn bench stopped at fast, 4.0 GHz, on its
linearity check: 10 kicks of 50 fC gave 0.887 of the Gamma rms of the 25 fC
kicks at the same phases, against a bound of 5 %, while the schematic bank had
given 0.974 there. One kick phase read 0.72 against a peak of 0.54 at the other
targets. A hand run of `signoff sim` with kicks of 50 fC and a 100 fC check
(commit b98ef32) gave 0.913 and the same outlier (0.74), so the step scales with
the charge and numerical noise is not the cause. The kicks are back at 25 fC,
and the corner has no phase-noise figure on the extracted bank (pending).
