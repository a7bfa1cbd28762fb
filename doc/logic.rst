==================
lanepll logic
==================

1 Design
========

The logic is synthesisable SystemVerilog in rtl/, with lanepll_logic as its top.
It holds the register block (regs), the start-up sequencer (sequencer), the
counter band search (bandsearch), the lock detector (lockdet), the bank tracker
(tracker) and the existing MASH 1-1-1 modulator (mash). A Gray counter of divider
edges (div_count) is the only logic on the divider clock. lanepll_logic_cosim
wraps the top in the one input vector and one output vector of an XSPICE d_cosim
instance, with the register bus held idle.

After reset the sequencer raises bias_en and holds vtune at vmid through preset.
The band search then runs with the divider at modulus 31 (p = 15) and the pump
off. It tries the four code bits MSB first over 256 reference cycles each, then
the resulting code and its two neighbours over 512 cycles each, and keeps the
code whose divider count is closest to 256 N / 31 (or 512 N / 31). The count
error is formed as 31 times the count minus the window length times N, so no
divider is needed. That arithmetic is spread over four registered stages, and
each try waits five cycles for them after its window closes. Each try also waits
16 cycles after the code change before its window opens, and the first try waits
150 cycles more for the preset.

At loop closure the sequencer releases preset, enables the pump and lets the
modulator drive p. The tracker acts from closure and the lock detector 64
cycles later. The tracker steps the bank one code towards higher frequency (band - 1) after
16 consecutive samples of above_hi, and one code lower (band + 1) after 16
consecutive samples with above_lo low. It ignores both comparators for 300
cycles (2 us) after every step and after it takes over the searched code,
because the detector's first pulses at closure throw vtune past the window. Lock
is declared after four consecutive equal 64-cycle count windows with vtune
inside the window for the whole of each window.

1.1 Clock domains
-----------------

The logic runs on three clock edges. The reference rising edge clocks the
registers, the sequencer, the band search, the tracker and the lock decision. The
reference falling edge clocks the modulator, the select of p and the lock
detector's count windows, so that p and the window boundaries move half a
period (3.33 ns) away from the edge that the phase detector compares. The
divider rising edge clocks div_count only. Paths between the two reference edges
are half-period paths of one clock, not crossings.

Every crossing passes one of the synchronisers listed below, each two flip-flops
deep.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Instance
     - Signal
     - Destination
   * - sync_reset_ref
     - reset_n release
     - reference rising edge (asynchronous assertion)
   * - sync_reset_div
     - reset_n release
     - divider rising edge (asynchronous assertion)
   * - modulator.release_sync
     - reset_n release
     - reference falling edge, inside mash
   * - sync_div_count
     - 12-bit Gray count of divider edges
     - reference falling edge, then decoded to binary into a third register
   * - sync_above_hi
     - above_hi
     - reference rising edge
   * - sync_above_lo
     - above_lo
     - reference rising edge

The band search takes the decoded count into a rising-edge register before it
subtracts. The Gray count is safe while at most one divider edge falls in a
reference period. This holds during the search (modulus 31) and in lock. During acquisition
a faster divider can give a wrong count for one window, which can only delay lock.

Note that the R1 rule (windows bounded on the reference falling edge) is set by
the clock edge of sync_div_count, whose first stage takes the count. A window
counter alone moved to the rising edge changes nothing, because the count it
reads still only moves on the falling edge.

1.2 Registers
-------------

