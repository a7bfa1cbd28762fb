=====================================
lanepll design review of the plan
=====================================

1 Findings
==========

The plan was read by reviewers who had no part in it, working concrete cases by
hand (Python models of the MASH, the linear loop and the band search). Each finding
below was fixed in the plan before design work began. The table gives the failing
case, its severity, the fix, and the test or run that covers it now. "Not built
yet" means the part or the run does not exist in this release, and the finding
stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At N = 26 2/3 in lock the modulator moves each divider edge by up to
       0.42 ns around the reference edge that also closes the lock detector's
       64-cycle window, so 40 to 51 % of windows count 63 or 65 and the
       detector flags loss of lock about 2,400 times in the 2 ms ramp.
     - serious
     - Count windows open and close on the reference falling edge, 3.3 ns
       from the compared edge.
     - Logic bench (row logic_bench): 1,000 locked windows at each of five
       static offsets from -200 to +200 ps with the real modulator pattern
       give no loss of lock, and one forced slip gives exactly one; the
       planted fault that closes the windows on the rising edge fails the
       bench. The model ramps run in the sign-off run (rows
       ramp_loss_of_lock and ramp_cycle_slips).
   * - R2
     - A mean detector error over 0.25 us keeps a boundary term of the
       modulator pattern (6.7 ps rms between windows against the 5 ps
       limit), so a settled loop fails half the time.
     - serious
     - The lock figures take the VCO phase against the ideal N f_ref phase,
       over windows of whole reference cycles (36 cycles, exactly 960 VCO
       cycles).
     - lanepll/phase.py with tests/test_phase.py: the RTL modulator pattern
       through a 2 MHz loop reports 0.03 ps, a planted 10 ps drift reports
       10 ps, a 50 ppm offset reports 50 ppm, swapped edges and signs and
       truncated or garbled records raise.
   * - R3
     - A 2 ns phase step at the slow corner drives Vtune 0.36 to 0.43 V,
       out of its window for up to 227 ns, can trip the tracker, and makes
       the model comparison judge compliance instead of the loop.
     - serious
     - 0.5 ns step (about 0.1 V on Vtune); the loop bench fails when Vtune
       leaves vlo..vhi or the band code moves.
     - loop bench, every corner: the settling run checks Vtune against the
       bias block's own vlo and vhi from loop closure to the end and exits
       non-zero outside; the band code is held by the testbench.
   * - R4
     - With the gates at VDD through the centre tap and Vtune at 0.40 to
       0.74 V an accumulation varactor sits deep in accumulation and barely
       tunes; the kit's accumulation device also stops a transient above
       50 C.
     - serious
     - Varactor AC-coupled through cap_cmim and biased from the bias block;
       an sg13_lv_nmos (rfmode=1) stands in for the accumulation device.
     - make svaricap (the kit device at 125 C, recorded in the varactor
       note); the stand-in stays on the pending list.
   * - R5
     - Centre tap at VDD and 1 V differential swing put tank nodes at
       1.76 V at the fast corner, over the 1.6 V lv rating for the core, a
       DC-coupled varactor and the buffer inputs.
     - serious
     - hv devices where lv would exceed the rating; varactor and buffer
       inputs AC-coupled; row device_stress.
     - vco bench, vco.soa_margin_v at every corner.
   * - R6
     - 200 MHz/V over a 0.342 V window spans 68 MHz while the wcs MIM makes
       the LSB step 50 MHz: 27 % overlap at slow.
     - serious
     - Kvco at least 225 MHz/V at slow, varactor swing at least 1.55 LSB,
       overlap at least 35 % before extraction.
     - vco bench, vco.overlap_min_pct on the extracted bank: 48.07 % at tt
       and 55.43 % at slow (signoff sim of commits 82caf82 and 393c59d).
   * - R7
     - Icp 200 uA, 8 kohm, 35 pF, 2.7 pF and a 10 MHz third pole give 46 to
       49 degrees of margin over the Kvco spread and up to 0.81 ps of
       modulator jitter.
     - moderate
     - R1 7 kohm, C1 80 pF, C2 2 pF, third pole near 8 MHz; jitter budget
       0.8 ps for the modulator; Icp stepped with the band code if Kvco
       spreads over 25 %.
     - The filter and code rule were redone for L17 (section 3); the loop
       bench prints phase margin and peaking at each corner's fitted Kvco.
       The jitter row is not built yet.
   * - R8
     - Locked at zero phase, the 0.42 ns modulator swing crosses zero, so
       5 % pump mismatch folds about 1.3 ps of quantisation noise in band.
     - moderate
     - Offset current puts the detector near 0.6 ns; match within 2 % over
       the window plus 50 mV at every corner.
     - Pump bench at codes 4 to 7 at every corner: match within 1.78 % over
       the window plus 50 mV, offset 10.5 to 11.8 % of Icp. The spur bench
       and the folding term of the jitter estimate are not built yet.
   * - R9
     - A count error of one at 256 cycles (18.2 MHz) picks a band whose
       window misses the target, tracking starts only at lock and cal_fail
       only at an end code, so the sequencer hangs.
     - serious
     - Neighbour tries over 512 cycles, tracker active from loop closure,
       time-outs and retries, cal_fail after three tries.
     - Logic bench: cold starts at N = 26.0, 26 2/3 and 27.33, a handover
       with vtune above vhi, a dead up path and a pump of the wrong sign
       (cal_fail after three tries, nothing waits forever). The model's
       cold starts are not in the sign-off run yet.
   * - R10
     - At slow with 30 % overlap and low Kvco, Vtune overshoots to 21 mV
       above vlo after a bank step; with 3 sigma comparator offsets the
       tracker steps back and forth.
     - serious
     - Comparators ignored for 2 us after a step; landing rule counts
       overshoot and both offsets.
     - Logic bench, overshoot case. The model bench's ramps that must step
       the bank run with opposed 3 sigma comparator offsets from a mismatch
       run at every corner, and a ramp that steps back fails (finding M4).
   * - R11
     - Integrating f/N_k with N_k updated by the logic mixes two moduli in
       one divider cycle: -2,334 ppm at N = 26 2/3.
     - moderate
     - The divider edge comes when the VCO cycle count reaches the running
       sum of issued moduli.
     - The settling run's behavioural divider counts whole VCO cycles of a
       retimed modulus (bench/behav_div.sv, tests/rtl). The loop model
       tracks cycles less issued moduli and checks in every run that each
       divider cycle holds its modulus ("lanepll loop model"); it is not in
       the sign-off run yet.
   * - R12
     - About 350 to 400 PSP devices over 500,000 steps may take 45 to 90
       minutes a corner.
     - serious
     - Time a 20 ns slice at slow; use the two-run form above 30 minutes.
     - Slice timing recorded in the loop note; the loop bench takes the
       two-run form.

