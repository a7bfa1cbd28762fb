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
