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
with six recorded repair attempts in "VCO failures"), the divider's miss of
divider_speed at the slow and cold crossing (ss, 1.14 V, −40 °C), which CI does
not run ("lanepll multi-modulus divider", section 7), the logic's flow, the spur
and jitter rows, and the CI cost, which is under CI's 120-minute limit on 8 cores
but over the 240 CPU minutes of a two-core machine (section 7).

7 CPU time
==========

`make test` prints, after the verdict, the CPU seconds of every bench at every
corner, of each planted fault's reruns, of the unit tests and of the bank's
configuration. A command bench prints its own CPU and that of every ngspice run
it waited for. A deck run by signoff prints the user and system time of its
ngspice process, read from /proc before the run ends, since this ngspice build
reports elapsed time only. The whole figure is /usr/bin/time around each
sign-off run, and the wall time is read from signoff's reports.

The table below gives the CPU minutes of each group for all three corners,
against the budget of the plan (section CPU time), before and after the cuts.
The before column is the CI run of commit ba730b2 on a clean clone, whose decks
read ngspice's elapsed time. The after column is the CI run of commit 10e7e9a on
a clean clone (8 cores, empty HOME).

.. list-table::
   :header-rows: 1

   * - Group
     - Budget
     - ba730b2
     - 10e7e9a
   * - loop
     - 60
     - 170.2
     - 127.8
   * - model and coldstart
     - 30
     - 153.7
     - 116.3
   * - vco, startup and div (with qfirst and divtop)
     - 40
     - 158.8
     - 66.1
   * - pn and quad
     - 25
     - about 28 (pn at fast stopped)
     - 36.0
   * - power, pump, biasstart and logic
     - 5
     - about 6
     - 3.1
   * - faults
     - 10
     - about 150
     - 17.6
   * - unit tests and bank configuration
     - 8
     - about 1.5
     - 1.1
   * - whole test run (/usr/bin/time)
     - 178
     - 699
     - 368.4
   * - wall time on 8 cores (minutes)
     - 45
     - 102.3
     - 54.6

The CPU table that `make test` printed in the CI run of commit 10e7e9a is
copied below.

.. code-block:: text

   CPU seconds of the sign-off run, by bench and corner (benches: their own CPU lines; decks: the
   ngspice process's user and system time, which the deck reads from /proc before it ends)
   bench                tt     slow     fast      sum
   biasstart            10       11       11       32
   coldstart           212      389      231      831
   div                 124      171      125      420
   divtop               53       52       59      165
   logic                17        -        -       17
   loop               2360     1953     3352     7665
   model              1832     2454     1861     6147
   pn                  490      718      528     1735
   power               136        -        -      136
   qfirst               31       25       29       85
   quad                  -      422        -      422
   startup             414      749      461     1624
   vco                 570      485      616     1672
   benches                                      20950
   fault bias_hold_switch_narrow                   29
   fault comparator_inputs_swapped                777
   fault divider_latch3_load_width                155
   fault logic_window_rising_edge                  17
   fault qvco_coupling_uncrossed                   76
   faults                                        1054
   signoff itself and other tools                  34
   unit tests                                      38
   bank configuration                              28
   CPU of the whole test run: 368.4 minutes (user and system, /usr/bin/time)
   wall time: unit tests 0.6, bank 0.1, lanepll 53.9, 54.6 minutes in all (signoff's reports)

The faults now fail short rows of their own benches. The comparator fault
fails cold_start on the coldstart bench, which fits the model at the corner's
temperature from 11 oscillator points. The Q core's coupling fault fails
qfirst_order, one start kicked with Q a quarter cycle ahead of I. The divider
fault fails divider_top, one run at 1.2 times the corner's highest VCO
frequency, which also catches it at fast. The cuts and the figures before and
after them at every corner are given in the design notes of each bench
("lanepll closed-loop bench", "lanepll loop model", "lanepll cold-start bench",
"lanepll QVCO tuning and start-up benches", "lanepll multi-modulus divider",
"lanepll QVCO phase-noise bench", "lanepll quadrature bench", "lanepll charge
pump, loop filter and power"). Every row met before is still met, with the
same figure within its tolerance, except the phase noise, whose cycle and
pushing runs now take 200 steps a cycle ("lanepll design review of the plan",
section 4, M9). It now meets its row at every corner, and the bench gives a
figure at fast, where its linearity check now kicks the same phases as the
main set.

Five groups stay over their shares. The figures below are from the CI run of
commit 4432279, the same benches as 10e7e9a. The loop bench's transistor start
and step runs took 1,723, 1,200 and 2,137 s at tt, slow and fast, and at fast the
−0.5 ns run stopped at trtol 3 before its rerun at trtol 2. These runs are not
yet started in lock, and each step run simulates again the 32 ns before its
step. The model's block runs (46 QVCO points at three temperatures and the
comparator mismatch runs) took 711, 1,361 and 702 s, and its three 2 ms ramps
about 320 s each at 29 time points a reference cycle (50 before), against the
plan's 15. The coldstart bench's fault reruns took 792 s of the faults' 10
minutes, most of it oscillator points. The QVCO benches' Q-first start-up cases
at slow need up to 40 ns to turn, and the pn bench's kick runs take about 250 s
a corner at 200 steps a cycle. These stand on the pending list (ci-cpu-budget).

