=========================
lanepll cold-start bench
=========================

1 Design
========

The cold-start bench (``python3 -m lanepll.coldstart``, bench ``coldstart``)
runs the loop model of bench/model.cir from power-up, with block runs and fits
of its own at the corner. It makes the same five starts as the loop model note
describes: the cold starts at N = 26.0, 26 2/3 and 27.33, and the end-code
starts on band 15 at N = 26.0 and on band 0 at N = 27.33. It prints
lock_time_us, the worst time from reset release to the lock flag over the
five, which row cold_start reads. The bench exists so that a fault aimed at
that row reruns minutes of block runs and five short model runs, not the
model bench with its 2 ms ramps.

Every start runs at the corner's temperature, where each temperature term of
the oscillator fit is zero. The fit therefore keeps the nine terms of the bank
and the varactor and leaves the four temperature terms out
(``lanepll.model.fit_vco`` with chosen terms). The fit fails when its points
cannot fix every term it keeps.

2 Block runs
============

The window and filter, the bias start, the comparators and the pump are run
as in the model bench, the pump at code 7 for its compliance shape and at the
codes that the pump-code table gives the bands run. The oscillator points
come in rounds.

- Seeds. Bands 0 and 15 with vcp at vlo − 50 mV, vmid and vhi + 50 mV, as in
  the model bench, for the end-code starts and the fit's C-V, and band 8 at
  vmid, the search's first code.
- Rounds. The vmid frequency of every band is estimated, from a quadratic in
  the code through the vmid runs while the fit cannot yet fix its terms, and
  from the fit after that. Each target's nearest band is run at vmid, and so
  is the neighbour of the closest call of the search's fine pass. The rounds
  end when the fit holds and asks for no band not yet run. Where the points
  still leave a term open, the neighbours of the next closest calls join, then
  both neighbours of every nearest band.

A start that ends in a band without a point of its own fails the bench, since
the fit alone would stand in for that band.

3 Runs
======

Each start runs 40 us from power-up (the model bench ran 50 us), 10 us past
the specification's 30 us for the lock. The verdicts are the model bench's. A
start counts only if it locks and keeps its lock to the end of the run, with
its mean frequency from 5 us after the lock within 20 ppm. An end-code start
must also end on its end band without cal_fail. The end-code starts wait for
the three cold starts, since a cold start without lock leaves lock_time_us
unprinted anyway.

With the comparator inputs swapped (tests/faults/comparator_inputs_swapped.patch,
applied to a copy of the working tree) the bench at tt measured both
comparators inverted, no cold start locked, the end-code starts were not run
and lock_time_us was not printed, so row cold_start failed. That run took
207 CPU seconds.

4 Figures
=========

The runs below are signoff sim runs of the working tree on its way to the
commit that added this note, whose bench code differs from theirs in the
wording of notes only. They ran with the schematic blocks and the extracted
bank, up to four runs at a time, while other benches shared the machine's
cores.

============================  ================  ========================  ================
Figure                        tt                slow                      fast
============================  ================  ========================  ================
lock_time_us                  24.343            24.343                    24.343
Cold starts, lock (us)        24.343 (each)     24.343, 24.343, 20.930    24.343 (each)
End-code starts, lock (us)    20.930 (each)     20.930 (each)             20.930 (each)
Bands run                     0 2 4 6 7 8 15    0 1 2 3 4 8 15            0 3 4 6 8 9 15
Oscillator points             11                11                        11
Fit worst error               0.42 MHz          1.12 MHz                  0.05 MHz
Block runs, CPU               159 s             356 s                     166 s
Logic builds, CPU             28 s              30 s                      27 s
Five starts, CPU              44 s              42 s                      40 s
Bench, CPU                    232 s             430 s                     236 s
Wall time                     651 s             1637 s                    848 s
============================  ================  ========================  ================

At slow the N = 27.33 start found band 0, where the fine pass weighs two
bands rather than three, and it locked at 20.930 us as the end-code starts
do. Nine of the eleven oscillator points at slow ran again for 20 ns, since
their swing still grew over the first 8 ns (``lanepll.vco.run``), which took
the block runs to 356 CPU seconds against 159 at tt.

The model bench printed lock_time_us 24.343 at every corner in the CI run of
commit ba730b2, with its fit over 46 points at three temperatures. The five
starts of the tt run above, run again by hand from the same parameters with
the model's largest time step at 1 ns instead of 2 ns, locked at the same
times to the nanosecond. The figure is counted in reference cycles of the
logic, so the bench's tolerance on it is one reference period (0.007 us).
