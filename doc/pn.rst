===============================
lanepll QVCO phase-noise bench
===============================

1 Method
========

ngspice has no periodic noise analysis and its devices are silent in a
transient. The phase noise of the QVCO is therefore an estimate, made by the
method of the impulse sensitivity function (ISF) from simulated sensitivities
and simulated device noise. Every figure of the pn bench is labelled an
estimate. The bench (lanepll/pn.py, `make pn CORNER=tt`) runs three decks
through the project's ngspice slots and prints pn.l_1mhz_dbc, the worst
L(1 MHz) of 3.9, 4.0 and 4.1 GHz.

The circuit of both decks is that of the vco bench: the bias block, the QVCO
(spice/qvco.sp), both output buffers into 100 fF per side, both divider buffers,
the first divider cell on the I divider buffer, the dummy load of the Q divider
buffer and the top level's wire loads.

1.1 Operating points
--------------------

bench/pn.cir runs the QVCO at one band and one vcp, with vtune held on vcp by a
10 ohm switch for the whole run. Behind R3 the varactors' mean charge would drift
the frequency for some 30 ns after the start, and that drift would read as phase.
A search finds the point of each target. Bands 2, 6 and 10, around the bands of
the targets at every corner, are run at vmid, and a quadratic of 1/f² in the
code gives the band whose vmid frequency lies nearest the target. A secant on vcp, inside the bias block's window widened by
50 mV, then brings the frequency within 5 MHz of the target, and a band whose
window misses moves by one code. Kvco is the slope of the two points nearest the
target. Each run is 6 ns long and records its last 2 ns, and a point whose swing
still grows by more than 1 % over that window is run again for 10, 20 and 40 ns.
The search runs take the deck's 4 ps step, some 64 steps a cycle. The chosen
point of each target is then run again at 200 steps a cycle, and that run
gives the cycle that the ISF and the noise runs use (frequency, swing, Q's lag
and the held node voltages).

1.2 Impulse sensitivity
-----------------------

At the 4.0 GHz point a kicked run and an unkicked run of equal length start
from the same operating point, both at 200 steps a cycle. The kicked run puts
10 charge kicks of 25 fC (about 1 % of q_max) into ip and out of in, one at a
time, 8 cycles and 1/10 of a cycle apart, so that the kicks walk over the cycle
in steps of 36 degrees. Each kick is a
5 ps trapezoid. The phase response of a kick settles within about six cycles (a
single kick at band 15, tt, was within 0.005 ps of its final lag after five). The
lag of every rising crossing of the I tank against the unkicked run is averaged
over the last three crossings before the next kick, and the difference of two
such levels is the kick's phase step. The unkicked run takes the slow drift of
the AC-coupled nodes out of the comparison. The ISF is Gamma = (phase step) q_max / q,
with q_max the differential tank capacitance, 1/(ω0² L) from the carrier and the
coil's 1.2 nH (spice/coil.sp), times the differential peak swing. The figure
itself does not depend on q_max, since the noise is weighted by the phase step
per coulomb. The targets at 3.9 and 4.1 GHz take the 4.0 GHz Gamma over their
own q_max, since Gamma rms differed by under 2 % between the targets at tt,
and the figure by at most 0.03 dB (section 3.3).

A third run kicks the same ten phases with 50 fC, as the earlier check of every
second phase of twenty did. The bench fails if its Gamma rms differs by more
than 5 % from that of the 25 fC kicks at the same phases. Only the I tank is kicked. The cores match, so the Q tank's ISF is taken
as the I tank's one Q lag later (the lag measured in the cycle, 90.0 degrees at
tt).

1.3 Noise
---------

bench/pn_noise.cir takes the circuit at one instant of the steady cycle. Each
tank node is held at its voltage of that instant by a source, and every other
terminal node of a kit MOS in the QVCO, the buffers and the divider cell (99
nodes) is held at its own through 100 H, a short for the operating point and an
open circuit at the offset and at the carrier. The operating point then gives
every device the bias it has at that instant, and .noise (sparse solver, since
KLU breaks it) gives the noise current of each source into the held tank nodes.
Half the difference of a tank's two currents is the differential current that a
kick stands for. Sixteen instants spread over the last cycle of the search run
give the cyclostationary density of each source. Six analyses are made at each
instant, and the contributions of each source add up to each analysis' total
within 2 %, or the run fails.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Analysis
     - Frequency
     - Output
   * - itank_carrier, qtank_carrier
     - carrier
     - differential current into the I and the Q tank
   * - itank_offset, qtank_offset
     - 1 MHz
     - the same, for slow noise (flicker and low-frequency paths)
   * - gate_offset
     - 1 MHz
     - voltage of one varactor gate against vtune
   * - gates_offset
     - 1 MHz
     - sum of the two switch gate voltages of the I core