The register bus is synchronous to ref_clk. A write takes reg_addr, reg_wdata
and reg_we at a rising edge, and reg_rdata is a combinational read of the
addressed register. N_int and the fraction are written into a shadow pair. A
write of 1 to COMMIT loads both into the active pair at once, clears lock and
restarts the band search with a fresh count of tries, so the modulator never
runs on a half-written ratio. The map is given below.

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 14 48

   * - Addr
     - Register
     - Bits
     - Reset
     - Function
   * - 0x0
     - N_INT_SHADOW
     - [4:0]
     - 26
     - N_int to be committed (parameter N_INT_RESET)
   * - 0x1
     - FRACTION_SHADOW
     - [23:0]
     - 11184811
     - Fraction in units of 2^-24 to be committed (parameter FRACTION_RESET)
   * - 0x2
     - COMMIT
     - [0] write, [4:0] read
     - 26
     - Write 1 to commit the shadow pair; reads the active N_int
   * - 0x3
     - FRACTION_ACTIVE
     - [23:0] read
     - 11184811
     - Active fraction
   * - 0x4
     - CONTROL
     - [0]
     - 1
     - Run enable; 0 returns the sequencer to reset with every output off
   * -
     -
     - [1]
     - 1
     - Tracker enable
   * -
     -
     - [2]
     - 0
     - Band override: no search and no tracking, the loop closes on [7:4]
   * -
     -
     - [7:4]
     - 0
     - Override band
   * - 0x5
     - ICP_LOW
     - [23:0]
     - 0x924924
     - Pump codes of bands 0 to 7, band b in bits 3b+2 to 3b (all 4 at reset)
   * - 0x6
     - ICP_HIGH
     - [23:0]
     - 0x924924
     - Pump codes of bands 8 to 15, band b in bits 3(b-8)+2 to 3(b-8)
   * - 0x7
     - STATUS
     - [12:0] read, [3] write
     - 0
     - [0] lock, [1] lol, [2] cal_fail, [3] lol_sticky, [7:4] band, [10:8] state,
       [12:11] tries; write 1 to [3] to clear lol_sticky

The reset pump codes come from the top's parameter ICP_RESET (all 4) until the
product writes its table. With N_INT_RESET and FRACTION_RESET at their
defaults, reset gives N = 26 2/3.

lol_sticky keeps a loss of lock that lol no longer shows. Every loss sets it,
one cycle after lol rises, and it stays set through the relock, a commit and a
run disable. A write to STATUS with bit 3 set clears it, the other bits of that
write are ignored, and a write with bit 3 low leaves it alone. A loss in the
cycle of the clearing write keeps the bit set, so that no loss is lost. Only
reset clears it otherwise.

1.3 Sequencer
-------------

The sequencer's states are listed below with their outputs and time-outs, in
reference cycles at 150 MHz. Every time-out is a parameter of the top.

.. list-table::
   :header-rows: 1
   :widths: 10 32 28 30

   * - State
     - Outputs
     - Leaves on
     - Time-out
   * - RESET (0)
     - all off
     - run enable set
     - none (held by reset or CONTROL[0])
   * - BIAS (1)
     - bias_en, preset
     - end of bias wait
     - BIAS_CYCLES = 450 (3 us), set from the bias start of "lanepll QVCO varactor"
   * - SEARCH (2)
     - bias_en, preset, p = 15, band from the search
     - search done: CLOSED, or a retry when the search fails
     - SEARCH_TIMEOUT = 4000 (26.7 us), then a retry
   * - CLOSED (3)
     - pump_en, p from the modulator, tracker active
     - end of wait
     - CLOSE_CYCLES = 64
   * - LOCK (4)
     - as CLOSED, lock detector counting
     - detector lock: TRACK
     - LOCK_TIMEOUT = 1500 (10 us), then a retry
   * - TRACK (5)
     - as LOCK, lock
     - loss of lock: LOCK, with lol set
     - none while lock holds
   * - STOP (6)
     - bias_en, preset, cal_fail, band and p held, pump off
     - commit, run disable or reset
     - none

A retry starts a new band search. A try ends in a retry when it times out or
when its search fails, and the third try that ends so sets cal_fail and stops the
sequencer. The time-out of a try keeps running in TRACK. A lock lost
before it has held for LOCK_TIMEOUT cycles in one piece returns to LOCK with the
time-out still running, so a loop that locks only now and then still ends in a
retry. A lock lost after that gets a fresh time-out and a fresh count of tries.
lol stays set from a loss until lock is declared again, and a commit clears it.
lol_sticky (section 1.2) keeps the loss after that.

A search fails only at an end code (0 or 15) where the count error points
beyond that code and exceeds END_TOLERANCE = 4 counts of the 512-cycle try.
Four counts are 36 MHz at the oscillator, under the half-width of a band from
vmid at the plan's lowest Kvco (225 MHz/V over half of the 0.36 V window,
40.5 MHz). A failed search is retried like a time-out, because a count taken
while the oscillator still moves (a varactor bias that is still settling, for
example) can fail once and pass on the next try. Anywhere else the loop closes,
and the tracker and the time-outs handle a marginal choice. One search takes
2857 cycles (19.0 us), so a target beyond the bank's reach ends in cal_fail
after three searches (47.6 us from reset in range_miss).