2 Cases from the second review
==============================

A second reading of the plan and the specification, with nothing simulated, gave
the cases below. Each was checked by the shortest run that shows it where the part
exists; the rule for a part not built yet is carried on the pending list with the
part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Two identical cores with one crossed coupling can run with Q at +90
       or -90 degrees, and eight starts at one code cannot show which. A
       transient at tt started Q-first settled with Q leading I by 91
       degrees at band 15 (band 0 returned to I first), so the case held.
     - serious
     - 75 ohm in series with each coupling gate gives the coupling path a
       defined phase lag that leaves only the I-first mode stable: Q-first
       starts then settle with Q lagging by 90.0 degrees (band 15) and
       90.5 degrees (band 0).
     - Start-up bench (lanepll/startup.py, row iq_order) at tt, slow and
       fast: ten starts a corner, four from supply ramps (codes 0, 15, 7, 8)
       and six from tanks driven at full swing in the Q-first mode (codes 0
       and 15 at Vlo, Vmid and Vhi), eight of them on fixed-seed mismatch
       samples of the kit's models. Every start must end in a sustained
       oscillation with Q lagging I. The bench also showed that band 15 at
       Vlo did not start at slow ("VCO failures", section "No start at slow
       in band 15").
   * - S2
     - N written after reset has no defined sequence: a write during the
       band search mixes two targets, a write in lock needs more tuning
       than the window holds, and separate N_int and fraction fields let
       the loop see a wrong ratio for a while.
     - serious
     - N_int and the fraction are buffered, one commit write loads both,
       clears lock and restarts from the band search.
     - Logic bench: a commit during the search and one in lock clear lock,
       restart the search and bring the new N in only at the commit.
   * - S3
     - At slow with a top frequency of 4.12 GHz and N = 27.33 the search
       correctly ends at the top code with the count about 2 off, sets
       cal_fail and stops, although the closed loop would lock with vtune
       near 0.66 V.
     - serious
     - At an end code, cal_fail only when the count error exceeds the
       band's half-width from vmid; otherwise the loop closes. Model cold
       starts at 3.9 and 4.1 GHz as well as 4.0 GHz.
     - Logic bench: end-code calibration at 3.9 and 4.1 GHz locks on band
       15 and band 0, and a range that misses the target sets cal_fail. Model
       bench: cold starts at 3.9, 4.0 and 4.1 GHz, and the two end-code starts
       (band 15 at 3.9 GHz, band 0 at 4.1 GHz) that must lock on the end band
       without cal_fail ("lanepll loop model", sections 4 and 5).
   * - S4
     - A bank step onto an end code leaves vtune above vhi for about
       100 ns while the 2 MHz loop pulls it in, which meets the lock
       detector's end-code condition and raises a false loss of lock.
     - moderate
     - The lock detector's end-code condition takes the tracker's 2 us
       wait and 16-sample filter. Temperature ramps at 3.9 and 4.1 GHz as
       well as 4.0 GHz.
     - Logic bench, end-code lock detection: no loss of lock on the step
       onto band 0, exactly one when vtune stays out. Model bench: ramps at
       3.9, 4.0 and 4.1 GHz, and the end-code drift run with the same two
       conditions, which flags the fault when the end-code condition has no
       filter or hold-off ("lanepll loop model", sections 4 and 5).

3 Review of the first loop
==========================

The first loop (every block a first-cut transistor subcircuit, locked at every
corner in the two-run form) was read as a design review: the netlists, the benches
and measurement code, and the waveforms of a clean-clone CI run, with two short
simulations (pump DC and comparator at slow and cold) and hand estimates marked as
such. The findings are listed below with the test or run that covers each now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Every bank switch node returns to vss through 20 kohm, on or off. In
       band 0 at tt the switch nodes swing from -0.49 to +0.44 V, so an off
       switch sees about 0.5 V of Vgs and its drain junction conducts every
       cycle.
     - serious
     - Switch nodes at vss when a bit is on and reverse-biased when it is
       off, from the bit's complement through the bias resistors.
     - Fixed for the off switches: the bias resistors return to the bit's
       complement. The vco bench prints the bank's least junction reverse
       bias and largest off-switch Vgs over every band (tests/test_vco.py,
       bank bias tests): every off switch reverse-biased with its gate at
       least 0.48 V below its source and drain ("lanepll QVCO tuning and
       start-up benches", section 3). The nodes of an on switch followed
       the tank's common mode down to −0.05 to −0.08 V, far below
       conduction. A later low side at vsw (an eighth of vdd) kept the on
       switches half on for up to 100 ns after a supply ramp, and was
       removed: an on bit's nodes are held at vss by pull-downs ("VCO
       failures", section "Swing fell during a supply-ramp start"; least
       reverse bias −0.068 V at tt, vco bench of that change).
   * - L2
     - 20 kohm varactor gate resistors behind about 5.5 pF and an
       unbypassed tap give about -110.5 dBc/Hz at 1 MHz at slow from their
       noise alone (hand estimate), and vbias ripple moves the VCO at about
       350 MHz/V.
     - serious
     - Gate resistors of 200 kohm or more and an RC of about 100 kHz on
       vbias; the phase-noise estimate counts the bias network.
     - Fixed: 2 Mohm rhigh gate resistors and a 1 Mohm, 1.6 pF filter on
       vbias. Hand estimate with the measured Kvco: −128.6, −124.6 and
       −130.0 dBc/Hz at 1 MHz at tt, slow and fast ("lanepll QVCO
       varactor", section 3). The pn bench lists the varactor bias at
       -129.0 dBc/Hz and the varactors at -144.3 dBc/Hz at slow, 3.9 GHz
       (estimate, extracted bank, signoff sim of commit a97a5b4), each
       under 2.1 % of the total ("lanepll QVCO phase-noise bench").
   * - L3
     - The divider fails from 4.6 GHz at slow, where the VCO reaches
       4.564 GHz at Vhi + 50 mV: 1.4 % margin.
     - serious
     - A faster first cell, or a lower top of the range where coverage
       allows.
     - div bench (lanepll/div.py, bench/div.cir), every corner: the chain
       through divbuf from a 50 ohm source against band 0 at Vhi + 50 mV in
       the same bench. A second CML 2/3 cell ahead of the converter gives
       30.00, 13.75 and 36.25 % at tt, slow and fast (tests/test_div.py).
   * - L4
     - Beyond the junctions, tank devices exceed their ratings: at tt the
       coupling device's gate reaches 1.83 V over its source, at fast
       2.25 V, and the varactor gate-bulk 1.84 V.
     - serious
     - Amplitude control or a lower centre-tap supply, so that every
       terminal pair stays inside the rating at fast, start-up included.
     - Not met. vco bench, row device_stress, every corner, from the start
       kick over every device of the QVCO and the four buffers. Six
       recorded attempts ("VCO failures", section "Device stress attempts");
       pending with the best figure.
   * - L5
     - cap_cmim carries a fixed 55 mohm, while the RF MIM gives 0.17 to
       0.6 ohm a bank plate plus substrate legs, which takes bit 3's Q from
       about 54 to 26 to 32 at slow; tank routes across a 213 um coil were
       given 8 to 10 fF.
     - optimistic
     - cap_rfcmim for the bank, varactor and coupling capacitors; route
       loads from the coil's geometry.
     - Fixed: cap_rfcmim for the bank, varactor and coupling capacitors,
       26 fF a tank node to substrate and 18 fF between each pair from the
       coil's size and the kit's extraction rules, bank switches doubled.
       vco and start-up benches at tt, slow and fast (band 15 at slow
       starts by 40 ns); runs that stopped at a breakpoint with the RF MIM
       are described in "VCO failures".
   * - L6
     - The offset current is a fixed 20 uA, so at pump code 6 the lock
       offset is about 0.55 ns against the 0.42 ns modulator swing, and at
       code 2 the up pulse lasts about 2 ns every cycle.
     - moderate
     - One offset unit a pump leg, switched with the code.
     - Pump bench (bench/pump.cir) at codes 4 to 7 at every corner: offset
       10.5 to 11.8 % of Icp, lock offset 0.69 to 0.78 ns, up/down match
       within 1.78 % from vlo - 50 mV to vhi + 50 mV ("lanepll charge pump
       and loop gain").
   * - L7
     - Comments contradict sizes (a 21 kohm resistor called 40 kohm, a
       coupling capacitor said to be three times a gate that passes about
       0.66 of the swing).
     - minor
     - Correct the comments.
     - The divider's and the core's comments are corrected; others are
       checked as each block is repaired.
   * - L8
     - A divider that gives three edges after the jump and stops shows no
       count error, and with no divider edges the pump charge has the sign
       a +0.5 ns step expects; the retimed codes were compared with
       themselves.
     - serious
     - At least ten divider cycles after the jump, the last within one
       reference period of the end; retimed codes against the modulator's
       output stream.
     - Loop bench, every corner: a step run fails unless ten divider
       cycles follow the jump and the last lies within one reference period
       of the end, and the retimed codes are compared with the modulator's
       d_cosim output. Unit tests with a stalled record, an early stop and a
       bit-order slip (tests/test_loop.py).
   * - L9
     - Only a +0.5 ns step is run, so a pump stuck on up or a dead down
       path passes.
     - serious
     - Run +0.5 and -0.5 ns.
     - Loop bench, every corner: both a +0.5 ns and a -0.5 ns step run,
       and sign_errors counts both.
   * - L10
     - d_cosim messages (an event in the past, an impossible delay, a
       failed library load) pass unseen, a truncated record line such as
       6.0e-0 reads as 6.0, and the cosim libraries are not rebuilt.
     - moderate
     - Those messages fail the run, one tested reader for every record,
       the bench builds or checks its libraries.
     - Those messages fail a run (lanepll/sim.py); every eprint record goes
       through phase.read_events and every wrdata record through
       phase.read_waveform, both rejecting a cut line; the loop bench
       rebuilds a cosim library older than its sources. Unit tests in
       tests/test_loop.py and tests/test_phase.py.
   * - L11
     - The settling run at tt showed one divider cycle of 28 where the
       modulus was 27, near a reference falling edge that clocks the
       modulator in the same d_cosim instance.
     - serious
     - Confirm the cause, separate the modulator from the counter or set
       the delay above the largest step; count every divider cycle against
       its modulus.
     - Cause found in the d_cosim source (an output later than the
       instance's delay cuts the step and drops the queued inputs). The
       behavioural divider's delay is now the div bench's (433 ps at tt)
       and the settling run bounds its step to two thirds of it; the
       settling run counts every divider cycle against the modulator and
       fails on a miss (tests/test_loop.py). Splitting into two d_cosim
       instances crashed ngspice ("Loop failures"). A second cause came to
       light at slow: when two replayed inputs of one step each change
       outputs, d_cosim passes on only the second call's changes, and the
       divider's fall at half its cycle hid the modulator's update from the
       record; the divider's output now falls two VCO periods after it
       rises (bench/behav_div.sv, its RTL test checks the width), and the
       CI run of commit 0046b0d counted every settling cycle with no miss.
   * - L12
     - The start-up bench drives its Q-first cases at a fixed tt
       frequency, which at slow or fast may not ring the tanks in the
       Q-first mode, and such a start counts as an ordinary one.
     - moderate
     - Drive at the corner's measured frequency; measure about -90 degrees
       before release and fail a case that was not Q-first.
     - Start-up bench, every corner: the Q-first drive is at the band's
       frequency measured at the corner, and a case that does not read
       -135 to -45 degrees before release fails the bench
       (tests/test_startup.py).
   * - L13
     - The behavioural divider's delay is a fixed 1 ps, "started in lock"
       is assumed, and the printed figures do not name their run.
     - moderate
     - Divider delay from the div bench at the corner; the transistor run
       prints its frequency and lag before the jump; each figure names its
       run.
     - Loop bench, every corner: divider delay from the div bench's delay
       run at the corner; the transistor run prints its frequency and lag
       before the jump; each note names its run ("lanepll closed-loop
       bench", section 5).
   * - L14
     - soa_margin_v skips the start-up transient, checks only the I-side
       buffers and hard-codes the ratings; range and overlap use 0.35 and
       0.65 vdd instead of the bias block's vlo and vhi.
     - moderate
     - Whole transient, every device on a tank node, ratings from the
       kit's model cards, window from the bias block.
     - vco bench, every corner: stress from the kick over every MOS of the
       QVCO and the four buffers, ratings read from the kit's SWSOA cards,
       window from the bias block (tests/test_vco.py).
   * - L15
     - The vco bench loads divbuf with 20 fF and drives vtune through
       100 ohm from an ideal source, while in the loop vtune sits behind
       the filter's R3 and C3 with about 28 mV of ripple at twice the tank
       frequency.
     - moderate
     - Each block loaded by its next stage; vtune through the filter's
       output network.
     - vco and start-up benches: divbuf drives a div23cml input stage and
       vtune sits behind an lpf instance (R3, C3).
   * - L16
     - The signed-off decks are Python strings, bench/ holds decks that
       nothing runs, and values such as wire loads, corners and ratings
       are repeated across files.
     - style
     - Each bench a plain ngspice deck with .param defaults, run by hand
       after make headers; Python writes parameters and measures only what
       .meas can't; one source for each shared value.
     - vco, start-up, div, loop, pump, power and model benches are decks in
       bench/, run through lanepll/sim.py with a parameter file, runnable
       by hand with make deck; corners come from the locked limits.
   * - L17
     - From the filter values and the fitted gains the phase margin is
       54.1 degrees at tt, 49.7 at slow and 53.0 at fast, with up to 1.7 dB
       of peaking.
     - moderate
     - Finer pump steps or filter values that hold 55 degrees over the
       fitted Kvco spread.
     - lanepll/loopgain.py (tests/test_loopgain.py) with the new filter
       (R1 2.5 kohm, C1 200 pF, C2 5 pF, R3 2 kohm) and pump-code rule holds
       at least 57.9 degrees over 200 to 450 MHz/V at every corner; the loop
       bench prints phase margin and peaking at the fitted Kvco.

4 Review of the self-calibrating loop
=====================================

The landing that added the logic, the loop model, the repaired QVCO and the divider,
pump and power benches was read as a design review: the logic, the model and its
decks, the signed-off benches, the bias, varactor, core, bank and filter netlists,
and the records of a clean-clone CI run, with one short transient of the bias start
and a hand analysis of the third-order loop. The findings are listed below with the
repair and the test or run that covers each now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The band search counted an oscillator whose varactor bias was still
       settling: vbias behind 1 Mohm and each gate behind 2 Mohm came within
       2 mV of their final 0.987 V about 190 us after bias_en, against a
       bias wait of 1 us. With that trajectory on its oscillator the model
       at tt did not lock at N = 26.0 in 50 us and set cal_fail on its
       end-code start ("lanepll loop model", failure notes).
     - serious
     - While preset is high (bias wait, search, stop) a PMOS shorts the
       vbias filter and each gate is held from vbias through 20 kohm, a
       150 fF bypass and a PMOS; a switched divider holds vmid, which
       presets vtune. BIAS_CYCLES 450 (3 us) from the slowest corner's
       1.93 us with half again as margin. Model cold starts begin at power-up.
     - biasstart bench at every corner, row bias_wait of the project's
       configuration (settling of the gates, vbias and vtune against the
       bias wait), with the planted case bias_hold_switch_narrow; the model
       bench runs the same deck and drives its oscillator with the gate
       trajectory, counting lock_time_us from power-up (row cold_start).
   * - M2
     - No signed-off figure saw the gain of the assembled transistor loop:
       the model was compared only with the settling run, whose oscillator
       comes from the same fit.
     - serious
     - step_mismatch_pct also compares the model, started from each
       transistor step run's state at the jump, with the VCO phase error of
       the +0.5 ns and -0.5 ns runs; the row takes the worst comparison.
     - Loop bench, every corner (row model_agreement); hand runs with the
       model's pump current or Kvco halved ("lanepll closed-loop bench").
   * - M3
     - The oscillator fits filed each frequency against the requested vcp,
       up to 33 mV under the settled vtune.
     - moderate
     - Fits on the measured vtune in the model and loop benches.
     - Model and loop benches print the worst vtune - vcp at each corner.
   * - M4
     - No ramp ever stepped the bank, so "bank steps included" was never
       exercised.
     - serious
     - Ramps at N = 26.0 and 27.33 start from a lock near the window edge
       that their drift moves towards, one -40 to 125 C and one 125 to
       -40 C; the comparators carry opposed 3 sigma offsets from a
       fixed-seed mismatch run of the comparator deck; a ramp that does not
       step, or steps back, fails the bench; slips are counted in the
       end-code drift run too.
     - Model bench, every corner (rows ramp_loss_of_lock and
       ramp_cycle_slips), with each ramp's bands and steps in its notes.
   * - M5
     - The pump-code rule reached its top code in every band at tt and
       fast: 1.16 to 1.25 MHz at tt and 0.89 to 0.94 MHz at fast against the
       2 MHz loop, while Icp R1 spread by 1.67 from slow to fast.
     - serious
     - Pump reference current set by vlo across rppd units of R1's own
       size, so Icp R1 follows only vdd; a base of four steps and three
       binary legs (code k gives 4 + k steps); the rule still takes only
       the fitted Kvco.
     - lanepll/loopgain.py over the measured Kvco of every band at every
       corner (doc/tables/loop_margins.csv, "lanepll charge pump and loop
       gain"); the model bench prints crossover, -3 dB bandwidth, margin and
       peaking at each cold start and the worst over the bands.
   * - M6
     - A failed band search stopped the sequencer with cal_fail on its first
       try.
     - moderate
     - A failed search uses the remaining tries before cal_fail.
     - Logic bench, case search_retry (a first search on a settling
       oscillator fails, the second succeeds) and range_miss.
   * - M7
     - The logic bench closed its loop on the plan's first-cut filter and
       window, and loss of lock left no lasting status.
     - minor
     - Loop values written into the bench from the netlists and
       lanepll/loopgain.py at build time; sticky loss-of-lock bit in STATUS,
       cleared by a register write.
     - Logic bench (row logic_bench), cases lol_sticky and registers; the
       Icarus status test.
   * - M8
     - CI cost about 390 CPU minutes, over the 240 that a two-core machine
       allows within CI's limit.
     - moderate
     - make test prints the CPU of the whole sign-off run; the cuts made
       and the poles that remain are given in the datasheet, section 7.
     - The CI run itself; the poles over budget stand on the pending list.
   * - M8 (again)
     - The CI run of commit ba730b2 cost 699 CPU minutes and 102.3 minutes of
       wall time, with three of its five planted faults aimed at rows of
       benches of 15 to 60 CPU minutes a corner, which the faults check runs
       again at every corner.
     - serious
     - Each fault fails a short row of its own bench (cold_start on the
       coldstart bench, qfirst_order, divider_top); vco, start-up, div and pn
       runs start near their operating points; the model deck takes each
       modulus off through a sum register; the loop fits four bands and
       aligns once. make test prints a CPU table by bench and corner.
     - CI run of commit 10e7e9a (datasheet, section 7); the loop, the model
       with the cold starts, the QVCO benches, pn and the faults check stay
       over their shares (pending, ci-cpu-budget).
   * - M9
     - The pn bench read the switch-gate pushing from runs at 64 steps a
       cycle, which overstates it by about 25 % (42.8 against 33.8, 31.8 and
       30.9 MHz/V at 200, 400 and 800 steps, tt, band 4), so the phase-noise
       estimate read about 1.4 dB high.
     - moderate
     - Cycle and pushing runs at 200 steps a cycle.
     - pn bench at every corner ("lanepll QVCO phase-noise bench").
   * - M10
     - The hand headers named the blocks by absolute paths, so a copy of the
       project with a planted fault read the unpatched qvco.sp through a
       build folder copied from the original.
     - minor
     - make headers writes relative include paths.
     - The qvco_coupling_uncrossed fault on row qfirst_order (faults check).
   * - M11
     - The divider miscounts inside divider_speed's 10 % margin at ss, 1.14 V,
       −40 °C; the vco bench's trap at xmu 0.4 and 4 ps reads band overlap
       high, most at slow.
     - moderate
     - Both stated in the documents; the divider is not mended.
     - Pending, corner-crossings.
