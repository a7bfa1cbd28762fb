===================
lanepll loop model
===================

1 Design
========

The loop model is an ngspice deck (bench/model.cir) that runs the whole loop in the
phase domain, so that a 2 ms temperature ramp takes minutes rather than days. The
oscillator is a Verilog-A block (bench/vco_count.va, compiled by OpenVAF) that
integrates its frequency into a count of VCO cycles. The reference is a ring of one
XSPICE NAND gate with half a period of delay each way, so its edges are digital
events at exact times and place no analog breakpoint. The logic (rtl/, top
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
Oscillator          Verilog-A, 1/f^2 linear in the tank capacitance,    vco.point (QVCO with its loads), 46 runs,
                    against the settled vtune                           each filed at its settled vtune
Varactor gates      Gate error as a vtune shift of opposite sign,       bench/biasstart.cir, transient of the bias
                    bounded to the fit's span                           block and both varactor pairs from bias_en
Divider             Count crossing the sum of issued moduli             Exact by construction (section 2)
Detector            XSPICE tri-state flops, reset after 150 ps          Design value of the reset delay
Pump                B source: up, down and offset current of each       bench/model_pump.cir, DC sweep at each code
                    code, compliance shape against vcp
Filter              R1, C1, C2, R3 and C3 with both varactors           bench/model_filter.cir, .op and .ac
Preset              500 ohm to vmid on vcp, C1 and vtune                Sizing note of the preset switches
Window              vlo, vmid, vhi                                      Bias block operating point (model_filter)
Comparators         Threshold plus offset, sampled on the reference,    bench/model_comp.cir, 0.1 mV steps through
                    decision delay                                      each threshold, and 16 mismatch runs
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
with them. The points are every band with vcp at vlo − 50 mV and vhi + 50 mV and
bands 0 and 15 at vmid at the corner's temperature, and bands 0, 7 and 15 at both
edges at the other two of −40, 27 and 125 °C, all at the corner's process and
supply (46 QVCO runs of vco.point). Behind the filter, vtune settles above the vcp
that a run holds, by up to 33 mV (design review, finding M3), so each frequency is
filed at the mean vtune of its run's measured window. The bench prints the worst
error of the fit over these points and the worst vtune − vcp of the corner. On the
block runs of one tt bench run (working tree, 2026-12-23) the worst vtune − vcp was
+23.0 mV, and the fit's worst error was 5.39 MHz on the settled vtune against
6.27 MHz on vcp. Bands 5 and 10 at vmid were fitted too until this release. With the 48
runs of a tt block run at commit f902192 the worst error was 9.69 MHz, and a fit
without those two points gave 9.66 MHz over all 48 (worked from that run's
records), so they were dropped. A fit without band 7 at the other temperatures
would give 18.4 MHz over all 48 points, so band 7 stays.

Temperature enters the model only through the oscillator, driven by a node
that the ramp run sweeps.

The block keeps x, the count of VCO cycles less s, the sum of the moduli issued
taken modulo 64:

.. math::

   \frac{d(x + s)}{dt} = f(v_{tune}, \mathrm{band}, T)

A divider edge is the first time point at which y, x wrapped into −32 to +32,
reaches zero, and the edge adds the modulus in force N_k to s. The oscillator
integrates x + s, so a step of s takes exactly N_k off x wherever the time
points around the step fall, and a wrap of s adds 64 to x, which y does not
see. Each divider cycle therefore holds exactly N_k VCO cycles however late the
modulus arrives (design review R11). The modulus is retimed as in the transistor
divider: the code taken at one divider edge sets the cycle that starts at the
next. x itself grows to some 8.5 million over a 2 ms ramp, which double
precision holds to about 1e-9 cycle.

s is held by a 6-bit adder and register of XSPICE gates and flip-flops. Each
divider edge adds 16 plus the code that the retime stage holds just before the
edge, the modulus of the cycle that the edge starts. Each bit reaches the analog
side through a d_to_real and a real_to_v bridge, which set no breakpoint, so s
places no time point of its own. Every bridge is loaded at each Newton
iteration, and a 24-bit sum that never wrapped cost 50 % more CPU a time point
than 6 bits (hand runs, section 6). The step is bounded to the time left before
y reaches zero plus 0.2 ps, so the divider edge is at most 0.2 ps late.

Until this release x was brought down by a pulse of area N_k drawn by two
dac_bridge outputs, which was exact only with a time point on each of its four
corners. The pulse and its breakpoints took about half of the time points of a
ramp (section 6).

The logic's d_cosim instance has an output delay of 3 ns, above the largest time
step of 2 ns. d_cosim cuts the step to a third of its delay when an output changes
after the solver has run past the input, and an input edge in that gap may be lost
(a settling run of the loop bench lost a divider edge that way). With 3 ns the
modulus, which changes on the falling reference edge, still settles 0.33 ns before
the compared edge.

Varactor gate bias
------------------

Each varactor gate is biased from vbias through 2 Mohm, and the bias block is off
in reset, so at power-up every gate starts from 0 V and charges for tens of
microseconds (design review, finding M1). The oscillator has a gate input, gerr,
which carries the mean of the four gates less their operating point with the bias
on, the state that the fit's QVCO runs saw. The varactor sees its gate less vtune,
so the block takes a gate error as a vtune shift of the opposite sign. The shifted
voltage is bounded to the span of the settled vtunes of the fit's points at the
corner's temperature, because the fit is not trusted outside it. vtune's own
excursions are not bounded. The ports of the block are listed below.

=========  =====================================================================
Port       Meaning
=========  =====================================================================
x          Count of VCO cycles less the moduli issued (section 2)
vtune      Tuning voltage, V
gerr       Mean varactor gate less its operating point, V
b0 to b3   Band bits, high above 0.5 V
temp       Temperature, in °C as a voltage
s          Sum of the moduli issued, modulo 64
=========  =====================================================================

The gate error comes from a transistor run of the bias block and both varactor
pairs (bench/biasstart.cir), which the bench makes at the corner with its other
block runs. The deck writes its record with wrdata to gates.txt in the columns
below, with time zero at bias_en rising and every node discharged at the start.

=======  ==============  ================================================
Column   Vector          Use
=======  ==============  ================================================
1, 2     v(xvari.ga)     Gate of the I core's varactor pair, side a
3, 4     v(xvari.gb)     Gate of the I core's varactor pair, side b
5, 6     v(xvarq.ga)     Gate of the Q core's varactor pair, side a
7, 8     v(xvarq.gb)     Gate of the Q core's varactor pair, side b
9, 10    v(vbias)        Bias block's varactor bias (read, not used)
=======  ==============  ================================================

Each vector takes a time column and a value column. A record that cannot be read,
whose times do not start at zero and rise, whose gates start more than 50 mV from
0 V, or whose mean gate ends more than 2 mV from the operating point fails the
bench. The mean gate error is reduced to 32 points, each placed where the lines
through the points chosen so far depart most from the record, and the bench fails
if the lines depart from the record by more than 2 mV anywhere. The points drive a
pwl() source of the model deck (parameters gt_0 to gt_31 in seconds and ge_0 to
ge_31 in volts, and the span as vlow and vhigh). They are placed from the model's
own bias_en, which rises 33.0 ns into the run, 23 ns after reset release: the
third rising reference edge after the release (two synchroniser stages and the sequencer's step out of
RESET) and the logic's output delay of 3 ns. A run that moves its reset release
or reference start gets the points moved with them. Every run of bench/model.cir
records bias_en and fails unless it rose once, within 1 ps of the points' time
zero, and stayed high.
The source is part of the model's shared run parameters, so every run that starts
from reset sees it: the cold starts, the end-code starts, the ramps and the drift
run. The open loop keeps the fit's constant alone, so the gate error does not move
its oscillator.

The mapping was checked with hand runs of a copy of bench/vco.cir in which the
QVCO's vbias pin sits on the bias block's vbias plus an offset (tt, band 7,
schematic, working tree, 2026-12-23, five runs of 8 to 9 s of CPU each). With the
gates 100 mV low and vcp at vmid the QVCO ran at 3.95763 GHz with vtune at
0.6091 V, 20.3 MHz above the run with settled gates once the 4.8 mV between the
two vtunes is taken out at the measured 229 MHz/V. A 100 mV rise of vtune gives
22.9 MHz there, so a gate error acts as 0.89 of a vtune shift of the opposite
sign and the model overstates a small one by about a tenth. With the gates 400 mV
low the QVCO ran at 4.0136 GHz, where the bound holds the model at the fit's
3.9921 GHz at the span's top (0.844 V). The bound therefore understates a large
gate error, and a cold start in the model sees a smaller frequency error early
in the gates' charge than the QVCO would.

A cold start begins at power-up, which the model places at reset release, 10 ns
into the run. The supply and the run enable are taken to come up at that moment,
and lock times count from it. The bias-start deck takes its operating point with
bias_en low, the state in reset, in which vbias and every gate sit at 0 V.

3 Detector, pump, filter and comparators
========================================

The pump current is

.. math::

   i_{cp} = e_n \left( u\, I_{up}(c)\, s_{up}(v_{cp}) - d\, I_{dn}(c)\, s_{dn}(v_{cp})
            - I_{off}(c)\, s_{dn}(v_{cp}) \right)

where u and d are the detector outputs (ramps of 20 ps), c the pump code from the
logic, e_n the pump enable, and I_up, I_dn and I_off the net currents of the held-up,
held-down and idle pump at vmid for each code 0 to 7 (bench/model_pump.cir sweeps the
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

Each comparator sees a ramp of 0.1 mV a reference cycle from 3 mV below to 3 mV
above its threshold, fed
from the bias block's ladder, with the clock through 50 ohm. Its offset is the
ramp's value at the clock edge before its first high decision, and its decision
delay is the time from that edge. The model compares vtune with vhi and vlo plus
these offsets and samples the results on the rising reference edge after that
delay.

Sixteen more runs of the same deck take the kit's mismatch sections, with
.option seed 1 to 16 in the corner's header, and a ramp of 1 mV a cycle from
24 mV below to 24 mV above each threshold, so that a comparator at 5σ still
decides on it. The spread σ of each comparator's offset is the sample standard
deviation over these runs. The ramp's lag behind the input filters (near 3 mV at
this slope) is the same in every sample, so it drops out of σ. Every comparator
run takes a step limit of 50 ps. On the 16 seeds at slow (hand
runs of the working tree, hand headers, 2026-12-23) 30 of the 32 decisions fell
on the same clock edge at both limits and two lo decisions one edge (1 mV) later
at 50 ps. σ was 4.58 mV (hi) at both, and 3.51 mV at 10 ps against 3.43 mV at
50 ps (lo), for 515 s of CPU at 10 ps and 132 s at 50 ps. The nominal run was
made again by hand at 50 ps at tt, from the folder of the model bench at commit
fc87b73, and at 10 and 50 ps at slow and fast with hand headers. Each decision
fell on the same clock edge at both limits, so every offset was the same. The
decision delays moved by up to 33 ps, and the model's comp_delay, the longer of
the two, by 0, 30 and 33 ps at tt, slow and fast (of 1.658, 2.551 and 1.292 ns
at 10 ps), against a reference period of 6.67 ns. The run took 10 to 12 s of CPU
against 45 to 52 s. The ramps of
section 4 set each offset at its nominal value ∓3σ, the hi comparator's lowered
and the lo comparator's raised (``lanepll.model.opposed_offsets``). Of the two
opposed pairings this one leaves the narrower window, which is the harsher case
for finding R10 of the design review. After a step from vhi the loop lands below
vmid and overshoots towards vlo. An early hi decision makes the step from a lower
vtune, so the landing is lower still, and an early lo decision meets the
overshoot sooner. The step from vlo is the mirror image.

4 Runs and figures
==================

One bench run makes the block runs (the bias start among them) and the fits, then
the open loop, the three cold starts and the two end-code starts, then the 16
comparator mismatch runs, and then the three ramps and the drift run, up to four
runs at a time. The mismatch runs and the ramps run only when the three cold
starts have locked, since a loop that never locks fails row cold_start anyway,
and the comparators' spread and 2 ms runs would add nothing to that. The planted
fault with the comparator inputs swapped therefore costs the block runs and the
starts alone.

- Open loop. The fit keeps its constant a0 alone, so the oscillator runs at a fixed
  frequency whatever vtune, band and temperature do, and every divider cycle must
  hold exactly its modulus. a0 is set so that the fixed frequency lies 10 MHz above
  the target of N = 26 2/3 (4.0100 GHz). That is 1.3 counts of the fine search,
  inside its end tolerance of 4, so the search ends, the loop closes and the
  modulator issues its moduli, and the frequency differs from the deck's default
  of 4 GHz, so a constant that never reached the oscillator fails the counts. The
  run (60 us, band search and modulator included) fails the bench if any cycle's
  count departs from its modulus by more than 0.05 cycle (a lost or added VCO
  cycle is a whole one), if the whole record drifts by more than 1 ppm, or if it
  holds fewer than five distinct moduli within the MASH 1-1-1's range (the integer
  part of N less 3 to plus 4, 23 to 30). A modulator of second order issues only
  four values there, so five show that all three stages acted. The search's
  modulus 31 and the retime's reset value 16 lie outside that range.