1.4 Lock detector
-----------------

The detector compares the divider count with 64 over windows of 64 reference
cycles, opened and closed on the reference falling edge. The first window after
the detector is enabled only arms it. Lock is declared after four consecutive
equal windows with vtune inside the window (above_lo high, above_hi low) at every
sample. In lock, one unequal window is a loss. A loss is also flagged when the
tracker's filter fills at an end code, that is vtune outside the window for 16
samples with no code left to step to. That condition passes the same 2 us
hold-off after a step as the tracker itself.

1.5 Timing estimate
-------------------

The timing below is a hand estimate, not the flow. The top was synthesised with
Yosys (read_slang, synth) and mapped by abc onto the kit's standard cells with
the slow Liberty (1.08 V, 125 C) and a 6.667 ns target. OpenSTA then timed it
with ideal clocks, the divider clock at 5 ns, the two clocks asynchronous and no
placement or buffering. The synchronised reset drives 485 loads with no buffer
before placement, so the paths from its flop were left out. The worst setup
slack was then +0.54 ns at the slow Liberty and +2.59 ns at the fast one
(1.32 V, -40 C), and the worst hold slack +0.29 and +0.12 ns. The worst setup
path is a stage of the band search's error arithmetic.

The estimate was made again on commit 137f62b, after the retry of a failed
search and lol_sticky were added, with a script written afresh for the same
steps (both reset synchroniser flops, the inputs and the outputs left out).
It gave +0.46 ns of setup slack at slow and +2.53 ns at fast, and +0.29 and
+0.12 ns of hold slack. The worst setup path is still in the band search, from
scaled_target into error, which the change did not touch.

2 Testbench
===========

The logic bench (``python3 -m lanepll.logic``, bench logic of the sign-off
configuration, ``make logic``) builds the top from source with Verilator into
build/logic every run and closes its loops around a behavioural loop written in
C++ (bench/logic/). Before the build it writes the loop's design values into
build/logic/bench/loop_values.h (section 2.1). The same command then runs the reset test in Icarus
(bench/logic/reset_tb.sv). It prints one line a case, then failures (failed
checks of the Verilator bench) and reset_unknowns (unknown or high-impedance
outputs after reset). A missing tool, a failed build, a crash or a missing case
line ends it with exit status 1 and no figure.

2.1 Loop model
--------------

The loop model is a phase-domain oscillator and the design's third-order
filter, stepped at 20 ps. The divider counts oscillator cycles against the
moduli the logic issues, each modulus retimed on one divider edge and used from
the next, as in the transistor divider. The phase detector is a tri-state
detector with no dead zone, and an optional static offset delays the reference
edge that it sees. The comparators sample vtune after each rising reference edge.

lanepll/logic.py writes the window, the filter, the pump, the pump-code rule and
the band plan into loop_values.h from the sources listed below, at tt because a
logic run has no corner of its own. The header says that it is generated, and
every run writes it again, so a change of the pump, the filter or the code rule
in lanepll/loopgain.py or the netlists reaches the bench at its next run. The
other values are the bench's own.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Quantity
     - Value at tt
     - Source
   * - vlo, vmid, vhi
     - 0.42, 0.60, 0.78 V
     - ladder of spice/bias.sp (7, 10 and 13 of its 20 units above vss), times
       vdd of the corner
   * - Filter
     - R1 2.498 kohm, C1 199.8 pF, C2 4.99 pF, R3 2.001 kohm, C3 2.16 pF
       (1.00 pF, the lighter varactor load and the vtune wire)
     - loopgain.filter_values: spice/lpf.sp with the kit's rppd and cap_cmim
       values at the corner
   * - Pump
     - codes 1 to 7 give 50.6 to 344.5 uA, up and down alike; an offset sink of
       a tenth of Icp while the pump is on; rails at 0.05 V and vdd - 0.05 V
     - loopgain.pump_current and OFFSET_RATIO (pump bench at the corner)
   * - Pump-code table
     - the rule's code for each band's Kvco from vlo to vhi, written to ICP_LOW
       and ICP_HIGH after reset; code 7 in every band at tt
     - loopgain.pump_code, tabulated as the Kvco bounds where its code changes
   * - Kvco
     - 227.5 MHz/V
     - sixteen alike bands that span the vco bench's range at tt (3.5785 to
       4.3587 GHz) with its least overlap (43.15 %), VCO_TYPICAL in
       lanepll/logic.py
   * - Bands
     - band 0 at 4.3178 GHz at vmid, steps of 56.85 % of a band's span, each
       spread by up to ±5 % from a fixed seed
     - as Kvco; the spread is the bench's own
   * - Curvature
     - -100 MHz/V^2 about vmid
     - the bench's own
   * - Preset
     - 50 ns towards vmid on all three capacitors
     - the bench's own
   * - Comparator offsets
     - normal, sigma 5 mV, a fixed seed per case, unless the case sets them
     - the bench's own
   * - Oscillator start
     - 0.3 us after bias_en
     - the bench's own

