Logic failures
==============

Running sum check failed on reset values
----------------------------------------

The modulator testbench first failed its running sum check, since the sum of
N_k - N reached 5.0 against a limit of 4. The six reset values (N_k = 26) that
come out while the reset synchronizer and the pipeline fill add a fixed deficit
of four counts, on top of the shaped error of about 1.7 counts. The testbench
now skips the first eight outputs and checks the span of the running sum, which
is 3.3 counts.

Library built under a hidden name
---------------------------------

The first d_cosim build wrote a library named ``.so`` into a folder named
``_obj_dir``. The vlnggen script takes the library's name from the first
argument that ends in ``.v`` and finds none among ``.sv`` sources. The build
script now links the top file into the build folder as ``<library>.v``, which
Verilator still parses as SystemVerilog.

Failed builds reported as passed
--------------------------------

A build with a wrong top module printed a Verilator error, yet vlnggen quit
with status 0. The build script now removes the old library first and fails
when the log holds an error or no library was written.

Missing library left the run going
----------------------------------

With a relative ``simulation`` path, ngspice looked for the library in the
working folder and in its own library folder, never beside the deck. It printed
``Cannot open shared library`` and finished the transient with every d_cosim
output at zero. The smoke deck is run from the repository root, and the tests
fail on that message before they read any figure.

Unknown check fired on known values
-----------------------------------

The divider testbench reported an unknown output in reset while it printed
``div = 0`` and ``P = 1010``. Icarus returned 1 from ``$isunknown`` on the
concatenation ``{div, p}`` even though both parts were known. Each signal is
now checked with its own ``$isunknown`` call.

Divider variant rejected by the linter
--------------------------------------

The build of the divider with another modulus latency stopped on Verilator's
DECLFILENAME warning, because the linked top ``behav_div_latency2.v`` holds
the module ``behav_div`` and the build runs with ``-Wall``. That warning is
turned off in the build.

Tracker stepped on the closure transient
----------------------------------------

The first logic bench run ended every cold start one band above the expected
one in frequency (band 7 for 8 at N = 26 2/3, 5 for 6 at N = 27.33). At loop
closure the phase detector starts from an arbitrary phase, and its first pulses
held vtune near 1.0 V, above vhi for more than the tracker's 16 samples, so the
tracker stepped before the loop had settled. Loading the searched code now
starts the tracker's 2 us hold-off, as a step does.

Retries never ended with a dead pump path
-----------------------------------------

With the pump's up path dead, the sequencer did not reach cal_fail within
150 us and flagged lock 14 times. The oscillator stayed at the band's vmid
frequency, about 0.3 % below the target, so every few microseconds four count
windows came out equal with vtune inside the window. Each loss in TRACK
restarted the try's time-out. The first fix kept the time-out running until the
try's timer had reached a whole lock time-out, and the case then ended in
cal_fail at 102.77 us. After the band search gained its pipeline stages the case
failed again with 14 lock flags: a false lock that happened to be up when the
timer reached the time-out counted as a held lock and restarted the try. The
sequencer now counts the age of the present lock on its own, so only a lock held
in one piece for a whole lock time-out restarts the try, and the case ends in
cal_fail at 89.74 us. The lock flag still comes up in that case, which the logic
note lists as a limit of the count rule.

Window counter moved alone kept the falling-edge windows
--------------------------------------------------------

A first planted fault moved the lock detector's window counter to the rising
edge, and the bench still passed. The count it reads comes from sync_div_count,
which only moves on the falling edge, so the windows kept their boundaries. The
planted fault now moves that synchroniser instead.

Bench writes lost after reset
-----------------------------

The first cold starts at N = 26.0 and 27.33 ran at 26 2/3. The bench wrote the
ratio on the first rising edge after reset, while the reset synchroniser still
held the registers. The bench now waits four reference cycles after the release.

Forced slip gave no extra edge
------------------------------

The forced-slip case first reported no loss of lock. The bench made its extra
divider edge by raising and lowering div_clk, which is no rising edge when the
divider output is already high. The bench now lowers the output first in that
case.

Width warning on the wrapper's parameters
-----------------------------------------

Verilator -Wall stopped on WIDTHTRUNC when N_INT_RESET was set with -G, because
-G values are 32 bits wide and the top's parameter is 5 bits. The d_cosim
wrapper takes both reset values as integers and sizes them where it passes them
to the top.

Icarus rejected an enum assignment
----------------------------------

Icarus stopped on the sequencer's choice between two states in a conditional
expression, which needs an explicit cast to the state type there. It also
warned on constant part-selects in always_comb blocks of the Gray decoder and the
register read. The cast was added, the decoder is a generate loop of
assignments, and the pump table is held in two 24-bit registers.

Band search arithmetic too deep for one period
----------------------------------------------

A hand timing estimate (Yosys with read_slang, abc on the kit's slow Liberty,
OpenSTA with ideal clocks and no buffering) gave -8.5 ns of setup slack at
6.667 ns. The worst path ran through the band search's 43-bit count error, its
magnitude and the comparison with the best candidate in one period. The next
worst ran from the falling-edge count synchroniser through the 12-bit Gray
decode and a subtraction into a rising-edge register in half a period. The
error arithmetic now has four registered stages, the decoded count is
registered on the falling edge and taken into a rising-edge register before the
band search subtracts, and the modulator's ratio is retimed to the falling edge.
The same estimate then gave +0.54 ns, with the unbuffered reset net left out.