- Pump-code table. After the block runs, the bench applies the loop bench's
  loop-gain rule (``lanepll.loopgain.pump_code``) to each band's Kvco, taken from
  the fit across the window (vlo to vhi) at the corner's temperature, and builds
  the sixteen codes into the logic in place of the registers' reset table (code
  4 in every band), one library a value of N in the corner's run folder
  (parameters ICP_LOW_RESET and ICP_HIGH_RESET of the d_cosim wrapper). The
  product's registers take such a table by a bus write; the model has no bus.
  A cold start whose logic drove another code than the table's for its band
  fails the bench.
- Cold starts at N = 26.0, 26 2/3 and 27.33 at the corner's temperature, 50 us each
  from power-up (reset release at 10 ns), with the varactor gates charging from
  0 V as the bias-start run gives them. The bench prints the worst time from
  power-up to the lock flag as a note; row cold_start reads lock_time_us from the
  coldstart bench. A start fails if lock falls or lol rises at any time
  after its first lock flag within the run, and the mean VCO frequency from 5 us
  after lock to the end must lie within 20 ppm of N times the reference, or the
  bench fails.
- End-code starts (finding S3 of the design review): the cold start at N = 26.0
  with the fit's constant a0 moved so that band 15's vmid frequency lies 25 MHz
  above 3.9 GHz, and the one at N = 27.33 with band 0's vmid frequency 25 MHz
  below 4.1 GHz; every band moves with it. The search then ends at the end code
  with the count about 2.75 counts off, inside the logic's end tolerance of 4
  counts (36 MHz) and inside the band's reach from vmid, so the loop must close
  and lock on the end band without cal_fail, as in the logic bench's end-code
  cases. Such a start counts in the worst lock time (of all five); one that
  ends elsewhere, sets cal_fail, never locks, loses its lock or misses 20 ppm
  is reported in a note instead.