The table of pump codes is checked against loopgain.pump_code over 1 MHz/V to
100 GHz/V before it is written, and a code range that no longer fits the
registers' three bits stops the run. A cycle with the pump on at a code that
has no current fails the cold starts, search_retry and registers. The curvature
does not change the chord from vlo to vhi, so Kvco and the band plan hold as
listed.

2.2 Cases and results
---------------------

The results below are from ``signoff sim signoff/lanepll.toml logic --corner tt``
on commit c59e6a8 (2026-12-23), except the rows of end_code_lockdet and
overshoot. Those two come from the same command on commit d4f312d (2026-12-23),
after the pump was redesigned for the specified 2 MHz bandwidth, and their
scenarios were rebuilt for that loop (section 2.3). Every figure is from the
behavioural loop model with the RTL. The run of commit c59e6a8 gave
failures = 0 and reset_unknowns = 0 (820 output checks). The run of commit
d4f312d gave failures = 1 (the premise of overshoot, a listed miss) and
reset_unknowns = 0 (820 output checks).

.. list-table::
   :header-rows: 1
   :widths: 22 38 12 28

   * - Case
     - Checks
     - Finding
     - Result
   * - cold_26.0, cold_26.667, cold_27.33
     - lock within 30 us of reset, band nearest the target at vmid, no lol or
       cal_fail, mean modulus within 0.01 of N, pump codes with current,
       lol_sticky clear (26.0 and 27.33 are written and committed during the
       bias wait, 26 2/3 is the reset ratio)
     - R9
     - lock at 22.59 us in all three, 2.55 us after closure; bands 9, 7 and 5
       as expected; mean moduli 26.0000, 26.6667, 27.3307
   * - range_miss
     - every band 200 MHz below the target: cal_fail after three failed
       searches, STOP, no output change over the next 50 us
     - S3, M6
     - cal_fail at 47.56 us, tries 3, band 0
   * - search_retry
     - oscillator 300 MHz high at bias_en, settling with a 6 us time constant;
       target 25 MHz under band 15's settled vmid frequency: the first search
       fails, the second one passes, lock on band 15 with no cal_fail or lol
     - M6
     - second search at 16.55 us (shift then 19.2 MHz), lock at 34.60 us on
       band 15, tries 2
   * - lock_impossible
     - pump of the wrong sign: cal_fail after three tries, STOP, outputs held
     - R9
     - cal_fail at 89.50 us, tries 3
   * - pump_up_dead
     - up path of the pump dead: cal_fail after three tries, STOP, outputs held
     - R9
     - cal_fail at 89.50 us; the offset sink takes vtune to the low rail, and
       lock never came up
   * - pump_open
     - pump output open, so vtune stays at vmid: lock flagged at least once,
       and still cal_fail after three tries, STOP, outputs held
     - R9
     - cal_fail at 90.50 us; lock was flagged 10 times, at most 2.99 us
       (section 3)
   * - commit_in_search
     - shadow write at 8 us leaves the active ratio and the search alone; commit
       at 12 us restarts the search (band 8, preset) with the new ratio
     - S2
     - lock 21.31 us after the commit, band 9, mean modulus 26.0000
   * - commit_in_lock
     - shadow write in lock leaves lock and the modulus mean; commit clears lock
       without lol, restarts the search at p = 15, relocks at 27.33
     - S2
     - mean 26.6653 before the commit, lock 21.56 us after it, band 5, mean
       27.3293
   * - end_code_3.9GHz, end_code_4.1GHz
     - target 25 MHz beyond the vmid frequency of code 15 or 0: no cal_fail,
       lock at the end code with vtune inside the window
     - S3
     - lock at 18.81 us in both; band 15 at 0.489 V, band 0 at 0.715 V
   * - end_code_lockdet
     - 30 MHz/us drift from band 1, so that band 0 runs out inside the 2 us
       hold-off after the step onto it: vtune above vhi inside the hold-off
       (premise), no lol inside the hold-off, exactly one lol, with vtune above
       vhi for at least 16 samples when it comes
     - S4
     - vtune above vhi for 84 samples of the hold-off, 66 of them in a row;
       one lol, 2.12 us after the step, after 85 samples above vhi
   * - handover_above_vhi
     - oscillator drops at closure so that the searched band needs vtune 20 mV
       above vhi: one tracker step, lock within 30 us
     - R9
     - closure step -30.7 MHz; lock at 24.36 us on band 6
   * - overshoot
     - 30 % overlap, Kvco 40 % under the bench's, comparator offsets of
       -19.2 mV at vhi and +14.1 mV at vlo (3 sigma), lock in band 4,
       1.5 MHz/us drift: vtune below the offset vlo threshold for at least 16
       samples inside the hold-off after a step (premise), every step in one
       direction, no lol
     - R10
     - listed miss on its premise: vtune down to 0.447 V against a threshold
       of 0.434 V, no sample below; one step, towards higher frequency; no lol
   * - locked_windows (-700, -200, -100, 0, +100, +200 ps)
     - 1,000 windows in lock at N = 26 2/3 at each detector offset: no lol,
       lock held, divider edges spread over more than 0.3 ns
     - R1
     - no lol in 6,000 windows; edges from -0.453 to +0.385 ns (-700 ps) and
       from +0.047 to +0.885 ns (-200 ps) up to +0.447 to +1.285 ns (+200 ps)
       after the reference edge
   * - forced_slip
     - one extra divider edge 100 windows into lock, 3.5 cycles before a
       count window closes: exactly one lol, then lock again without a new
       search
     - R1
     - one lol, lock regained 4.30 us after the slip, two bank steps (section 3)
   * - lol_sticky
     - the same slip: lol_sticky clear before it, set after it and still set
       after the relock, kept by a write of 0 to STATUS[3], cleared by a write
       of 1, clear after three more writes and 50 windows in lock
     - M7
     - all met; relock 4.31 us after the slip
   * - registers
     - reset values, read-back, pump code of every band through the override
       with the sequencer in reset, the rule's table during a start, status
       word, run disable and enable
     - registers
     - all met; code 7 in lock; relock 22.58 us after the enable
   * - band_override
     - override on band 7: no search, no step, lock
     - registers
     - lock at 3.45 us on band 7

