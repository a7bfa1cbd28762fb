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

Failed band search stopped on its first try
-------------------------------------------

The sequencer went from SEARCH to STOP with cal_fail on the first search that
reported a failure, while a try that timed out was retried up to three times
(the design review, finding M6). One count taken while the oscillator still
moves, as it does while the varactor bias settles, then ended the calibration
for good. With that rule the search_retry case, whose oscillator starts 300 MHz
high and settles with a 6 us time constant, stopped with cal_fail after its
first search, and range_miss stopped at 16.55 us after one search. A failed
search now ends its try as a time-out does,
so the third failed try sets cal_fail. search_retry then locked on its second
search, and range_miss reaches cal_fail after three searches.

Forced slip undone inside one count window
------------------------------------------

On the design's loop, forced_slip first gave no loss of lock. The extra divider
edge came a third of the way into a count window, and the loop won the cycle
back before the window closed: vtune fell to 0.12 V within 16 cycles, the
tracker stepped the bank, and the window still counted 64 edges. The extra
edge is now placed 3.5 cycles before a window closes, so the window that holds
it counts 65 whatever the loop does next. The bank step during a slip is listed
as a limit in the logic note.

Dead up path no longer gave a false lock
----------------------------------------

With the pump's offset sink in the bench, pump_up_dead takes vtune to the low
rail, and the lock flag never came up. The case still ends in cal_fail, but it
no longer checks that a lock which comes and goes ends in a retry. The case
pump_open was added for that rule. Its pump output is open, so vtune stays at
vmid, and lock was flagged 10 times before cal_fail.

Retry case set its target on the wrong side
-------------------------------------------

The first search_retry run locked after one search, because its target had been
put 25 MHz above band 15's settled vmid frequency instead of below it. The
oscillator's early shift then moved band 15 towards the target. The target is
now 25 MHz under that frequency, so the shift carries band 15 beyond the end
tolerance during the first search only.

Sticky bit read in the cycle of the loss
----------------------------------------

lol_sticky first failed its check right after the slip. The bench read STATUS
in the cycle in which lol rose, while lol_sticky is registered from the
sequencer's loss pulse and follows one cycle later. The bench now reads it one
cycle after lol, and the register note gives that latency.
