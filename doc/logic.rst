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
     - [12:0] read
     - 0
     - [0] lock, [1] lol, [2] cal_fail, [7:4] band, [10:8] state, [12:11] tries

The reset pump codes come from the top's parameter ICP_RESET (all 4) until the
loop analysis sets them. With N_INT_RESET and FRACTION_RESET at their defaults,
reset gives N = 26 2/3.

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
     - BIAS_CYCLES = 150 (1 us)
   * - SEARCH (2)
     - bias_en, preset, p = 15, band from the search
     - search done: CLOSED, or STOP at an end code beyond reach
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

A retry starts a new band search. The third try that times out sets cal_fail and
stops the sequencer. The time-out of a try keeps running in TRACK. A lock lost
before it has held for LOCK_TIMEOUT cycles in one piece returns to LOCK with the
time-out still running, so a loop that locks only now and then still ends in a
retry. A lock lost after that gets a fresh time-out and a fresh count of tries. lol stays set from a loss until lock is declared again, and
a commit clears it.

The search ends in STOP with cal_fail only at an end code (0 or 15) where the
count error points beyond that code and exceeds END_TOLERANCE = 4 counts of the
512-cycle try. Four counts are 36 MHz at the oscillator, just under the half-width
of a band from vmid at the plan's lowest Kvco (225 MHz/V over half of a 0.34 V
window, 38 MHz). Anywhere else the loop closes, and the tracker and the time-outs handle a
marginal choice. One search takes 2857 cycles (19.0 us).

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

2 Testbench
===========

The logic bench (``python3 -m lanepll.logic``, bench logic of the sign-off
configuration, ``make logic``) builds the top from source with Verilator into
build/logic every run and closes its loops around a behavioural loop written in
C++ (bench/logic/). The same command then runs the reset test in Icarus
(bench/logic/reset_tb.sv). It prints one line a case, then failures (failed
checks of the Verilator bench) and reset_unknowns (unknown or high-impedance
outputs after reset). A missing tool, a failed build, a crash or a missing case
line ends it with exit status 1 and no figure.

2.1 Loop model
--------------

The loop model is a phase-domain oscillator and a continuous-time filter stepped
at 20 ps. The divider counts oscillator cycles against the moduli the logic
issues, each modulus retimed on one divider edge and used from the next, as in
the transistor divider. The phase detector is a tri-state detector with no
dead zone, and an optional static offset delays the reference edge that it sees.
The comparators sample vtune after each rising reference edge. Its values, listed
below, are the bench's own choices near the design values of the plan. They are
not fitted to the transistor blocks.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - vlo, vmid, vhi
     - 0.43, 0.60, 0.77 V
   * - Kvco, curvature
     - 250 MHz/V, -100 MHz/V^2
   * - Bands
     - 4.40 GHz at code 0 and vmid, steps of 60 % of a band's span (40 %
       overlap), each step spread by up to ±5 % from a fixed seed
   * - Filter
     - R1 7 kohm, C1 80 pF, C2 2 pF, third pole 20 ns
   * - Pump
     - 50 uA a code step (code 4 gives 200 uA), rails at 0.05 and 1.15 V
   * - Preset
     - 50 ns towards vmid on both capacitors
   * - Comparator offsets
     - normal, sigma 5 mV, a fixed seed per case, unless the case sets them
   * - Oscillator start
     - 0.3 us after bias_en

2.2 Cases and results
---------------------

The results below are from ``signoff sim signoff/lanepll.toml logic --corner tt``
on commit db0c164. Every figure is from the behavioural loop model with the RTL.
The run gave failures = 0 and reset_unknowns = 0 (820 output checks).