- Ramps at the same three N: a cold start at the ramp's first temperature, then
  from 45 us a ramp to the other end of −40 to 125 °C over 2 ms and 20 us more
  there. The window comparators carry the opposed 3σ offsets of section 3. At
  every corner the fit's oscillator slows as it warms, so a rising ramp pushes vtune
  towards vhi and the tracker steps to lower codes, and a falling ramp steps to
  higher codes. The bench takes the direction of each step from the fit. N = 26.0 runs from −40 to 125 °C and N = 27.33 from 125 to
  −40 °C. The step from vhi is the case of finding R10, and N = 26.0 sits in the
  higher codes, where Kvco is lowest. Both edge ramps then step towards the
  middle of the bank, clear of the end codes. N = 26 2/3 keeps the band of its own
  search and runs from −40 to 125 °C.
- Lock placement of the edge ramps (``lanepll.model.edge_ramp_params``). The
  band is the one whose vmid frequency lies nearest the target at the start
  temperature, and the drift's sign from the fit at vmid over the ramp gives the
  neighbour that the tracker must step to. The fit's constant a0 is moved, every
  band moving with it, so that at the start temperature the target lies between
  the band's vmid frequency and the neighbour's, 1.5 counts of the search's fine
  pass (13.6 MHz, a count being 31 times 150 MHz over 512) from their midpoint. The
  lock then sits about a quarter of a band step from vmid towards the edge, about
  as far as a correct search allows, and the search's count resolution of one
  count cannot pick the neighbour. A ramp whose search ends on another band fails.
- Added drift of the edge ramps. At every corner the drift of the fit alone
  cannot take such a lock past the window edge (section 5), since the band's
  reach from vmid to its window edge exceeds the drift by more than the lock's
  offset from vmid. A linear temperature term, zero at the start temperature, is
  therefore added to the fit's own wherever it falls short, so that at the end of
  the ramp the band at its window edge (offset included) falls a quarter of a
  band step short of the target. The tracker must step before then. The fitted
  and added drift are printed as notes.
- Ramp judges. ramp_lol_flags counts rising edges of lol and relocks from each
  ramp's start. ramp_slips counts the excursions of the detector error (each
  divider edge against its reference edge, paired from the ramp's start) beyond one
  reference period, over the three ramps and the end-code drift run below. A ramp
  fails the bench if the loop has not locked before it starts, if it stepped back
  (a step followed by a step the other way), or, for an edge ramp, if it made no
  step or a step against its drift. Steps after a loss of lock come from the
  sequencer's retry and are left to the flags. A failed ramp leaves both figures
  unprinted.
- End-code lock detection (finding S4 of the design review), run beside the
  ramps: at N = 27.33 the fit's constant is moved so that band 1's vmid frequency
  lies 12.5 MHz under 4.1 GHz, and its four temperature terms are replaced by one
  linear term that takes every band 150 MHz lower over a ramp of 150 us from
  30 us. The model's temperature input reaches only the oscillator, so the ramp
  is an oscillator drift of 1 MHz/us and nothing else. The loop must lock before
  the drift, the tracker must step once, from band 1 onto band 0, with no loss
  of lock on that step although vtune stays above vhi while the loop pulls it in,
  and exactly one loss must follow, more than the tracker's 2 us hold-off after
  the step, when band 0 runs out, with no relock. The sequencer's retry after
  that loss searches the bands again, so band steps after the loss are not
  judged. A run that breaks any of these leaves ramp_lol_flags unprinted, which
  fails row ramp_loss_of_lock; ramp_slips is still printed. Slips are counted
  from the drift's start up to the first loss of lock and add to ramp_slips. Past
  the loss band 0 is out of reach, and the slips there are the loss that the flag
  reports.

