=================
lanepll datasheet
=================

1 Description
=============

lanepll is a fractional-N charge-pump PLL on IHP SG13G2 that supplies I, Q, Ib and
Qb at 3.9 to 4.1 GHz from a 150 MHz reference, on 1.2 V ±5 % over −40 to 125 °C.
f_vco = N · 150 MHz with N from 26.0 to 27.33; a third-order MASH 1-1-1 on the
reference falling edge adds −3 to +4, so the multi-modulus divider (16 to 31) runs
on moduli 23 to 31. The loop bandwidth is 2 MHz.

The oscillator is a series-coupled quadrature LC VCO with two tail-less NMOS cores.
Each core is a cross-coupled pair on a centre-tapped coil returned to vdd, each
switching device in series (source side) with a coupling device whose gate is
driven by the other core's tank, and a filter coil from the common source to
ground. One coupling is crossed. The coupling gates see 75 ohm in series, which
gives the coupling path the phase lag that leaves only the I-first mode stable.
Each tank is tuned by an AC-coupled MOS varactor and a 4-bit binary bank.

2 Ports
=======

The top level (spice/lanepll.sp) has the ports below. The logic drives the
digital inputs at 0 and vdd.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 150 MHz reference, from a 50 ohm source
   * - i, ib, q, qb
     - out
     - Quadrature outputs, CML, each into 100 fF
   * - clk
     - out
     - Buffered reference for the logic
   * - p0..p3
     - in
     - Modulus bits P = N_k − 16, changed on the reference falling edge
   * - b0..b3
     - in
     - Band code; a bit high switches its capacitor in (code 0 is the highest band)
   * - bias_en, pump_en, preset
     - in
     - Bias enable, pump enable (pump output high impedance when low), filter preset to vmid
   * - ic0..ic2
     - in
     - Pump current, 50 uA a step (code 4 = 200 uA)
   * - above_hi, above_lo
     - out
     - Window comparators: vtune above vhi, vtune above vlo, at each rising clk
   * - vdd, vss
     - supply
     - 1.2 V ±5 %

3 Blocks
========

Every block is a hand-written subcircuit in spice/, one a file, with the reasons
for its sizes beside the devices. The power figures below are from the power
bench at tt in the CI run of commit edc92c8 (bench/power.cir, schematic), which
runs the whole IP in band 7 with the pump disabled and the modulus fixed at 27.
The oscillator ran at 3.953 GHz there, as band 7 of the repaired QVCO sits
below 4.0 GHz at that vtune. The blocks draw 47.84 mW in all, the logic not
included. The CI run of commit 0046b0d, with the bank's on-switch bias from an
eighth of vdd, gave 47.95 mW in all (qvco 33.63 mW), and the CI run of commit
c28c4ba, with the bias hold switches, the new pump reference and the bank
pull-downs, 48.87 mW; the other figures below are those of edc92c8.

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Power at tt
   * - coil, fcoil
     - Pi models of the kit's inductor2 geometry: 1.20 nH differential, Q 17 at 4 GHz; 0.6 nH filter coil
     - (passive)
   * - core, varactor, bank (qvco)
     - Series-coupled tail-less cores; 45 rfmode NMOS varactors a side behind RF MIMs with 2 Mohm gate resistors, each gate held from vbias through 20 kohm and a PMOS switch while preset is high; 4-bit bank biased from the bit complements, with a pull-down to vss at each switch node of an on bit
     - 33.52 mW
   * - outbuf, divbuf
     - CML buffers, AC-coupled from the tanks; a dummy divbuf loads the Q tank
     - 6.66 mW (two outbuf), 2.30 mW (two divbuf)
   * - div23cml, cml2cmos, div23tspc, retime (mmd)
     - Two CML 2/3 cells, converter, two TSPC 2/3 cells, four retime flops on fdiv
     - 4.37 mW
   * - refbuf, pfd
     - Two inverters; two kit sg13g2_dfrbp_1 flops with a transistor reset delay
     - 0.02 and 0.06 mW
   * - cp
     - Cascoded current-steering pump set by vlo across eight R1 units, a base of four 75 uA steps and three binary legs (300 to 825 uA at tt), an offset sink of a tenth of each leg that follows the code, replica follower on the dump node
     - 1.47 mW (power bench at tt, commit a9fd778)
   * - lpf
     - R1 2.5 kohm, C1 200 pF, C2 5 pF, R3 2 kohm, C3 1 pF (rppd, cap_cmim), preset switches
     - (passive)
   * - vtcomp, bias
     - StrongARM comparators; constant-gm reference, ladder vlo, vmid, vhi (0.35, 0.50, 0.65 vdd), vbias (0.83 vdd) behind a 1 Mohm filter that a PMOS shorts while preset is high, and a switched divider that holds vmid for the preset
     - 0.02 and 0.29 mW
   * - logic (rtl/)
     - Registers, sequencer, band search, MASH 1-1-1, lock detector, tracker ("lanepll logic")
     - not simulated