The pump's offset sink holds the divider edges 0.05 to 1.3 ns behind the
compared reference edge at detector offsets of -200 to +200 ps. A detector
offset of -700 ps cancels that lag, so ``locked_windows_-700ps`` is the case whose
edges straddle the compared edge.

The reset test runs the whole logic in Icarus with both clocks running. It
checks every output for X or Z twice in reset and then on both reference edges
for 40 cycles after release. A copy with one flop's reset removed (the
tracker's band) gave reset_unknowns = 246 on commit db0c164, so the test can see
a missing reset.

tests/test_rtl.py also runs tests/rtl/status_tb.sv in Icarus on the sequencer
and the register block alone. It checks that two failed searches and a good
third one close the loop, that three failed searches stop with cal_fail, and
the set, hold and clear rules of lol_sticky, with a loss placed in the cycle of
the clearing write.

2.3 Timing margins
------------------

The hold-offs and time-outs were set on the bench's earlier loop (R1 7 kohm,
C1 80 pF, C2 2 pF, 50 uA a code step at code 4, crossover near 2.0 MHz), and
were checked again on the design's loop (crossover 1.16 MHz at 227.5 MHz/V and
code 7 by loopgain). The figures below compare the two benches' runs at tt, the
earlier one on commit 10772e0.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Margin
     - Setting
     - Earlier loop
     - Design's loop
   * - vtune last outside the window after closure (cold starts)
     - hold-off 300 cycles (2 us)
     - 0.05 to 0.39 us
     - at most 0.38 us (inside throughout at 26.0)
   * - lock after closure
     - CLOSE_CYCLES + LOCK_TIMEOUT, 1564 cycles (10.4 us)
     - 2.55 us
     - 2.55 us
   * - one band search
     - SEARCH_TIMEOUT 4000 cycles (26.7 us)
     - 19.0 us
     - 19.0 us
   * - vtune below vlo after a step (overshoot)
     - filter 16 samples within the 2 us hold-off
     - 38 samples
     - 37 samples
   * - loss after band 0 runs out (end_code_lockdet)
     - filter 16 samples after the hold-off
     - 13.38 us
     - 12.33 us
   * - relock after a slip
     - none
     - 1.98 us, no bank step
     - 4.30 us, two bank steps