The bench also prints, as notes, every block figure, the fit's worst error and
worst vtune − vcp, the gate bias start (the gates' settling time within 2 mV and
the departure of the 32 points), the band and pump code found by each cold start,
the comparators' σ and the offsets that the ramps take, the lock placement and
drift of each edge ramp, the bands at the start and end of every ramp with each
step and its time and the worst detector error, the accepted time points of each
ramp run a reference cycle (from ngspice's count), and the CPU time of each run. It
prints the linear loop of every band and of each cold start's band, and the
extremes over the sixteen bands, with the bands where they fall. Each loop takes
the band's Kvco across the window (vlo to vhi) from the corner's fit, the measured
filter, and the mean of the measured up and down currents of the code that the
model's pump-code table gives the band. Its figures are the open-loop unity-gain
frequency, the closed-loop −3 dB bandwidth, the phase margin and the closed-loop
peaking, computed by lanepll/loopgain.py (phase_margin, bandwidth, peaking) at
N = 26 2/3 for the bands and at the start's own N for a cold start.

The planted fault for this bench (tests/faults/comparator_inputs_swapped.patch)
wires the window comparator's input pair to the wrong filter nodes. The
comparator run then measures an inverted output, the model takes that polarity,
and the logic never sees vtune inside its window, so no cold start reaches the
lock flag and the ramps are not run, which leaves ramp_lol_flags and ramp_slips
unprinted.
The bench run on a patched copy at tt is given in section 5. The fault's rerun
through signoff at every corner has not been made.

``lanepll.model.step_response`` runs bench/model_step.cir, which keeps the earlier
oscillator (bench/vco_phase.va, a triangle of 20 ps rise and fall) and the
reference from pulse sources. It is the same loop with the
modulator alone (loop_logic, N = 26 2/3) and a fixed band and pump code, from
lock: vtune starts where the fit gives 4.0 GHz, the loop settles for 3 us, and the
reference then moves by 0.5 ns. It returns the VCO phase error at each divider edge
after the step against the ideal N f_ref phase, for the loop bench to compare with
its settling run. The loop bench gives it an oscillator built from its own fit of
the chosen band (1/f^2 as a quadratic of vtune, every bank and temperature term
zero) and seeks the lock voltage within that fit's span.

5 Results
=========

The model bench was run at each corner with the project's logic (rtl/, top
``lanepll_logic_cosim``), one corner at a time with two ngspice processes on a
shared machine (model, schematic blocks, ``LANEPLL_JOBS=2 signoff sim
signoff/lanepll.toml model --corner CORNER`` at the commit named). Its figures
are listed below. Commit da0a9d4 differs from 0bac15c only in the wording of a
note that the bench prints. The CPU time is that of the whole signoff sim
command (user + system, from ``time -v``).

=============================  ===================  ===================  ===================
Figure                         tt (0bac15c)         slow (da0a9d4)       fast (0bac15c)
=============================  ===================  ===================  ===================
lock_time_us                   22.636               22.636               22.636
ramp_lol_flags                 0                    0                    0
ramp_slips                     0                    0                    0
Open loop, worst cycle         8.45e-4 cycle        6.79e-4 cycle        5.60e-4 cycle
Open loop, drift               +0.150 ppm           +0.151 ppm           +0.153 ppm
Oscillator fit, worst error    9.66 MHz             18.29 MHz            23.94 MHz
CPU of the block runs          299 s                423 s                300 s
CPU of each 2 ms ramp          408 to 453 s         436 to 449 s         408 to 426 s
Bench CPU (user + system)      1539 s + 91 s        1715 s + 96 s        1523 s + 87 s
Bench wall time                17 min 22 s          19 min 00 s          16 min 55 s
Largest process memory         0.93 GB              0.93 GB              0.93 GB
=============================  ===================  ===================  ===================

Every cold start locked 22.64 us after reset release with pump code 4 and no
cal_fail, with a mean frequency after lock within +0.02 ppm. The bands found at
N = 26.0, 26 2/3 and 27.33 were 9, 7 and 5 at tt, 8, 6 and 5 at slow and 11, 7
and 5 at fast, none at an end code. No ramp stepped the bank: the tracker held
each band from −40 to 125 °C, and the worst detector error over a ramp was
0.92 to 1.17 ns. Each 50 us cold start took 10 to 12 s of CPU and the 60 us open
loop 12 to 13 s. The open-loop records held 8552 to 9080 divider cycles. At slow
and fast they held 9 moduli. At tt the fit's constant gives a fixed 4.42 GHz, at
which the band search never ended, so every cycle but the first had modulus 31.

The linear loop at each cold start's band and code 4 (fitted Kvco at vmid,
measured filter, mean of the up and down currents) had a phase margin of 61.7 to
63.5 degrees at tt, 64.7 to 65.2 at slow and 51.8 to 55.9 at fast, with
bandwidths of 0.82 to 0.97, 1.46 to 1.60 and 0.60 to 0.73 MHz and peaking of 1.82
to 2.07, 1.08 to 1.16 and 2.72 to 3.19 dB.

The bench costs 27 to 30 CPU minutes a corner, against an aim of 10. The ramps
take 1,240 to 1,330 s of it and the block runs 300 to 420 s (section 6). Before
the changes of this release (a triangle pulse and a reference from pulse sources) the
same bench took 2,351 s at tt and 2,297 s at slow, with 560 to 700 s a ramp at
about 94 time points a reference cycle; the ramps now take about 48. With the
comparator inputs swapped (tests/faults/comparator_inputs_swapped.patch, a
patched copy at commit da0a9d4, tt, one ngspice process, ``python3 -m
lanepll.model``) no cold start locked, lock_time_us was not printed, the ramps
were not run and the bench took 363 s of CPU.

The block figures of the same runs are listed below.