1.4 Combination
---------------

Each source's phase noise at 1 MHz is the sum of the terms below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Rule
   * - tanks
     - Hajimiri and Lee's 1/f² result for a cyclostationary source,
       L = mean(h² S) / (2 Δω²), with h the phase step per coulomb at each
       instant and S the single-sided density of the differential current
       there, for both tanks. The cycle's mean of the effective sensitivity
       (h times the square root of S) weights the density at the offset, and the
       rest of its mean square the density at the carrier.
   * - tuning
     - The gate noise moves one of the four varactors and so a quarter of the
       measured Kvco for a source inside the QVCO. A source outside it moves all
       four gates alike and the whole Kvco. L = K² S / (2 fm²).
   * - pushing
     - The slow noise of the switch gates moves the carrier quasi-statically.
       A 2 uA current into the I core's gp moves it by 21 to 24 mV, and the
       shift of the carrier against the cycle run at 200 steps a cycle, with
       the pushed run at the same step, gives the pushing K. The noise of the sum of both
       gate voltages then gives L = K² S / (2 fm²). The Q core's gates are
       counted as equal to the I core's.

The switch gate bias (the 10 kohm gate resistors, the replica and its 1.2 kohm)
is counted through its pushing and not through the ISF's mean. The differential
kicks do not see the common-mode half of the current that the gate noise drives.
In a first tt run the same noise read −115.2 dBc/Hz through the ISF's mean at
4.1 GHz against −121.1 dBc/Hz through the pushing, and a hand run with 2 uA into
gp (±21 mV) moved the carrier by +0.81 and −0.85 MHz at that point, which is the
pushing that the bench now measures. The loop filter's noise reaches vtune and
is printed but not counted, because it belongs to the loop and to the jitter
budget, and 1 MHz lies inside the 2 MHz loop bandwidth.

1.5 Hand runs
-------------

Both decks run by hand after `make headers` (`make deck BENCH=pn` and
`make deck BENCH=pn_noise`). A hand run of pn.cir gives one unkicked 8 ns run
at band 8 and vmid, and a hand run of pn_noise.cir holds the four tank nodes at
1.2 V and no other node. The parameters of pn.cir are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - Default
     - Meaning
   * - band
     - 8
     - bank code
   * - lo, mid, hi, dv
     - 0, 1, 0, 0
     - vcp = lo · vlo + mid · vmid + hi · vhi + dv
   * - tstop, tsave, step
     - 8 ns, 0, 4 ps
     - run length, start of the record, largest time step
   * - kicks, qkick
     - 0, 25 fC
     - number of kicks and the charge of each
   * - tkick, kperiod
     - 6 ns, 1.5 ns
     - first kick and kick spacing
   * - kedge, kwidth
     - 2 ps, 3 ps
     - kick edges and top
   * - istart
     - 12 mA
     - start kick across the I tank (100 ps)
   * - ipush
     - 0
     - DC current into the I core's gp (pushing run)

2 Assumptions
=============

The figure is an estimate. The assumptions below lie behind it.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Assumption
     - Effect
   * - Device noise at a frozen bias point of the cycle
     - The noise models are quasi-static, so the density at each instant is
       that of the device at that instant's bias. Sixteen instants sample the
       cycle.
   * - White noise of each source near every harmonic equals its density at
       the carrier
     - Harmonics other than the fundamental are weighted with the carrier's
       density.
   * - Modulation keeps its sign over the cycle
     - The effective ISF takes the square root of each density.
   * - Common-mode current into a tank is left out of the tanks term
     - Only the differential ISF is measured. The switch gates, where this
       matters most, are counted through their pushing instead.
   * - Q tank's ISF and Q core's pushing from the I tank by symmetry
     - One kick set and one push a target.
   * - A source's currents into the two tanks add as powers
     - The correlation of one source's currents into both tanks is left out.
   * - Extracted bank
     - The switched bank is simulated from its extracted layout, capacitance
       only, as in every other bench. The figures of section 3 before section
       3.1 were made on the schematic bank.

3 Results
=========

The figures below are estimates on the schematic, from
`signoff sim signoff/lanepll.toml pn --corner CORNER`, tt and slow on commit
d441558 and fast on commit 28b3f22, whose bench files are the same. A rerun at
tt on commit 317ae68 gave the same figures (479 CPU seconds). The table gives
L(1 MHz) at each target and the bench's figure.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - 3.9 GHz
     - 4.0 GHz
     - 4.1 GHz
     - pn.l_1mhz_dbc
     - Limit
   * - tt
     - −117.49
     - −118.04
     - −118.69
     - −117.49
     - ≤ −112 dBc/Hz
   * - slow
     - −109.56
     - −112.74
     - −111.37
     - −109.56 (missed)
     - ≤ −112 dBc/Hz
   * - fast
     - −120.88
     - −119.29
     - −120.06
     - −119.29
     - ≤ −112 dBc/Hz