.. list-table::
   :header-rows: 1
   :widths: 22 38 12 28

   * - Case
     - Checks
     - Finding
     - Result
   * - cold_26.0, cold_26.667, cold_27.33
     - lock within 30 us of reset, band nearest the target at vmid, no lol or
       cal_fail, mean modulus within 0.01 of N (26.0 and 27.33 are written and
       committed during the bias wait, 26 2/3 is the reset ratio)
     - R9
     - lock at 22.60 us in all three; bands 10, 8 and 6 as expected; mean
       moduli 25.9987, 26.6667, 27.3293
   * - range_miss
     - every band 200 MHz below the target: cal_fail after one search, STOP,
       no output change over the next 50 us
     - S3
     - cal_fail at 16.55 us, band 0
   * - lock_impossible
     - pump of the wrong sign: cal_fail after three tries, STOP, outputs held
     - R9
     - cal_fail at 89.50 us, tries 3
   * - pump_up_dead
     - up path of the pump dead: cal_fail after three tries, STOP, outputs held
     - R9
     - cal_fail at 89.74 us; lock was flagged 7 times, at most 2.13 us
       (section 3)
   * - commit_in_search
     - shadow write at 8 us leaves the active ratio and the search alone; commit
       at 12 us restarts the search (band 8, preset) with the new ratio
     - S2
     - lock 21.31 us after the commit, band 10, mean modulus 26.0000
   * - commit_in_lock
     - shadow write in lock leaves lock and the modulus mean; commit clears lock
       without lol, restarts the search at p = 15, relocks at 27.33
     - S2
     - mean 26.6667 before the commit, lock 21.56 us after it, band 6, mean
       27.3302
   * - end_code_3.9GHz, end_code_4.1GHz
     - target 25 MHz beyond the vmid frequency of code 15 or 0: no cal_fail,
       lock at the end code with vtune inside the window
     - S3
     - lock at 18.81 us in both; band 15 at 0.500 V, band 0 at 0.707 V
   * - end_code_lockdet
     - 4 MHz/us drift from band 1: step onto band 0 with vtune still above vhi
       gives no lol; band 0 running out gives exactly one lol after the filter
     - S4
     - vtune above vhi for 3 samples after the step; one lol, 13.38 us after
       the step, after 21 samples above vhi
   * - handover_above_vhi
     - oscillator drops at closure so that the searched band needs vtune 20 mV
       above vhi: one tracker step, lock within 30 us
     - R9
     - closure step -32.1 MHz; lock at 24.36 us on band 7
   * - overshoot
     - 30 % overlap, Kvco 150 MHz/V, comparator offsets of -40 and +40 mV,
       3 MHz/us drift: vtune below the offset vlo threshold for at least 16
       samples after a step, and every step in one direction
     - R10
     - below for 38 samples; 2 steps, both towards higher frequency; no lol
   * - locked_windows (-200, -100, 0, +100, +200 ps)
     - 1,000 windows in lock at N = 26 2/3 at each detector offset: no lol,
       lock held, divider edges spread over more than 0.3 ns
     - R1
     - no lol in 5,000 windows; edges from -0.619 to +0.218 ns (-200 ps) up to
       -0.219 to +0.618 ns (+200 ps) from the reference edge
   * - forced_slip
     - one extra divider edge 100 windows into lock: exactly one lol, then lock
       again without a new search
     - R1
     - one lol, lock regained 1.98 us after the slip
   * - registers
     - reset values, read-back, pump code from the table at every band, status
       word, run disable and enable
     - registers
     - all met; relock 22.58 us after the enable
   * - band_override
     - override on band 8: no search, no step, lock
     - registers
     - lock at 3.45 us on band 8

The reset test runs the whole logic in Icarus with both clocks running. It
checks every output for X or Z twice in reset and then on both reference edges
for 40 cycles after release. A copy with one flop's reset removed (the
tracker's band) gave reset_unknowns = 246, so the test can see a missing reset.

2.3 Fault
---------

The fault logic_window_rising_edge (tests/faults) clocks sync_div_count on the
rising reference edge, which closes the count windows on the compared edge. On a
scratch copy of commit db0c164 with the patch applied, the bench gave
failures = 41 over 17 failed cases, among them all five locked_windows cases
and forced_slip, so row logic_bench fails. The following
changes were also tried on scratch copies during development, and each failed
at least one case:
a tracker with its steps of the wrong sign, a tracker with no hold-off
(overshoot), an end-code loss with no filter or hold-off (end_code_lockdet),
END_TOLERANCE = 0 (both end_code cases), N_INT_SHADOW writing the active
register (commit_in_lock), a loss in TRACK that always restarts the try's
time-out (pump_up_dead), and no hold-off at loop closure (commit_in_lock,
end_code_lockdet, overshoot).

2.4 CPU time
------------

The run of section 2.2 took 13.22 s wall, 14.64 s user and 0.77 s system CPU
(``/usr/bin/time`` around ``signoff sim``) on a machine shared with other jobs.
That covers the Verilator build, the Icarus build, the bench (about 3.5 s when
run alone) and the reset test. The faulted run took 11.42 s wall and 14.76 s
user CPU.

3 Limits
========

The lock rule counts whole divider edges, so it cannot tell a loop that is
locked from a free-running oscillator within about 0.3 % of the target with vtune
inside the window. In pump_up_dead the lock flag came up 7 times for at most
2.13 us before the try timed out. The sequencer's time-out rule bounds the time
such a loop can spend, but the lock flag itself is not reliable in that case.

The loop model is the bench's own and is not yet the phase-domain loop model of
the sign-off configuration, so the cold-start times above do not stand for the
specification's cold-start row.