======================================  ===========================  ===========================  ===========================
Figure                                  tt                           slow                         fast
======================================  ===========================  ===========================  ===========================
vlo, vmid, vhi                          0.4200, 0.6000, 0.7800 V     0.3988, 0.5697, 0.7406 V     0.4412, 0.6303, 0.8194 V
R1, C1, C2                              2.490 kohm, 200.0, 5.009 pF  2.788 kohm, 220.1, 5.511 pF  2.226 kohm, 180.0, 4.509 pF
R3, C3 with both varactors              1.989 kohm, 2.700 pF         2.218 kohm, 2.790 pF         1.785 kohm, 2.972 pF
Comparator offset (hi, lo)              +0.25 mV, +0.25 mV           +0.35 mV, +0.25 mV           +0.15 mV, +0.15 mV
Comparator decision delay (hi, lo)      0.76 ns, 1.66 ns             1.18 ns, 2.55 ns             0.54 ns, 1.29 ns
Pump code 4: up, down, offset           202.3, 201.8, 20.49 uA       248.7, 249.3, 25.40 uA       186.0, 185.0, 18.69 uA
Pump mismatch, codes 1 to 7             −1.36 % to +0.25 %           −4.08 % to +0.63 %           −0.56 % to +0.63 %
======================================  ===========================  ===========================  ===========================

The comparator offsets include the ramp's lag behind its 20 ns input filters
(about 0.1 mV).

The CI run of commit edc92c8 (clean clone, repaired QVCO, every bench and
corner side by side) gave the figures below from the same bench.

=========================  ===============  ===============  ===============
Figure                     tt               slow             fast
=========================  ===============  ===============  ===============
lock_time_us               22.636           22.636           22.636
ramp_lol_flags             0                0                0
ramp_slips                 0                0                0
Open-loop drift            +0.146 ppm       +0.097 ppm       +0.128 ppm
Fit worst error            6.13 MHz         10.56 MHz        1.60 MHz
Bench CPU (user + system)  1942 s           2426 s           2131 s
Bench wall time            1332 s           1609 s           868 s
=========================  ===============  ===============  ===============

The CI run of commit 758404c, whose changes left the model untouched, printed the
same three figures at every corner, with a bench CPU of 2,209 s at tt, 2,615 s at
slow and 2,168 s at fast and 1,609 to 1,812 s of wall time. Its 2 ms ramps took
479 to 528 s of CPU each, close to the loop bench's transistor step runs at
trtol 3 (574 to 783 s) and its settling runs (584 to 659 s) in the same CI run.

Every cold start there used pump code 4, the reset value of the registers'
pump-code table, which gives a loop bandwidth of 0.72 to 0.78 MHz at tt against
the 2 MHz of the plan, while the loop bench's code rule picks codes 6 and 7 for
the same gains. The model now builds the table of the loop-gain rule into its
logic (section 4 and below).

End-code cases and the pump-code table
--------------------------------------

``signoff sim signoff/lanepll.toml model --corner tt`` on the working tree
with the two end-code starts, before the drift run and the pump-code table were
added (schematic, 2026-12-23, four ngspice at once, one or two short hand runs
beside it) printed lock_time_us 22.636, ramp_lol_flags 0 and ramp_slips 0, the
three cold starts as in CI (bands 8, 6 and 4) and these notes:

- end-code start at N = 26.0, band 15's vmid frequency moved to 3.9250 GHz:
  lock 18.80 us, band 15, pump code 4, cal_fail 0, mean frequency +0.03 ppm,
  12 s of CPU;
- end-code start at N = 27.33, band 0's vmid frequency moved to 4.0745 GHz:
  lock 18.80 us, band 0, pump code 4, cal_fail 0, mean frequency −0.03 ppm,
  12 s of CPU.

The bench took 1,804 s of CPU (block runs 377 s, ramps 445 to 448 s each) and
582 s of wall time, against 2,209 s of CPU in the CI run of 758404c, where some
twenty ngspice processes shared the eight cores.

The drift run was first made by hand, with ``lanepll.model.end_code_drift`` and
the parameters of that bench run's ramp at N = 27.33 (tt): lock 18.80 us, one
step, onto band 0 at 59.62 us, one loss of lock at 107.98 us, no relock, 42 s of
CPU. The same run with the tracker changed to raise end_stuck at an end code
whenever vtune is outside the window, with no filter and no hold-off (the fault
of finding S4, in a copy of rtl/ built into its own library), flagged a loss
20 ns after the step onto band 0, relocked, and lost lock again at 106.89 us:
the run reports two losses and one relock, so the case catches that fault.

The same command on the working tree with the drift run and the pump-code
table (schematic, 2026-12-23, with one start-up bench run of a patched copy
beside it for part of the time) printed lock_time_us 23.063, ramp_lol_flags 0
and ramp_slips 0. The table of the loop-gain rule was code 7 in all sixteen
bands (Kvco of the fit from vlo to vhi), the top code, and the logic drove
code 7 in every run. The linear loop at the cold starts' bands 8, 6 and 4 had
bandwidths of 1.16 to 1.25 MHz, phase margins of 64.8 to 65.1 degrees and
peaking of 1.51 to 1.60 dB, against 0.72 to 0.78 MHz at code 4. The cold
starts locked in 22.64, 23.06 and 22.64 us, the end-code starts in 18.80 us on
bands 15 and 0 without cal_fail, and the ramps kept their bands with worst
detector errors of 0.93 to 1.17 ns. The drift run stepped onto band 0 at
60.03 us and lost lock once, at 108.49 us, with no relock (38 s of CPU). The
bench took 1,739 s of user time and 589 s of wall time. ``signoff sim
signoff/lanepll.toml model --corner fast`` on commit 018b52e (schematic,
2026-12-23) printed lock_time_us 22.636, ramp_lol_flags 0 and ramp_slips 0 with
code 7 in every band, and its drift run stepped onto band 0 at 59.21 us and lost
lock once, at 101.47 us. slow was not run by hand.

The CI run of commit 0046b0d (clean clone, schematic, every bench side by side)
printed lock_time_us 22.636, ramp_lol_flags 0 and ramp_slips 0 at every corner.
Its tables and linear loops were:

=========================  ==========================  ==========================  ==========================
Figure                     tt                          slow                        fast
=========================  ==========================  ==========================  ==========================
Table, bands 0 to 15       7 in every band             5 5 6 6 6 6 6 7 7 7 7 7 7   7 in every band
                                                       7 7 7
Cold-start bands           8, 6, 4                     6, 4, 2                     10, 8, 6
Bandwidth, margin          1.16 to 1.25 MHz,           1.85 to 2.00 MHz,           0.89 to 0.94 MHz,
                           64.8 to 65.1 deg            62.8 to 63.6 deg            59.2 to 60.1 deg
