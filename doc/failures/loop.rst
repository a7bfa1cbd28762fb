=============
Loop failures
=============

Offset current pulled vtune down before the loop closed
--------------------------------------------------------

In the first settling runs the pump was enabled at time zero. Its 20 uA offset
sink ran for 40 ns before the first divider edge and pulled vtune from 0.60 V to
0.36 V, so the run began with a large frequency error and left the window. The
pump is now enabled 1 ns after the first divider edge, when the detector is idle.

Behavioural divider divided by 16 at first
------------------------------------------

The d_cosim outputs read 0 until the modulator's first output event, so the
behavioural divider's first cycles took P = 0 (16 cycles). The divider's input is
now gated until the modulator output is valid, and the alignment is measured from
the eighth divider cycle on.

Alignment moved by part of a cycle more than asked
--------------------------------------------------

Shifting the divider's start also changes which modulator output its first cycle
takes, so the mean lag moved by up to one VCO period more than the shift. The
alignment now repeats from the measured lag, up to six times, and fails the bench
unless it lands within 20 ps of the target.

Vtune jump with an earlier pump revision
----------------------------------------

With an earlier revision of the pump the settling run at tt stayed 28 ppm off,
because vtune jumped by about 30 mV at 1.5 us while the detector pulses stayed
normal, so the pump itself delivered the extra charge. The pump was reworked (a
two-stage replica follower and a 10 pF dump capacitor) and the same swap then
settled to 0.13 ppm and 0.22 ps.

Whole deck had no operating point
---------------------------------

The whole transistor deck failed its operating point, in gmin and source
stepping, because the divider's latches have no easy DC solution. Starting with
uic instead left the bias block off (vbn at 0.1 V) and the tanks swinging 4 V.
The deck now takes the operating point with a 1 Gohm shunt on every node and a
nodeset on vbn, and a 20 mV offset on the I tank at the operating point starts
the oscillator within 2 ns.

VCO runs inside the loop bench lacked the qvco level
----------------------------------------------------

The signoff netlist holds the leaf blocks only, so the oscillator fit failed with
"unknown subckt qvco". The loop bench now writes one file that includes the leaf
netlist and the levels above it (qvco, mmd, lanepll).

Phase steps of one VCO period in the settling run (open)
--------------------------------------------------------

In the settling run at tt with pump code 3, the VCO phase against the ideal
N f_ref phase stepped by about −250 ps, one VCO period, at 0.37, 1.4 and
2.3 us, and the loop then pulled the divider back onto the reference. Such a
step means that one divider cycle held one VCO cycle more than the modulator
asked, so the behavioural divider or its d_cosim input handling is suspected,
not the transistor blocks. The divider edges were about 1 ns behind the
reference then, far from the modulator's update on the reference falling edge.
The cause was not found. The settling figures at 480 cycles still met their
rows at tt (16.3 ppm and 3.4 ps) in that run, with little margin.
