===================
lanepll loop model
===================

1 Design
========

The loop model is an ngspice deck (bench/model.cir) that runs the whole loop in the
phase domain, so that a 2 ms temperature ramp takes minutes rather than days. The
oscillator is a Verilog-A block (bench/vco_phase.va, compiled by OpenVAF) that
integrates its frequency into a count of VCO cycles. The logic (rtl/, top
``lanepll_logic_cosim``) runs in d_cosim under Verilator, one library for each of
N = 26.0, 26 2/3 and 27.33. The detector, pump, filter and window comparators are
behavioural, and every one of their values is measured on the block's transistors
at the corner by the same bench run (``python3 -m lanepll.model``, bench
``model``). Every XSPICE delay in the deck is set explicitly.

The parts of the model and the block run that each one is taken from are listed
below.

==================  ==================================================  ============================================
Part                Model                                               Taken from
==================  ==================================================  ============================================
Oscillator          Verilog-A, 1/f^2 linear in the tank capacitance     vco.point (QVCO with its loads), 48 runs
Divider             Count crossing the sum of issued moduli             Exact by construction (section 2)
Detector            XSPICE tri-state flops, reset after 150 ps          Design value of the reset delay
Pump                B source: up, down and offset current of each       bench/model_pump.cir, DC sweep at each code
                    code, compliance shape against vcp
Filter              R1, C1, C2, R3 and C3 with both varactors           bench/model_filter.cir, .op and .ac
Preset              500 ohm to vmid on vcp, C1 and vtune                Sizing note of the preset switches
Window              vlo, vmid, vhi                                      Bias block operating point (model_filter)
Comparators         Threshold plus offset, sampled on the reference,    bench/model_comp.cir, 0.1 mV steps through
                    decision delay                                      each threshold
==================  ==================================================  ============================================

2 Oscillator and divider
========================

The oscillator's frequency is fitted as

.. math::

   \frac{1}{f^2} = a_0 + \sum_{k=0}^{3} b_k\,\mathrm{bit}_k + q\,c^2
                   + (c_1 + c_b c)\,\Delta v + c_2 \Delta v^2
                   + (t_1 + t_b c)\,\Delta T + t_2 \Delta T^2 + t_v \Delta T \Delta v

with 1/f^2 in ns^2, c the band code, Δv = vtune − vmid and ΔT = T − T_corner.
Since 1/f^2 is 4π^2 L C, the bank bits add their capacitance and the varactor adds
a quadratic C-V, so the fit is linear least squares on few points. The square term
of the code and the code's share of the varactor and temperature terms were added
after the first fit at tt: the QVCO's bank steps shrink from code 0 to 15 (in 1/f^2,
0.00172 to 0.00116 ns^2 a code at vlo − 50 mV) and the varactor's swing falls from
0.0049 to 0.0035 ns^2, which left a worst error of 55 MHz without them and 7 MHz
with them. The points are every band at vlo − 50 mV and vhi + 50 mV and bands 0,
5, 10 and 15 at vmid at the corner's temperature, and bands 0, 7 and 15 at both
edges at the other two of −40, 27 and 125 °C, all at the corner's process and supply
(48 QVCO runs of vco.point). The bench prints the worst error of the fit over these
points. Temperature enters the model only through the oscillator, driven by a node
that the ramp run sweeps.

The block keeps x, the count of VCO cycles less the sum of the moduli issued, so
x stays between −31 and a fraction of a cycle whatever the run length:

.. math::

   \frac{dx}{dt} = f(v_{tune}, \mathrm{band}, T) - N_k \frac{g(t)}{W}

A divider edge is the first time point at which x reaches zero. The edge fires a
one-shot whose dac_bridge output g is a triangle of rise and fall W = 20 ps, so
its area is W to within the placement of its corners, and the modulus in force
N_k is taken off x. Each divider cycle therefore holds exactly N_k VCO cycles
however late the modulus arrives (design review R11). The modulus is retimed as in
the transistor divider: the code taken at one divider edge sets the cycle that
starts at the next.

ngspice places no time point at a threshold crossing, nor at the end of a
dac_bridge ramp, so the block bounds its own step: to the time left before x
reaches zero plus 0.2 ps, and to the time left before the next corner of g. The
divider edge is therefore at most 0.2 ps late. Most cycles hold their modulus to
about 1e-6 of a cycle. About one cycle in 300 is off by up to 0.035 of a cycle,
where another event's time point falls inside the triangle, and the drift of a
60 us record stays under 1 ppm. The open-loop check of every bench run holds both
(section 4).

The logic's d_cosim instance has an output delay of 3 ns, above the largest time
step of 2 ns. d_cosim cuts the step to a third of its delay when an output changes
after the solver has run past the input, and an input edge in that gap may be lost
(a settling run of the loop bench lost a divider edge that way). With 3 ns the
modulus, which changes on the falling reference edge, still settles 0.33 ns before
the compared edge.

3 Detector, pump, filter and comparators
========================================

The pump current is

