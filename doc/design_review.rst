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
     - Not built yet (lock detector, logic bench, model ramp).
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
     - vco bench, vco.overlap_min_pct (schematic bank until the bank is
       drawn).
   * - R7
     - Icp 200 uA, 8 kohm, 35 pF, 2.7 pF and a 10 MHz third pole give 46 to
       49 degrees of margin over the Kvco spread and up to 0.81 ps of
       modulator jitter.
     - moderate
     - R1 7 kohm, C1 80 pF, C2 2 pF, third pole near 8 MHz; jitter budget
       0.8 ps for the modulator; Icp stepped with the band code if Kvco
       spreads over 25 %.
     - Not built yet (model, phase margin printout, jitter row).
   * - R8
     - Locked at zero phase, the 0.42 ns modulator swing crosses zero, so
       5 % pump mismatch folds about 1.3 ps of quantisation noise in band.
     - moderate
     - Offset current puts the detector near 0.6 ns; match within 2 % over
       the window plus 50 mV at every corner.
     - Offset current in the pump; the mismatch printout of the spur bench
       is not built yet.
   * - R9
     - A count error of one at 256 cycles (18.2 MHz) picks a band whose
       window misses the target, tracking starts only at lock and cal_fail
       only at an end code, so the sequencer hangs.
     - serious
     - Neighbour tries over 512 cycles, tracker active from loop closure,
       time-outs and retries, cal_fail after three tries.
     - Not built yet (sequencer, band search, logic bench, model cold
       start).
   * - R10
     - At slow with 30 % overlap and low Kvco, Vtune overshoots to 21 mV
       above vlo after a bank step; with 3 sigma comparator offsets the
       tracker steps back and forth.
     - serious
     - Comparators ignored for 2 us after a step; landing rule counts
       overshoot and both offsets.
     - Not built yet (tracker, model ramp).
   * - R11
     - Integrating f/N_k with N_k updated by the logic mixes two moduli in
       one divider cycle: -2,334 ppm at N = 26 2/3.
     - moderate
     - The divider edge comes when the VCO cycle count reaches the running
       sum of issued moduli.
     - The settling run's behavioural divider counts whole VCO cycles of a
       retimed modulus (bench/behav_div.sv, tests/rtl); the phase-domain
       model is not built yet.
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
     - Not built yet (registers and sequencer); the rule stands with the
       registers on the pending list, with logic-bench cases for a write
       during the search and in lock.
   * - S3
     - At slow with a top frequency of 4.12 GHz and N = 27.33 the search
       correctly ends at the top code with the count about 2 off, sets
       cal_fail and stops, although the closed loop would lock with vtune
       near 0.66 V.
     - serious
     - At an end code, cal_fail only when the count error exceeds the
       band's half-width from vmid; otherwise the loop closes. Model cold
       starts at 3.9 and 4.1 GHz as well as 4.0 GHz.
     - Not built yet (band search, model); the rule stands with the band
       search on the pending list.
   * - S4
     - A bank step onto an end code leaves vtune above vhi for about
       100 ns while the 2 MHz loop pulls it in, which meets the lock
       detector's end-code condition and raises a false loss of lock.
     - moderate
     - The lock detector's end-code condition takes the tracker's 2 us
       wait and 16-sample filter. Temperature ramps at 3.9 and 4.1 GHz as
       well as 4.0 GHz.
     - Not built yet (lock detector, tracker, model ramp); the rule stands
       with the lock detector on the pending list.
