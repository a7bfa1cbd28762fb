Detector, pump and filter: design failures
==========================================

Reset delay far too long
------------------------

The first reset delay used four inverters with 0.5 um channels and gave a
minimum up/dn pulse of 870 ps at tt. The kit flop alone needs about 280 ps from
RESET_B to Q, so the chain only has to add about 150 ps. Minimum-length stages
give 160 ps and a minimum pulse of 510 ps.

Skew between up and upb
-----------------------

Taking upb from Q_N put 50 ps between the up and upb edges. Q_N leads Q on a
clock edge and lags it on reset, so no fixed delay matches both. Both phases
are now taken from Q, with an always-on pass gate in place of one inverter,
which leaves 3 ps on the rising edge and 29 ps on the falling edge.

Down current lost at the bottom of the window
---------------------------------------------

With 0.5 um sources and a 0.16 V drop across the reference resistor, the
source drains sat at 0.12 V. The down current fell by 2.4 % at vlo - 50 mV and
the mismatch reached 2.4 %. The drop was raised to 0.2 V, the sources were
lengthened to 1 um and the cascodes to 1 um (NMOS), which keeps the DC mismatch
within 1 % from 0.35 V to 0.87 V at every corner.

Dump node sagging under pulses
------------------------------

In the first transient testbench the pump delivered 10 to 25 % less charge than
its DC current. Two single-stage amplifiers with 40 uA tails drove dump, but a
steady phase error draws Icp times the error over the period from dump, and
dump fell 150 mV below out. Every time a switch pair flipped, ns or ps moved by
that difference and the charge went to out. A 20 uA source into dump now
cancels the offset current's share in lock, a two-stage follower holds the mean
difference under 2 mV, and 10 pF on dump limits the step within a pulse. The
remaining error is the ratio of the ns and ps capacitance to the dump
capacitance, about 1 %.

Switches below the cascodes
---------------------------

Moving the switches below the cascodes kept ns and ps still, but each cascode
then turned off between pulses. About 1.5 pF of cascode gate capacitance had to
be recharged at every pulse, and the subthreshold tails took more than 20
reference cycles to reach a periodic state. The switches were put back above
the cascodes.

Pulse widths differ between testbench copies
--------------------------------------------

The testbench first took Iup as the charge difference between the leading and
in-phase copies divided by the set phase. The reset NAND's delay depends on
which input arrives last, so the up pulse grew by 491 ps for a 500 ps step and
the down pulse shifted by 17 ps. That read as 2 % of false mismatch. The
testbench now measures both widths in every copy and solves for Iup and Idn.

Pump took about 100 ns to act after en rose
-------------------------------------------

The first cut disabled the pump by tying the legs' mirror gates to the rails,
so en rising had to recharge several picofarads of mirror gate from the 20 uA
reference. In the closed-loop transistor run at tt the up pulses after loop
closure delivered a small part of their charge for the first tens of
nanoseconds while the offset sink acted at once, and the net charge over ten
cycles came out negative after a step that needed a positive one. The legs now
stay biased whatever en is, and en is folded into the switch gates (a NAND and
an inverter per side), so the pump acts from the first pulse after en rises. A
first attempt put a static enable switch in series with each out-side switch.
At slow the series PMOS left the up path too little gate drive at a vtune near
0.55 V, the up current nearly vanished and vtune fell to 0.29 V within ten
cycles, so the gating moved into the gates instead. The same edit removed a
doubled instance name (xgp0b) that had put two pass devices in parallel in one
leg.

Lock offset shrank at high codes
--------------------------------

The offset sink was a fixed 20 uA, so the lock offset was 0.89 ns at code 3
but only 0.38 ns at code 7, inside the modulator's +-0.42 ns swing, where the
pump's up/down mismatch folds the modulator noise. Each leg now has its own
offset unit on the leg's gate, a tenth of the leg, and the dump-side source
follows the code in the same way. The pump bench gives 0.73 ns at code 4 at tt.

Filter lost its margin to the varactor load
-------------------------------------------

The first filter (R1 7 kohm, C1 80 pF, C2 2 pF, R3 10 kohm, C3 1 pF) was
designed for about 1 pF of varactor load on vtune. The lpf bench measures
1.1 pF at vhi and 3.0 pF at vlo for the two varactors, so R3 and the load made
a pole at 5 to 8 MHz and loaded C2. With the measured load and the pump
current of each corner, the loop-gain model gives 42 to 53 deg at tt (291
MHz/V, code 3), 29 to 38 deg at slow (395 MHz/V, code 3) and 45 to 55 deg at
fast (239 MHz/V, code 4). A smaller R3 moves the pole above 20 MHz, and a wider
zero-to-pole spread (C1/C2 of 40) absorbs the crossover's spread over corner,
code step and load.

Pump bench too slow for one run a code
--------------------------------------

The first deck form of the pump bench ran 102 ns with a 5 ps step limit and
took 411 s at tt. Measuring cycles 6 to 10 instead of 8 to 14 with a 20 ps limit
takes 228 s and moves the currents by 0.3 % and the mismatch by 0.2 points.

Mismatch over 2 % at code 7 at slow
-----------------------------------

With the codes up to 7 that the new code rule uses, the pump bench at slow and
code 7 (about 425 uA) gave 2.96 % mismatch at vlo - 50 mV and -1.60 % at vhi +
50 mV. A DC sweep of one pump showed that widening the leg cascodes for code 7
moved the current but not its fall at the window's ends, while doubling the
steering switches halved the fall. The switches were doubled (16 um NMOS, 32 um
PMOS), and the same run gives 1.78 % at vlo - 50 mV and 1.49 % at vhi + 50 mV.

Loop under its bandwidth at tt and fast
---------------------------------------

The design review (finding M5) found the code rule at its top code in every
band at tt and fast, with a crossover of 1.16 to 1.25 MHz at tt and 0.89 to
0.94 MHz at fast against 1.85 to 2.00 MHz at slow. Two causes added up. The
pump's current followed the constant-gm bias, 23 % above nominal at slow and
7 to 10 % below at fast, and R1 moves the same way with the rppd corner, so
Icp R1 spread by 1.67 from slow to fast while the rule saw only Kvco. The
codes also reached only 350 uA at tt, too little for the measured Kvco of 171
to 298 MHz/V at tt and fast. The pump's reference is now vlo across eight
rppd units of R1's own width and length, so Icp R1 follows only vdd, and the
codes give 4 to 11 steps of 75 uA. The loop-gain model then holds every band
at every corner within 1.5 to 2.5 MHz (section 2.3 of "lanepll charge pump,
loop filter and power").

Mismatch at 1 mA from the dump step
-----------------------------------

With the wider pump and the earlier 10 pF on dump, a scratch run of the pump
bench deck at fast and code 7 (980 uA) gave an up/down mismatch of 4.55 % at
vhi + 50 mV, against 0.14 % from a DC sweep of the same pump. In the copies
whose divider is 1 ns off, the steered current moved dump by 80 mV, and ps or
ns carried that difference onto out when the next pulse started. 25 pF gave
1.99 %, and a single shared cascode for the legs at 25 pF gave 2.19 %. The
dump capacitor is now 50 pF with a cascode a leg, which gave 1.13 %, 0.72 %
and 0.95 % at vlo - 50 mV, vmid and vhi + 50 mV in the same run.