.. math::

   i_{cp} = e_n \left( u\, I_{up}(c)\, s_{up}(v_{cp}) - d\, I_{dn}(c)\, s_{dn}(v_{cp})
            - I_{off}(c)\, s_{dn}(v_{cp}) \right)

where u and d are the detector outputs (ramps of 20 ps), c the pump code from the
logic, e_n the pump enable, and I_up, I_dn and I_off the net currents of the held-up,
held-down and idle pump at vmid for each code 1 to 7 (bench/model_pump.cir sweeps the
output from 0 to vdd with each pump driven by its own bias block). The shapes s_up
and s_dn are the currents of code 7 at 50 mV, vlo − 50 mV, vmid, vhi + 50 mV and
vdd − 50 mV as shares of their value at vmid, so that the pump's compliance is
kept. The measurement is static, so charge sharing at the switches is not in the
model.

The filter values come from two small-signal runs of spice/lpf.sp at vmid: one
driven at vcp with vtune held, which gives R3 from the current through it, C1 + C2
at 1 kHz and R1 and C2 at 20 MHz, and one driven at vtune with vcp held and both
varactors attached, which gives C3 with the varactor load. The preset pulls vcp,
C1 and vtune to vmid through 500 ohm each while the logic holds preset high.

Each comparator sees a ramp of 0.1 mV a reference cycle through its threshold, fed
from the bias block's ladder, with the clock through 50 ohm. Its offset is the
ramp's value at the clock edge before its first high decision, and its decision
delay is the time from that edge. The model compares vtune with vhi and vlo plus
these offsets and samples the results on the rising reference edge after that
delay.

4 Runs and figures
==================

One bench run makes the block runs, the fits and then seven model runs at once, two
at a time:

- Open loop. The fit keeps its constant a0 alone, so the oscillator runs at a fixed
  frequency whatever vtune, band and temperature do, and every divider cycle must
  hold exactly its modulus. Since the fixed frequency is the fit's own, the run also
  shows that the model card reached the oscillator. The run (60 us, band
  search and modulator included) fails the bench if any cycle's count departs from
  its modulus by more than 0.05 cycle (a lost or added VCO cycle is a whole one) or
  the whole record drifts by more than 1 ppm.
- Cold starts at N = 26.0, 26 2/3 and 27.33 at the corner's temperature, 50 us each
  from reset release at 10 ns. lock_time_us is the worst time from reset release to
  the lock flag. The mean VCO frequency from 5 us after lock to the end must lie
  within 20 ppm of N times the reference, or the bench fails.
- Ramps at the same three N: a cold start at −40 °C, then from 45 us a ramp to
  125 °C over 2 ms and 20 us more at 125 °C. ramp_lol_flags counts rising edges of
  lol and relocks from the ramp's start. ramp_slips counts the excursions of the
  detector error (each divider edge against its reference edge, paired from the
  ramp's start) beyond one reference period. A ramp fails the bench if the loop has
  not locked before it starts.

The bench also prints, as notes, every block figure, the fit's worst error, the band
and pump code found by each cold start, the bank steps of each ramp, the phase
margin, bandwidth and closed-loop peaking of the linear loop at each cold start's
band and code (from the fitted Kvco at vmid, the measured filter and the mean of
the measured up and down currents), and the CPU time of each run.

The planted fault for this bench (tests/faults/comparator_inputs_swapped.patch)
wires the window comparator's input pair to the wrong filter nodes. The
comparator run then measures an inverted output, the model takes that polarity,
and the logic never sees vtune inside its window, so no cold start reaches the
lock flag and lock_time_us is not printed (row cold_start). On a scratch copy at
tt, with the fits of the tt development run, the cold start at N = 26 2/3 did not
lock within 50 us with the stand-in logic (band 15) nor with the project's logic
(band 7, no cal_fail).

``lanepll.model.step_response`` runs bench/model_step.cir, the same loop with the
modulator alone (loop_logic, N = 26 2/3) and a fixed band and pump code, from
lock: vtune starts where the fit gives 4.0 GHz, the loop settles for 3 us, and the
reference then moves by 0.5 ns. It returns the VCO phase error at each divider edge
after the step against the ideal N f_ref phase, for the loop bench to compare with
its settling run. The loop bench gives it an oscillator built from its own fit of
the chosen band (1/f^2 as a quadratic of vtune, every bank and temperature term
zero) and seeks the lock voltage within that fit's span.

5 Results
=========

The model bench has not yet been run whole with the project's logic, which
reached this branch only after the runs below. Three cold starts with it were
made by hand at tt (development run, the block fits of the tt development run
below): each locked 22.63 us after reset release, at N = 26.0, 26 2/3 and 27.33 in
bands 9, 7 and 5 with pump code 4 and no cal_fail, with a mean frequency after lock
of −2.89, −2.15 and −2.15 ppm, in 15 to 16 s of CPU each. The bench runs below were
made with a stand-in logic of the same ports, kept outside the
repository, which runs the bias wait, the band search, the modulator, a lock
detector and a tracker after the rules of the architecture's logic section, with
pump code 4 in every band. They show that the model runs, what its block figures
are and what it costs. Their lock time, flags and slips are those of the
stand-in, not of the product's logic.

The figures of the model bench runs are given below (model, schematic blocks,
``signoff sim signoff/lanepll.toml model`` at the commit named, two ngspice
processes at once on a shared machine, stand-in logic).

=========================  ==========================  ==========================
Figure                     tt (2a748ec)                slow (09fb764)
=========================  ==========================  ==========================
lock_time_us               21.27                       not printed (see below)
ramp_lol_flags             15 (stand-in, see below)    not printed
ramp_slips                 0                           not printed
Bench CPU (user + system)  2287 s + 64 s               2235 s + 62 s
Bench wall time            26 min 45 s                 23 min 39 s
Largest ngspice memory     0.93 GB                     not recorded
=========================  ==========================  ==========================

At slow the bench failed its own open-loop check and printed no figure: over 9555
divider cycles of 9 moduli the worst cycle was 0.036 cycle off its modulus, within
the 0.05 allowed, but the record drifted by −1.90 ppm against the 1 ppm allowed
(model failure notes). Its runs had ended by then. Read from their event records
(not bench figures), the cold starts locked 20.84, 20.84 and 21.27 us after reset release at
N = 26.0, 26 2/3 and 27.33 in bands 8, 6 and 5 (none at an end code), and each
2 ms ramp took 564 to 568 s of CPU.

At tt each 2 ms ramp took 702 s of CPU (about 94 time points a reference cycle)
and each 50 us cold start 14 to 18 s; the block runs took about 9 minutes of the
wall time, most of it the 48 QVCO runs. The flags are the stand-in's own: it
compares the difference of two 16-bit divider counts with 64 in 32-bit arithmetic,
so the count window that spans the counter's wrap (every 65536 divider cycles,
437 us) reads unequal, which gives a flag and a relock about every 437 us of each
ramp. A fix of the stand-in's gray code before the slow run did not reach this
fault, so the slow ramps carry the same flags. The bench
misses the aim of 10 minutes a corner on two cores by a factor of about 2.7;
section 6 says where the time goes.

