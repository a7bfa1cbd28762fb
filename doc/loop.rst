===========================
lanepll closed-loop bench
===========================

1 Two-run form
==============

The closed loop is judged in two runs at each corner, because the whole transistor
deck is far too slow to settle in one (section 3). Both runs are made by one command
bench (``python3 -m lanepll.loop``), which includes the signoff header and the
corner's netlist of every leaf block.

1. The settling run. The reference buffer, bias, phase detector, pump, filter and
   the two varactors are transistors. The oscillator is an XSPICE d_osc whose
   tuning curve is fitted at the corner from the VCO bench (band preset, five
   vtune points of that band), and the divider is a behavioural multi-modulus
   counter with the modulator in d_cosim (bench/behav_div.sv), retiming its
   modulus on its own output edge as the transistor divider does. The run starts
   with the preset vtune that gives 4.0 GHz on the fit, the divider aligned 0.5 ns
   behind the lock offset (reference leading), and runs 540 reference cycles.
   It gives freq_error_ppm and phase_drift_ps, both taken from the oscillator's
   edges against the ideal N f_ref edge train (lanepll/phase.py).
2. The transistor run. Every block is transistors (spice/lanepll.sp), the modulator
   runs in d_cosim and drives the retime flops. The oscillator starts from a small
   initial tank current with vtune preset, and runs with the pump off until the
   divider is running. The reference then takes a phase jump that leaves it
   leading the divider by the lock offset plus or minus 0.5 ns, and the pump is
   enabled just after the next divider edge, when the detector is idle. Ten
   reference cycles follow. count_errors counts divider cycles whose number of VCO
   cycles (zero crossings of I minus Ib) differs from 16 + P read on the retime
   flops. sign_errors counts the runs (one a step sign) whose net pump charge
   over the ten cycles, taken from the filter's capacitor voltages, has the wrong
   sign.

The settling run fails the bench when vtune leaves vlo..vhi from loop closure to
the end of the run. The band code is a constant of the testbench in both runs.

2 Bring-up
==========

The settling run was first closed with every block as a behavioural stand-in
(bench/models.sp), and the blocks were then swapped for their transistors one at a
time, keeping the loop locked at each swap. The figures below are from those runs
at tt on the schematic, with a fixed 250 MHz/V oscillator fit.

BRINGUP_TABLE

3 CPU time of the whole transistor deck
=======================================

SLICE_TEXT