Lock after closure is the detector's shortest (64 cycles of closure, one window
that arms it and four equal windows), so neither loop is limited by its
settling. No hold-off or time-out needed a change. The slip is the one case that
moved in kind (section 3).

The pump was then redesigned to hold the specified 2 MHz bandwidth, which
makes the bench's loop about 1.7 times faster than the design's loop above.
The loop then pulls vtune back inside the window before the 16-sample filter
comes into play, and two cases no longer tested their condition. At 4 MHz/us,
end_code_lockdet saw vtune above vhi for 2 samples after the step onto band 0,
and the MASH ripple on vtune put a sample below vhi just before the loss, which
failed its filter check. overshoot saw vtune below the offset vlo threshold
for 1 sample. Both scenarios were rebuilt on the new loop with their checks
unchanged.

end_code_lockdet now drifts at 30 MHz/us. Band 0 then runs out about 1.6 us
after the step onto it, inside the tracker's hold-off, so vtune stays above
vhi for longer than the filter while the lock detector's end-code condition
must stay quiet. The drift is far faster than the specification's temperature
ramp and is chosen only to place the run-out inside the hold-off. The runs
below were made on a scratch copy of the case with the vhi offset set, and
they give the longest run of samples above vhi inside the hold-off.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Drift
     - vhi offset -19.2 mV
     - vhi offset 0
     - vhi offset +19.2 mV
   * - 25 MHz/us
     - 29
     - 19
     - 25
   * - 30 MHz/us
     - 70
     - 71
     - 72
   * - 35 MHz/us
     - 105
     - 108
     - 110

Every run gave one lol, 2.12 us after the step. At 30 MHz/us the run is more
than four times the filter at either 3 sigma offset.

overshoot could not be rebuilt. Its offsets are now opposed 3 sigma of the
comparator's mismatch run (6.4 mV at vhi and 4.7 mV at vlo, "Bias, reference
buffer and comparator failures", comparator offset near vhi), in place of the
40 mV that the case held before. The runs below, on a scratch copy of the case,
give the lowest vtune inside the hold-off after the first step, against the
offset vlo threshold of 0.434 V. The design review's case is 30 % overlap and
Kvco 136.5 MHz/V. The design's range is taken as the vco bench's least overlap
(43.15 %) and the lowest Kvco measured in any band (171 MHz/V).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Oscillator and lock band
     - Drift
     - Lowest vtune
     - Below for
   * - Review's case, band 8
     - 1.5, 3, 10, 30 MHz/us
     - 0.455, 0.467, 0.490, 0.518 V
     - 0 samples
   * - Review's case, bands 2 to 13
     - 1.5 MHz/us
     - 0.447 V (band 4) to 0.468 V (band 3)
     - 0 samples
   * - Review's case, band 4, lock point moved by -20 to +10 MHz
     - 1 to 3 MHz/us
     - 0.447 V at the least
     - 0 samples
   * - Design's range, bands 2, 4, 8 and 9
     - 1.5 MHz/us
     - 0.513 to 0.520 V
     - 0 samples
   * - Review's case, band 8, offsets of 40 mV (threshold 0.460 V)
     - 3 MHz/us
     - 0.453 V
     - 1 sample

The run at 30 MHz/us also flagged a loss of lock, which was not looked into.
The lock band sets the size of the step through the spread of the band plan,
and the lock point and the drift set the moment of the step. The overshoot
stops at least 13 mV above the threshold in the design review's own case, and
79 mV above it within the design's range. On the 2 MHz loop the hazard of
finding R10 is therefore not reproduced, and the tracker's hold-off after a
step is not needed against overshoot. The case is kept at its deepest
overshoot (band 4) as a listed miss, so row logic_bench misses by one.

2.4 Fault
---------