End-code starts            18.80 us on bands 15 and 0  18.80 us on bands 15 and 0  19.65 and 18.80 us on
                                                                                   bands 15 and 0
Drift run: step, loss      60.03 us, 108.36 us         72.03 us, 126.90 us         59.21 us, 101.47 us
Bench CPU, wall time       1,821 s, 1,510 s            2,180 s, 1,814 s            1,834 s, 1,421 s
=========================  ==========================  ==========================  ==========================

No cold start set cal_fail, and no drift run relocked. At tt and fast the rule's
top code still gives about 0.9 to 1.25 MHz, under the 2 MHz of the plan: the
pump's largest current, not the table, now sets the model's bandwidth there.
The faulted copy with the comparator inputs swapped failed cold_start at every
corner in 798 s, the pole of that CI run's faults check.

Cold starts from power-up
-------------------------

``signoff sim signoff/lanepll.toml model --corner tt`` on commits 79c39c8,
97c42e0 and 94c2746 (schematic, 2026-12-23, with other benches sharing the
machine, the later commits differing in names, notes and the placing of the gate
points for a moved reset, which these runs do not use) ran the cold starts from
power-up with the gate error of bench/biasstart.cir, the deck that
stands for today's bias block and both varactor pairs (tank nodes at vdd, vtune
held at vmid by the preset). It printed no lock_time_us, so row cold_start
failed, and it did not run the ramps, so ramp_lol_flags and ramp_slips were not
printed either. The case is written down in doc/failures/model.rst. The three
runs printed the figures listed below, apart from the CPU and wall times.