The loop-gain model (lanepll/loopgain.py) picks the pump code from the fitted
Kvco and holds the unity-gain crossover at 1.74 to 2.26 MHz with at least 58.8
degrees of phase margin in every band at every corner ("lanepll charge pump,
loop filter and power", section 2.3).

4 Design choices
================

The choices that the requirement names are listed with the run that supports each.

.. list-table::
   :header-rows: 1

   * - Choice
     - Reason
     - Run
   * - NMOS-only cores, tail-less
     - Keeps the swing at 1.2 V: the tanks reach 2.2 V peak at tt, which also
       shows the cost (device stress, section 6)
     - vco bench, tt
   * - No switched inductor
     - The bank alone covers the range with margin at every corner, so the Q
       penalty of an inductor switch buys nothing
     - vco bench, f_min_ghz and f_max_ghz at tt, slow and fast
   * - Four-bit bank
     - Corners shift the range by about 5 %; sixteen bands keep at least 43 %
       overlap with the range covered at every corner
     - vco bench, overlap_min_pct at tt, slow and fast

5 Results
=========

The figures of the sign-off rows, at every corner and each with the run that made
it, are tabulated in the lanepll overview, section 2 (Results). The switched
banks of both tanks are simulated from their extracted layout (capacitance
only, "lanepll switched bank layout") in every bench, and every other block is a
schematic. The loop's two-run form and its bring-up are described in "lanepll
closed-loop bench", section 1. The phase-noise figures are estimates from the
impulse sensitivity function and .noise ("lanepll QVCO phase-noise bench").

6 Not met and not built
=======================

Every row that is not met and every part not built yet is listed with its reason in
signoff/pending, which CI prints. The main open points of this release are the
device stress of the tail-less cores (tank peaks above the 1.6 V junction rating,
with six recorded repair attempts in "VCO failures"), the phase noise at slow
(and its figure at fast, where the bench's linearity check stops it), the
logic's flow, the spur and jitter rows, and the CI time, over 60 minutes of wall
time and over 240 CPU minutes, against the specification's aim of 30 minutes
(section 7).

7 CPU time
==========

The CPU time (user and system seconds of the ngspice runs) of each bench corner
is given below, as the benches printed it in the CI run of commit 2a3b4db on a
clean clone (every bench corner of the spec check side by side), the first with
both banks extracted: for loop the sum of its runs' notes, for model its whole
bench, for div, vco, start-up and pn the note of their ngspice runs. The power,
biasstart and quad decks print no CPU time, since signoff runs them itself; the
16 quad samples took 415 s in a hand run of `signoff sim` ("lanepll quadrature
bench", section 5). The loop bench at fast and the pn bench at fast stopped with
an error in that run, so they have no figure. The last column gives the figures
of the CI run of commit c28c4ba, with the schematic bank.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - c28c4ba (tt, slow, fast)
   * - loop (fit, delay, settling, two alignment runs, model step and three
       transistor runs)
     - 2,847
     - 2,500
     - –
     - 2,790, 2,340, 3,023
   * - model (block runs, open loop, five cold starts, three 2 ms ramps,
       end-code drift)
     - 2,385
     - 2,997
     - 2,363
     - 2,253, 2,727, 2,320
   * - div (bias, QVCO, delay and nine or ten search runs)
     - 814
     - 634
     - 913
     - 758, 639, 782
   * - vco
     - 878
     - 2,281
     - 950
     - 565, 1,426, 601
   * - startup
     - 1,046
     - 937
     - 1,089
     - 634, 604, 655
   * - pn (search, pushing, kicks, noise)
     - 727
     - 672
     - –
     - not built
   * - logic (no corners, builds and runs)
     - 18
     - –
     - –
     - 18

The extracted bank holds each of the 668 switch fingers of a bank as its own
device, merged into 24 devices with m by layout/merge.py, against 12 in the
schematic, so the QVCO benches (vco, start-up, div) take 15 to 60 % more CPU
time. In the CI run of 2a3b4db the unit tests, the bank's configuration and the
spec check took 64 minutes of wall time (spec check 3,857 s); the run was
stopped in its faults check, so it printed no CPU sum.

The whole CI run of commit c28c4ba took 73 min 12 s of wall time on 8 cores, and
`make test` printed 513.5 CPU minutes for the whole sign-off run (user and system
of signoff and every bench run), against 391 for commit 0046b0d: the loop's
whole transistor comparison and the model's block runs for the bias start and
the bank-stepping ramps added to it, and two alignment runs instead of five and
the comparator mismatch runs at a 50 ps step limit took from it. This is over
the 240 CPU minutes that a two-core machine allows within CI's 120-minute limit
(pending, ci-cpu-budget).

The loop and model benches were also run alone at tt, with `signoff sim
signoff/lanepll.toml loop --corner tt` and `signoff sim signoff/lanepll.toml
model --corner tt` (schematic, two ngspice runs at a time for each bench, on a
machine shared with other runs), before and after the cuts to the model bench.
The table below gives the CPU seconds from the benches' notes. The loop bench's
second column is from commit ecb09e4, whose settling deck at trtol 3 was taken
back because its settling figures lost accuracy ("lanepll closed-loop bench",
section 8), so the loop bench is as at fc87b73.

.. list-table::
   :header-rows: 1

   * - Run (tt)
     - fc87b73
     - after
   * - loop: oscillator fit, divider delay, loop model
     - 120, 38, 12
     - 118, 35, 12 (ecb09e4)
   * - loop: two alignment runs, settling run
     - 36 and 50, 653
     - 28 and 26, 430 (ecb09e4)
   * - loop: start, +0.5 ns and −0.5 ns transistor runs
     - 289, 900, 874
     - 273, 877, 895 (ecb09e4)
   * - loop: sum of the runs' notes
     - 2,975
     - 2,697 (ecb09e4)
   * - model: block runs (mismatch runs included)
     - 739
     - 683 (fa0d9f0)
   * - model: three 2 ms ramps
     - 562, 592, 544
     - 488, 512, 566 (fa0d9f0)
   * - model: whole bench (user and system)
     - 2,590
     - 2,410 (fa0d9f0)

The model bench printed the same lock_time_us (24.343 us), ramp_lol_flags (0)
and ramp_slips (0) at both commits, with the same band steps and detector errors
in every ramp. Its nominal comparator run now takes the 50 ps step limit of the
mismatch runs (10 to 12 s of CPU against 45 to 52 s at 10 ps, at the three
corners), and the 16 mismatch runs wait for the cold starts, so the planted
fault with the comparator inputs swapped no longer makes them. That fault run
has not been timed yet ("lanepll loop model", sections 3 and 4). The ramps made
the same runs at both commits, so their spread of 10 % is the load of the
machine, and the cut saves about 40 s of CPU a corner. The loop bench at
ecb09e4 printed freq_error_ppm 8.469, phase_drift_ps 2.196 and
step_mismatch_pct 15.2, against 1.414, 0.1456 and 16.43 at fc87b73, both with
no count or sign error.

The whole CI run of commit 0046b0d took 56 min 11 s of wall time on 8 cores
(391 CPU minutes of user time), against 71 min 45 s and 523 CPU minutes for
commit 758404c: the spec check took 2,500 s (3,305 s before) and the faults
check, now with four faults, 799 s (932 s). Three changes made the difference.
The div deck runs at 25 time points an input period instead of 50 ("lanepll
multi-modulus divider", section 9), which halved its runs. The Makefile now
limits the ngspice runs on the machine to one a core (LANEPLL_SLOTS), over all
bench corners and fault copies that signoff runs side by side: the same runs
cost 25 to 56 % more CPU time beside some twenty other processes than alone
("lanepll closed-loop bench", section 6), and eight cores shared by sixteen
copies of one divider run spent 17 % more CPU time a run than eight copies. The
runs of the loop's settling and transistor decks and of the model deck take a
free core first (LANEPLL_FIRST), since signoff starts those benches last.

In that run the loop benches started after 7 minutes and ended after 25 to 28,
and the model benches started after 10 to 13 minutes and ended after 35 to 42;
the model at slow ended the spec check. The vco bench at slow (64 points and 55
longer runs) waited for cores behind the loop's and model's runs and ended after
29 min 21 s, 39 s inside its 30-minute time-out; the time-out is now 45 minutes
(signoff/lanepll.toml), a change made after that run. The faults check's pole
was the model bench on the copy with the comparator inputs swapped (798 s),
which measures every block before its cold starts fail. The CI run of commit
c28c4ba took 73 min 12 s on 8 cores (spec check 3,167 s, faults check 1,156 s);
the specification's aim of 30 minutes is not met (pending, ci-cpu-budget).