The fault logic_window_rising_edge (tests/faults) clocks sync_div_count on the
rising reference edge, which closes the count windows on the compared edge. On a
scratch copy of commit 10a4618 with the patch applied, the bench gave
failures = 7 over 3 failed cases (``locked_windows_-700ps``, end_code_lockdet and
overshoot), so row logic_bench fails. On the earlier loop, with no offset sink
in the pump, the same fault failed 17 cases.

On a scratch copy of commit d4f312d, after the two cases were rebuilt, the
same patch gave failures = 5 over 2 failed cases (``locked_windows_-700ps`` with
4 checks, and overshoot on its premise as on the design). end_code_lockdet
passes under it.

The following changes were tried on scratch copies of commit 7a9cbdf, and each
failed the cases named:
the old stop on the first failed search (range_miss, search_retry),
lol_sticky never set, never cleared, or cleared by any write (lol_sticky),
a tracker with its steps of the wrong sign (end_code_lockdet, handover_above_vhi,
overshoot), a tracker with no hold-off after a step (overshoot), no hold-off at
loop closure (cold_26.667), END_TOLERANCE = 0 (search_retry and both end_code
cases), N_INT_SHADOW writing the active register (cold_27.33, commit_in_lock,
end_code_4.1GHz, end_code_lockdet) and a loss in TRACK that always restarts the
try's time-out (pump_open).

The rebuilt cases were checked against the changes below on scratch copies of
commit d4f312d. Each copy gave failures = 2, with overshoot failing on its
premise as on the design.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - Tracker with no hold-off after a step (the hold-off at closure kept)
     - end_code_lockdet fails its no early lol check, lol 1.69 us after the
       step onto band 0
   * - Lock detector's end-code condition with no filter and no hold-off
       (band 0 with above_hi, or band 15 with above_lo low, straight from the
       synchronisers)
     - end_code_lockdet fails its no early lol check, lol 0.01 us after the
       step
   * - End-code condition with its own 16-sample filter and no hold-off
     - end_code_lockdet fails its no early lol check, lol 1.69 us after the
       step

The tracker with no hold-off after a step is caught by end_code_lockdet only.
overshoot cannot catch it on the 2 MHz loop, because vtune never reaches the
vlo threshold after a step (section 2.3).

2.5 CPU time
------------

The run of section 2.2 took 14.18 s wall, 17.28 s user and 1.39 s system CPU
(``/usr/bin/time`` around ``signoff sim``) on a machine shared with other jobs.
That covers the Verilator build, the Icarus build, the bench and the reset test.
The earlier bench, with three cases and one locked_windows offset fewer, took
13.22 s wall and 14.64 s user CPU on commit db0c164. The faulted run took
13.21 s wall and 16.05 s user CPU. The run of commit d4f312d took 11.85 s wall,
15.50 s user and 1.09 s system CPU.

3 Limits
========

The lock rule counts whole divider edges, so it cannot tell a loop that is
locked from a free-running oscillator within about 0.3 % of the target with vtune
inside the window. In pump_open the lock flag came up 10 times for at most
2.99 us before the try timed out. The sequencer's time-out rule bounds the time
such a loop can spend, but the lock flag itself is not reliable in that case.

A slip on the design's loop throws vtune out of the window within a few cycles
(down to 0.08 V), for longer than the tracker's 16-sample filter, so the tracker
steps the bank one band away and back after its hold-off before the loop
relocks. A slip early in a count window is won back by the loop before the
window closes, and no count sees it, so forced_slip and lol_sticky place the
extra edge 3.5 cycles before a window closes. A tracker hold-off started by a
loss of lock would avoid the two steps. It is not built.

The overshoot case fails on its premise on the 2 MHz loop, because the
overshoot after a bank step stops at least 13 mV above the offset vlo
threshold even in the design review's case (section 2.3). The case is kept as
a listed miss.

A cold start whose first search fails locks only after a second search, at
34.60 us in search_retry, which is beyond the specification's 30 us for a cold
start. The retry trades that time for not stopping on one count of an
oscillator that is still moving.

The bench's oscillator has one Kvco in every band, so its pump-code table is
uniform (code 7 at tt). The loop model of the sign-off configuration takes its
table from the fitted oscillator at each corner. The logic bench's loop is not
that model, so its cold-start times do not stand for the specification's
cold-start row.