The operating points and ISF of each target are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 10 12 12 12 12 14

   * - Corner
     - Target
     - Band
     - vtune (V)
     - Kvco (MHz/V)
     - Swing (V)
     - Gamma rms
     - Gamma mean
     - Pushing (MHz/V)
   * - tt
     - 3.9 GHz
     - 8
     - 0.640
     - 226
     - 1.926
     - 0.344
     - −0.035
     - 44.5
   * - tt
     - 4.0 GHz
     - 6
     - 0.660
     - 238
     - 1.953
     - 0.347
     - −0.050
     - 39.8
   * - tt
     - 4.1 GHz
     - 4
     - 0.665
     - 256
     - 1.958
     - 0.352
     - −0.040
     - 33.8
   * - slow
     - 3.9 GHz
     - 5
     - 0.500
     - 340
     - 1.244
     - 0.359
     - +0.103
     - 95.3
   * - slow
     - 4.0 GHz
     - 4
     - 0.661
     - 333
     - 1.296
     - 0.343
     - +0.034
     - 65.7
   * - slow
     - 4.1 GHz
     - 2
     - 0.612
     - 360
     - 1.324
     - 0.341
     - +0.076
     - 77.5
   * - fast
     - 3.9 GHz
     - 10
     - 0.599
     - 200
     - 2.326
     - 0.357
     - −0.073
     - 27.8
   * - fast
     - 4.0 GHz
     - 8
     - 0.664
     - 214
     - 2.321
     - 0.358
     - −0.107
     - 33.5
   * - fast
     - 4.1 GHz
     - 6
     - 0.727
     - 226
     - 2.338
     - 0.367
     - −0.088
     - 25.7

The swing is the differential peak. Q lags I by 89.9 to 90.0 degrees at every point. The
50 fC kicks at 4.0 GHz gave 0.994 (tt), 1.036 (slow) and 0.974 (fast) of the Gamma rms of the 25 fC kicks.

The sources are grouped below at the worst target of each corner, in dBc/Hz at
1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group
     - tt, 3.9 GHz
     - slow, 3.9 GHz
   * - switch gate bias (pushing)
     - −118.7
     - −110.5
   * - switching pairs
     - −127.4
     - −121.2
   * - tank coils
     - −132.2
     - −120.2
   * - coupling gate resistors (75 ohm)
     - −131.0
     - −130.1
   * - varactor bias (tuning)
     - −132.7
     - −128.7
   * - coupling devices
     - −133.1
     - −130.2
   * - varactors
     - −140.7
     - −142.4
   * - filter coils
     - −142.0
     - −138.4
   * - loop filter (not counted)
     - −121.5
     - −116.2

The bank switches, the bank's bias and MIMs, the buffers, the divider cell and
the bias block each lie under −140 dBc/Hz. The switch gate bias sets the figure
at every target and corner. At slow its share is 81 % at 3.9 GHz, where the
replica's xm5 gives 47 % of the noise on the switch gates (mostly its flicker
noise) and the two 10 kohm gate resistors 26 % each. The pushing is also at its
highest there (95.3 MHz/V against 34 to 45 MHz/V at tt), with the smallest swing
of the six points. At fast it sets 45 % of the figure. The row is
therefore met at tt and fast and missed at slow by 2.4 dB, and it stays in
signoff/pending. The cause and the hand estimates of two
repairs are in "VCO failures" (section "Phase noise at slow").

3.1 Extracted bank
------------------

