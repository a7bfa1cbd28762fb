Divider design failures
=======================

PMOS bulk on vss in the first cell
----------------------------------

The first netlist of div23cml drew 34 mA at tt. The two CMOS input inverters
had their PMOS bulk tied to vss, which forward-biases the source junction. The
bulk now goes to vdd (those inverters were later removed altogether).

Latch input on an unconnected net
---------------------------------

The first CML cell divided by 4 in both modes. Latch 1 took its f input from a
net name that no device drove, so it only followed the hold pair. The input
was reconnected to the latch 2 output, and the cell then divided by 2 and 3.

One-sided gates against a reference stall at slow
-------------------------------------------------

The NOR and AND gates were first built as one-sided pairs against vref, half a
swing below vdd. At slow, with a sine clock, the cell settled into a state of
about 0.1 V swing in which the low level sat next to vref and no latch could
decide. Every gate is now a differential pair with a series switch, and one
override transistor that takes the tail when the gating input is low, so vref
was dropped.

No headroom for higher current density
--------------------------------------

Raising the latch current to 400 and 500 uA with the same devices, and later
raising vck to 0.88 V, stopped the cell at slow (1.14 V, 125 C). The data pair
Vgs and the clock switch left the tail in triode, so the swing collapsed.
The cell stays at 300 uA a latch with vck near 0.8 V, and the data and hold
devices were widened to about 25 uA/um so their Vgs stays low.

Modulus loop longer than two input periods
------------------------------------------

The chain divided by 33 instead of 31 at tt and 4 GHz. The modout of the
first TSPC cell must reach the first cell within two input periods of the
falling edge of its output, and the path took about 510 ps (AC-coupled
converter with a cross-coupled restore stage, two modout buffers and an input
inverter in the CML cell). The converter was reduced to two inversions, a CML
buffer now doubles its input swing, the latch stage in the TSPC cell drives
modout directly, and the CML cell gates modin without an inverter. The loop is
now about 320 ps from the CML output at slow, and slow fails from 4.6 GHz.

Mirror-loaded converter at the fast corner
------------------------------------------

A differential pair with a PMOS mirror load replaced the AC-coupled converter
for speed. At fast its output idled below the trip point of the next inverter,
so ck1 swung only to 0.42 V and the chain stopped. The converter went back to
an AC-coupled inverter held at its own trip point, which does not depend on
levels.

Operating point of the whole divider
------------------------------------

Transient runs of the complete mmd failed in the operating point with a time
step too small at vbn, depending on corner and sizes. The bistable latches
leave the solver without a unique start. Decks now set rshunt=1e7 and a
nodeset of 0.6 V on vbn, which converged at every corner tried.

Ratio measure out of interval
-----------------------------

The first bench run printed ratio31 as failed, because the last measured edge
fell after the end of the run. The stop time now leaves three and a half
periods of the divide-by-31 cycle after the measurement starts.

Ratio 31 counted as 35 at slow and 5.0 GHz
------------------------------------------

The first runs of the div bench at slow divided by 16 up to at least 5.2 GHz but
counted 35 or 33 input periods for a modulus of 31 from 5.0 GHz on. The stage
trace (input 135 ps, converter 150 ps, first TSPC cell 92 ps) puts the first
cell's modulus loop at about 376 ps, close to two input periods, and the
waveforms showed a swallow signal in the CML cell that barely crossed zero and,
in other runs, a second swallow in the same fdiv window. The attempts to shorten
the loop are listed in "lanepll divider", section 5. None reached 5.0 GHz at slow,
so the cell was left as it was.

Modulus moved to the last latch gave a weak swallow pulse
---------------------------------------------------------

Moving modin from latch 3 to latch 4 (and p the other way) gains half an input
period in principle. With the 4 um modin switch against the 2 um override, the
swallow output of latch 4 rose to only +0.05 V differential, against -0.45 V when
off, because the override keeps part of the tail. A 16 um switch gave a full
pulse, but the fdiv window then took a second sample and the cell swallowed
twice.

Converter timing moved after each swallow
-----------------------------------------

The converter's feedback resistor, seen from its input, is divided by the
inverter's gain, so its input coupling settles in about 0.75 ns. The duty cycle
of the divide-by-3 cycle shifted its bias, and the ck1 edges after a swallow
moved by up to half an input period at slow, shortening one ck1 pulse below what
the TSPC cell could take. A 600 fF coupling capacitor and 60 kohm feedback
removed the shift in a trial, but the count stayed wrong (33 for 31).

Lower latch loads stopped the divider
-------------------------------------

A trial with the CML latch loads cut from 1.5 to 1.2 kohm and half-width
devices gave no fdiv edge at all at slow, and a converter with skewed inverters
(strong pull-up in the first stage, strong pull-down in the driver) stalled the
chain as well. Neither was kept.

Repeated time points in the bench record
----------------------------------------

The first reading of div.dat failed on time that did not increase: ngspice
writes the time point of a source breakpoint twice. The bench now keeps the
first of two equal time points and still fails on time that runs backwards.

Second CML cell did not toggle behind a 2 kohm buffer
-----------------------------------------------------

The first chain with two CML cells kept the 2 kohm, 300 uA output buffer of the
single cell. Its load is now the second cell's clock coupling (250 fF in series
with about 45 fF of clock gates, plus the plate parasitics), and at slow and
5.0 GHz the first cell's output swung only 0.48 V differential. The second cell
did not toggle (0.08 V at its output, ck2 between 0.39 and 0.53 V), and no fdiv
edge came. The buffer now runs 600 uA into 1 kohm, which keeps the 0.6 V swing
and halves the time constant. The same run then divided by 16 and 31 at 5.0 GHz.

A CMOS modin needs a reference on the other side
------------------------------------------------

The single-ended CML modin of the earlier two-cell trial did not turn the modin
switch off, because its low level sits at vdd - 0.45 V against a 0.8 V override.
The modin of div23cml is now a pair of equal switches. The first cell takes the
second cell's modout pair, and the second cell takes fdiv against its own vck,
so one netlist serves both positions.