The block figures are listed below. Those at tt come from a development run of the
same block decks on the day of the tt run (05:38 to 05:45), since the bench's own
notes of the tt run were overwritten by the slow run; those at slow were read from
the slow run's block records.

======================================  ===============================  ===============================
Figure                                  tt                               slow
======================================  ===============================  ===============================
vlo, vmid, vhi                          0.4200, 0.6000, 0.7800 V         0.3988, 0.5697, 0.7406 V
R1, C1, C2                              7.013 kohm, 80.06 pF, 2.017 pF   7.865 kohm, 88.09 pF, 2.217 pF
R3, C3 with both varactors              9.987 kohm, 2.702 pF             11.196 kohm, 2.792 pF
Comparator offset (hi, lo)              +0.25 mV, +0.25 mV               +0.35 mV, +0.25 mV
Comparator decision delay (hi, lo)      0.76 ns, 1.66 ns                 1.18 ns, 2.55 ns
Pump code 4: up, down, offset           202.1, 201.6, 19.95 uA           248.3, 248.8, 24.64 uA
Pump mismatch, codes 1 to 7             −1.32 % to +0.29 %               −4.01 % to +0.49 %
Oscillator fit, worst error             7.07 MHz (48 QVCO runs)          16.2 MHz (48 QVCO runs)
Kvco at vmid, bands 0, 5, 10, 15        from the fit                     554, 415, 326, 263 MHz/V
======================================  ===============================  ===============================

The comparator offsets include the ramp's lag behind its 20 ns input filters
(about 0.1 mV). The tt loop figures of the same development run, at pump code 4,
were a phase margin of 42.9 to 45.2 degrees, peaking of 2.36 to 2.75 dB, a
bandwidth of 1.94 to 2.14 MHz, an open-loop worst count error of 0.032 cycle and a
drift of −0.40 ppm over 9505 cycles, and a closed-loop mean frequency of +0.73 to
+0.99 ppm.


6 Limits of the model
=====================

- Temperature moves the oscillator alone; the pump currents, filter values,
  window and comparator offsets are those of the corner's temperature.
- The detector's reset delay is the design value of 150 ps, not a measurement.
- The pump figures are static; switching charge and the replica amplifier's
  transient are not modelled.
- Divider and retime delays are not modelled; they add a constant to the detector
  error, which the loop takes up.
- The comparators' offsets are systematic only (no mismatch samples).
- The bench's CPU time is spent mostly in the ramps, at about 94 time points a
  reference cycle: ngspice restarts its step after every event (reference corners,
  detector and pump edges, the divider's one-shot and its triangle, the logic's
  outputs). A reference made of digital gates (a NAND fed back through half a
  period) took a third of the time points away in a trial, but its phase was not
  yet where the deck asked for it, so it is not in the deck.