In the CI run of commit 2a3b4db on a clean clone, with both banks simulated
from their extracted layout, the bench gave −117.67 dBc/Hz at tt and
−111.13 dBc/Hz at slow (−112.12, −111.51 and −111.13 at 3.9, 4.0 and 4.1 GHz),
so the row is still missed at slow. At slow the switch gate bias sets 80 to
84 % of each target's figure, with pushing of 70 to 79 MHz/V. At fast the bench
stopped on its linearity check at 4.0 GHz ("VCO failures", section "Kick
linearity at fast with the extracted bank"), so fast has no figure. A hand
run of `signoff sim` at commit b98ef32, with kicks of 50 fC, gave −117.69 and
−111.34 dBc/Hz at tt and slow.

The plot below was made by lanepll/plots.py (`make plots`) from the slow run
of that CI run.

.. image:: plots/pn_sources.png

3.2 Time step
-------------

The pushing is a carrier shift of about 0.02 %, and the deck's 4 ps step
misreads it. Hand runs of bench/pn.cir at tt on commit 8d4416e (extracted
bank), band 4 at vcp 0.6176 V, 6 ns each with and without the 2 uA push, gave
the figures below. The gate moved by 21.3 mV in each pair, within 0.01 mV.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Largest step
     - Steps a cycle
     - Pushing (MHz/V)
     - Swing (V)
   * - 4 ps
     - 64
     - 42.8
     - 1.942
   * - 1.25 ps
     - 200
     - 33.8
     - 2.035
   * - 0.625 ps
     - 400
     - 31.8
     - 2.059
   * - 0.3125 ps
     - 800
     - 30.9
     - 2.072

The pushing falls by 2.1 and then 0.9 MHz/V with each halving of the step, so
it converges at about first order, towards some 30.2 MHz/V. Since the pushing
term sets most of the figure, the figures made at 64 steps a cycle (sections 3
and 3.1) read about 3 dB high in that term, and the bench's cycle and pushing
runs now take 200 steps a cycle, like the kicks. At 200 steps the term still
reads 0.8 dB high against the 800-step pushing.

3.3 Runs at 200 steps a cycle
-----------------------------

The tt and slow runs below were started with
``signoff sim signoff/lanepll.toml pn --corner CORNER`` on commit 8d4416e (tt)
and abd9b18 (slow), with both banks extracted. On the shared machine their runs
waited for the ngspice slots, so signoff stopped the tt run on its 45-minute
time-out with 45 of its 48 noise runs done, and the slow run was stopped by
hand. Both were finished by a hand continuation that reads back every run whose
log is complete and runs the rest, and on commit 2d105fa both gave the same
figures again from their logs alone.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - 3.9 GHz
     - 4.0 GHz
     - 4.1 GHz
     - pn.l_1mhz_dbc
     - Limit
   * - tt
     - −119.11
     - −119.43
     - −119.98
     - −119.11
     - ≤ −112 dBc/Hz
   * - slow
     - −112.58
     - −113.28
     - −113.32
     - −112.58
     - ≤ −112 dBc/Hz

The pushing read 36.4, 34.1 and 30.5 MHz/V at tt and 70.1, 63.5 and 62.8 MHz/V
at slow, and the switch gate bias set 63 to 73 % of each figure at tt and 84 to
88 % at slow. Gamma rms at 4.0 GHz was 0.334 at both corners, and the 50 fC
kicks gave 1.001 (tt) and 0.997 (slow) of the 25 fC kicks' Gamma rms. Against the
CI run of commit 2a3b4db (section 3.1) the figure fell by 1.44 dB at tt and by
1.45 dB at slow, where the row is now met. At tt and 3.9 GHz the pushing's move
from 42.9 MHz/V (64 steps a cycle, hand run) to 36.4 MHz/V accounts for 1.1 dB
of it, and the rest came with the cycle at 200 steps, whose swing is 5 % larger.

The ISF choices were checked at tt against the kicks of a hand run at 400 steps
a cycle, with 20 kicks 8.05 cycles apart at each of the three targets, taken
with the noise records of the tt run above. Each target's own ISF moved the
figure by at most 0.03 dB, the 4.0 GHz ISF carried over q_max by at most 0.03
dB, and ten of its twenty kicks by at most 0.06 dB. The pushing at 800 steps a
cycle (section 3.2) lowers the tt figure by a further 0.56 dB. The figure is
therefore within about 0.6 dB of a converged one, on the pessimistic side.

4 CPU time
==========

The bench's runs took the CPU times below, a corner. The rows before the cut
are from the schematic bank (commit d441558), as the bench printed them. The
rows after it are the wall times of the runs' logs on the shared machine in
the runs of section 3.3, which may read some 10 % above their CPU time, and the
bench's own process. Until commit 2d105fa that process spent about 230 s a
corner reading the noise logs, which the CI run's 691 s (tt) and 616 s (slow)
include.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Search
     - Cycles and pushing
     - Kick runs
     - Noise runs
     - Own process
     - Total
   * - tt, before
     - 118 s (with the pushing)
     - –
     - 334 s
     - 49 s
     - –
     - 501 s
   * - slow, before
     - 158 s (with the pushing)
     - –
     - 300 s
     - 47 s
     - –
     - 505 s
   * - tt, after
     - 73 s
     - 176 s
     - 259 s
     - 55 s
     - 15 s
     - 578 s
   * - slow, after
     - 168 s
     - 218 s
     - 304 s
     - 51 s
     - 12 s
     - 753 s

The runs at 200 steps a cycle cost about 2.4 times as much as those at 64 steps
for the same simulated time (hand runs of 12 ns at band 6, tt: 24 s at 4 ps,
57 s at 1.25 ps). Kicks at one target and ten phases take three runs of about
24.5 ns, where seven runs of up to 48 ns were made before. At slow every search
run still grew by 2 to 4 % over its record at 6 ns and ran again for 10 ns, so
the search costs twice as much there as at tt.