==================================  ==================================================
Figure                              tt (79c39c8, 97c42e0, 94c2746)
==================================  ==================================================
Gate error at bias_en               −987 mV from the operating point of 0.9869 V
Gates within 2 mV                   99.08 us after bias_en (32 points within 0.90 mV)
bias_en in the model                33.000 ns into the run, 23 ns after power-up
Worst vtune − vcp of the fit        +23.0 mV
Fit worst error                     5.39 MHz (46 points on their settled vtune)
Cold starts, N = 26.0, 26 2/3,      No lock in 50 us (band 8 at the end), 29.89 us
27.33                               (band 6), 29.89 us (band 4)
End-code starts, N = 26.0, 27.33    cal_fail on band 15, 44.82 us on band 0
Open loop                           4.0100 GHz, 8219 cycles, moduli 16 and 24 to 31
                                    (7 of the modulator's range), worst cycle
                                    7.55e-4 cycle, drift +0.148 ppm
CPU of the bias-start run           4 s
CPU of each start, of the open      9 to 12 s, 11 to 14 s
loop
Block runs CPU                      453 s, 441 s, 401 s
Bench CPU (user + system)           540 + 10 s, 528 + 10 s, 479 + 9 s
Bench wall time                     4 min 45 s, 6 min 53 s, 9 min 50 s
==================================  ==================================================

No start dropped its lock after locking. The mean frequency after lock was +1.42
and +1.50 ppm at N = 26 2/3 and 27.33 and −4.16 ppm on the end-code start at
N = 27.33, against +0.01 to +0.05 ppm with settled gates, because vtune still
follows the gates there. The pump-code table was code 7 in every band. The linear
loop of every band at N = 26 2/3 (Kvco across the window from the fit, the
measured filter and code 7's measured 343.1 uA) is listed below.

=====  ==========  ==========  ===========  ==========  ========
Band   Kvco        Unity gain  −3 dB        Phase       Peaking
       (MHz/V)     (MHz)       (MHz)        margin      (dB)
                                            (deg)
=====  ==========  ==========  ===========  ==========  ========
0      298         1.47        2.19         65.4        1.34
1      287         1.42        2.10         65.4        1.38
2      276         1.37        2.02         65.4        1.41
3      266         1.33        1.95         65.3        1.45
4      257         1.28        1.88         65.2        1.48
5      249         1.24        1.82         65.1        1.52
6      240         1.21        1.76         65.0        1.55
7      233         1.17        1.71         64.9        1.59
8      225         1.14        1.65         64.7        1.62
9      219         1.11        1.61         64.6        1.66
10     212         1.08        1.56         64.4        1.69
11     206         1.05        1.52         64.2        1.73
12     200         1.02        1.48         64.0        1.76
13     194         0.99        1.44         63.8        1.79
14     189         0.97        1.40         63.6        1.83
15     184         0.95        1.37         63.4        1.86
=====  ==========  ==========  ===========  ==========  ========

Over the sixteen bands the unity-gain frequency runs from 0.95 MHz (band 15) to
1.47 MHz (band 0), so no band reaches the 2 MHz within ±25 % of the design review's
finding M5, whose case this is. The cold starts' own loops, at their N, were
1.16 MHz (band 8, N = 26.0), 1.21 MHz (band 6) and 1.26 MHz (band 4) with −3 dB
bandwidths of 1.69, 1.76 and 1.84 MHz and margins of 64.8 to 65.2 degrees.
The bandwidths given for earlier runs in this section are the unity-gain
frequency.

Hand runs of the ``lanepll.model`` functions on the block values of a tt block run
of the same code (schematic, working tree, 2026-12-23) covered what that bench run
left out. A 100 us ramp from −40 °C at N = 26 2/3 with today's gate charge locked
before its start and gave no flags or slips (42 s of CPU). The end-code
lock-detection run did not lock before its drift starts at 30 us, so with today's
gate charge it fails row ramp_loss_of_lock as well. With the gate record's time
axis compressed a hundredfold, so that the gates settle within about 1 us, the
cold start at N = 26.0 locked in 22.64 us on band 8, the end-code start at
N = 26.0 in 18.80 us on band 15, and the drift run passed (one step onto band 0
at 61.80 us, one loss at 110.35 us and no relock), as with settled gates.

Ramps that step the bank
------------------------

The edge ramps, the opposed 3σ offsets and the slip count of the drift run were
run with ``signoff sim signoff/lanepll.toml model --corner CORNER`` (model,
schematic blocks, 2026-12-23, three ngspice at once on the shared machine): tt
on the working tree of commit 963fe7c, whose mismatch runs took a 10 ps step
limit, and slow and fast on commit 2acb86c, with the 50 ps limit. All three
printed lock_time_us 22.636, ramp_lol_flags 0 and ramp_slips 0, with the cold
starts, end-code starts and open loop as in the runs above. Their ramp figures
are listed below.

=====================================  ==========================  ==========================  ==========================
Figure                                 tt (963fe7c)                slow (2acb86c)              fast (2acb86c)
=====================================  ==========================  ==========================  ==========================
Comparator σ (hi, lo)                  4.568, 3.642 mV             4.583, 3.435 mV             4.396, 3.610 mV
Offsets of the ramps (hi, lo)          −13.452, +11.178 mV         −13.397, +10.555 mV         −13.038, +10.980 mV
N = 26.0, −40 to 125 °C: lock          band 8, 0.20 of a step      band 6, 0.24 of a step      band 10, 0.16 of a step
                                       above its vmid frequency    above its vmid frequency    above its vmid frequency
N = 26.0: drift fitted, added          −23.6, −18.4 MHz            −32.5, −14.3 MHz            −17.4, −25.3 MHz
N = 26.0: steps                        8 to 7 at 1890.32 us        6 to 5 at 1907.57 us        10 to 9 at 1916.16 us
N = 26.0: worst detector error         1.09 ns                     1.11 ns                     0.94 ns
N = 26 2/3, −40 to 125 °C              band 6, no step, 1.17 ns    band 4, no step, 1.17 ns    band 8, no step, 1.17 ns
N = 27.33, 125 to −40 °C: lock         band 3, 0.23 of a step      band 2, 0.27 of a step      band 5, 0.20 of a step
                                       below its vmid frequency    below its vmid frequency    below its vmid frequency
N = 27.33: drift fitted, added         +23.5, +20.7 MHz            +29.6, +12.0 MHz            +20.7, +22.8 MHz
N = 27.33: steps                       3 to 4 at 1566.81 us        2 to 3 at 1367.44 us        5 to 6 at 1635.48 us
N = 27.33: worst detector error        2.09 ns                     2.13 ns                     2.31 ns
Drift run: step onto band 0, loss      60.03 us, 108.36 us         72.03 us, 126.90 us         59.21 us, 101.47 us
Drift run: slips before the loss       0 (worst error 1.28 ns)     0 (worst error 1.16 ns)     0 (worst error 1.16 ns)
CPU of each 2 ms ramp                  424, 434, 441 s             405, 417, 428 s             407, 421, 433 s
CPU of the block runs                  897 s                       867 s                       513 s
Bench CPU, wall time                   2,337 s, 1,339 s            2,249 s, 1,289 s            1,906 s, 838 s
=====================================  ==========================  ==========================  ==========================

Every search ended on the band that its lock was placed in, 1.50 counts from the
midpoint, and at the end the band at its window edge fell 11.3 and 12.7 MHz
short of the target at tt, 12.9 and 14.7 MHz at slow and 10.0 and 11.4 MHz at
fast. Each edge ramp stepped once, in the direction of its drift, with no step
back, no flag and no slip, with the window narrowed by 24.6 mV at tt and 24.0 mV
at slow and fast. The ramps took 405 to 441 s of CPU each, against 445 to 448 s
in the hand run of the end-code cases above, with no change to the ramp deck;
the difference is the load of the shared machine. The 16 mismatch runs added
about 500 s at 10 ps and about 130 s at 50 ps to the block runs.

The same command at tt on commit 2acb86c (50 ps mismatch runs) printed the same
three figures, with σ 4.464 and 3.642 mV, offsets −13.142 and +11.178 mV, steps
8 to 7 at 1885.57 us and 3 to 4 at 1566.81 us, worst detector errors of 1.11,
1.17 and 2.09 ns, 470 to 492 s of CPU a ramp and 495 s of block runs (bench CPU
2,090 s, wall time 717 s).

A run at slow before the seed fix of the mismatch header (doc/failures/model.rst)
had σ = 0, so its ramps took the nominal offsets. Its edge ramps stepped 6 to 5
at 1714.16 us and 2 to 3 at 1153.50 us, with no flag or slip. A hand run at tt of
the ramp functions (block values of a hand block run, mismatch on a 12 mV ramp,
σ 4.44 and 3.60 mV) stepped 8 to 7 at 1884.79 us and 3 to 4 at 1563.50 us.

Sum register against the modulus pulse
--------------------------------------

The block runs of a tt bench run of the working tree of commit 730dd9d
(``signoff sim signoff/lanepll.toml model --corner tt``, 2026-12-24) were kept,
and that run's model runs were made again by hand on its parameters with the
earlier deck (bench/model.cir of commit 2d3ac8d, modulus pulse), with the deck of
this release (6-bit sum), and with the sum deck at a step limit of 0.5 ns as the
finer run. The bench run itself hit its 60-minute limit in its ramps, after 50
minutes of block runs on a machine shared with other benches. All are model runs
on schematic block values, on the same shared machine; the CPU times are ngspice's
user and system time of each run.

=====================================  ========================  ========================  ========================
Figure (tt)                            Earlier deck              Sum deck                  Sum deck, 0.5 ns
=====================================  ========================  ========================  ========================
Open loop: worst cycle, drift          7.57e-4, +0.148 ppm       6.82e-4, +0.000 ppm       –
Cold starts N = 26.0, 26 2/3, 27.33    24.343 us on bands 6,     24.343 us on bands 6,     –
                                       4, 2                      4, 2
End-code starts                        20.930 us on bands 15, 0  20.930 us on bands 15, 0  –
N = 26.0 ramp: step, worst error       6 to 5 at 1932.41 us,     6 to 5 at 1949.33 us,     6 to 5 at 1940.90 us,
                                       0.941 ns                  0.942 ns                  0.941 ns
N = 26 2/3 ramp: worst error           no step, 1.174 ns         no step, 1.172 ns         no step, 1.172 ns
N = 27.33 ramp: step, worst error      1 to 2 at 1747.48 us,     1 to 2 at 1726.13 us,     1 to 2 at 1722.11 us,
                                       1.862 ns                  1.775 ns                  1.886 ns
Drift run: step onto band 0, loss,     61.68 us, 103.36 us,      61.23 us, 103.23 us,      61.80 us, 103.42 us,
worst error                            1.156 ns                  1.154 ns                  1.229 ns
Flags, relocks and slips               0 in every run            0 in every run            0 in every run
Time points a reference cycle (ramps)  48.8 to 50.0              28.9 to 29.8              35.5 to 35.7
CPU of each 2 ms ramp                  480, 488, 513 s           318, 328, 335 s           526, 542, 543 s
CPU of the drift run, open loop,       41, 13, 11 to 14 s        26, 7, 6 s                –
each start
=====================================  ========================  ========================  ========================

The finer ramps were made with the 24-bit sum of commit 730dd9d, whose
equations are those of the 6-bit sum, and the finer drift run with the 6-bit
sum. A bank step's time moves by up to 25 us and the
worst detector error of a ramp with a step by up to 0.11 ns between runs that
differ only in their time points, since the step falls where a slow drift
carries vtune past a comparator threshold. The earlier deck and the sum deck
differ by no more than that.

6 Limits of the model
=====================

- While preset is high the hold switches keep the varactor gates on vbias, about
  6 mV above their operating point with preset low, where each varactor's gate
  current of about 1 nA flows through the 2 Mohm resistors (6.03 mV at tt,
  bench/biasstart.cir). The gate error keeps that held value after the record
  ends: its relaxation over about 100 us once preset falls at loop closure is
  not modelled, since it moves the oscillator by about 1.5 MHz slowly enough for
  the loop to follow. The gates' settling time is taken within 2 mV of the held
  value.
- Temperature moves the oscillator alone; the pump currents, filter values,
  window and comparator offsets are those of the corner's temperature.
- The gate error is that of the corner's temperature, also in the ramps, which
  start at −40 °C. The bias-start deck takes the supply as already up, so a
  supply that rises with the enable, which would couple the tanks' rise onto the
  gates through the coupling capacitors, is not covered.
- The gates' push on the oscillator stops at the edge of the fit's span, which
  understates a large gate error (section 2).
- The detector's reset delay is the design value of 150 ps, not a measurement.
- The pump figures are static; switching charge and the replica amplifier's
  transient are not modelled.
- Divider and retime delays are not modelled; they add a constant to the detector
  error, which the loop takes up.
- The comparators' mismatch enters the ramps alone, as opposed 3σ offsets. The
  cold starts, the end-code starts and the drift run take the nominal offsets.
- The edge ramps' drift is the fit's own plus an added linear term (section 4),
  so they show that the tracker steps cleanly, not that a real ramp needs a step.
- The reference edges fall 1.7 ps after their nominal times, the delay of the
  ring's enable through its bridge. This is a constant that the loop takes up.
- The pump's up and down currents follow bridge ramps of 20 ps, and ngspice places
  no time point at a ramp's end. A step that runs over a pump edge integrates the
  edge by the trapezoidal rule from the event's time point, which moves the charge
  of that edge by up to half the step. In lock this is the same every cycle and
  moved the detector error in lock from 0.758 to 0.747 ns at tt (hand runs of
  the cold start at N = 26 2/3 before and after the reference ring).
- The bench's CPU time is spent mostly in the three 2 ms ramps. ngspice caps
  each step at twice the one before and restarts it at a tenth of the last after
  every breakpoint, and each bridge event of the detector and pump is one, so
  each cluster of events (reference edge, divider edge, pump reset) is followed
  by some ten steps that double back to the 2 ns limit. The modulus pulse of the
  earlier deck added four corners and two bridge events to each divider edge, at
  about 48 time points a reference cycle in all. The sum register of section 2
  sets no breakpoint, and with both pump currents falling exactly pfd_delay after
  the later detector output the reset lands on the step that the doubling after
  the divider edge reaches. A hand run of a cold start at N = 26 2/3 (model,
  deck defaults with a0 = 0.0541, 50 us, every time point kept, working tree,
  2026-12-24) held 23.2 time points a reference cycle in lock (35 to 50 us)
  against 50.5 with the earlier deck, with the same lock
  time (24.343 us) and a detector error in lock of 0.6615 ns against 0.6637 ns
  (0.6624 ns at a step limit of 0.5 ns). The run took 6.7 s of CPU against
  11.2 s for the earlier deck (runs side by side on the shared machine).
- Trials on the deck of this release, none adopted (same hand runs). Pump
  ramps of 1 ps with .option minbreak=2p, which drops the breakpoint at each
  ramp's end, took 21.5 time points a reference cycle over the run but moved the
  detector error in lock by 30 ps, since an event within 2 ps after a time point
  then gets none of its own. Pump ramps of 50 and 100 ps took as many time points
  as 20 ps. A 24-bit sum, which never wraps, took the same time points and 9.5 s
  of CPU against 6.7 s, since each of its bridges is loaded at every Newton
  iteration. Counting the moduli in a second d_cosim library crashed ngspice, as
  two Verilator libraries in one process do (doc/failures/loop.rst).
- Trials on the earlier deck after the edge ramps were added, none adopted. Each
  was timed on a shortened ramp at N = 26 2/3 (tt, block values of a hand block
  run of the working tree, 2026-12-23: cold start from 10 ns, ramp from 45 us
  for 60 us, 20 us tail, 18,750 reference cycles), the deck run alone with
  ``ngspice -b`` inside an ngspice slot. The baseline took 894,782 accepted and
  145,800 rejected time points (47.7 a reference cycle), 2.85 Newton iterations
  a time point and 28.6 s of CPU, median of three runs under ``farm-bench -n 3
  --vs`` on the shared machine. The trials and their figures are listed below.

  ================================================  ================================  ==========================
  Trial                                             After                             Outcome
  ================================================  ================================  ==========================
  .option method=gear maxord=2                      36.6 s (A/B 1.20 to 1.29)         slower
  constants from d_pullup and d_pulldown in place   29.6 s against 30.5 s             within the spread, records
  of a bridge and two sources                       (A/B 0.92 to 1.04)                identical
  blind bound of the oscillator 2.5, 4, 7, 10 and   1,139,203 to 1,584,530 accepted   more time points
  20 ps in place of 5 ps                            time points
  modulus bridge ramps of 1 ps in place of 5 ps     894,782 accepted time points      no change
  pump bridge ramps of 10 ps in place of 20 ps      894,283 accepted time points      no change
  ================================================  ================================  ==========================

  A profile of the same run (``perf record``, one thread) put 8 % of the CPU in
  libgomp, 9 % in the kernel and 3 % in the vDSO's clock_gettime. The ngspice
  binary is stripped, so their callers were not resolved.

