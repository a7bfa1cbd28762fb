* ----------------------------------------------------------------------------
* vco.probes.sp: stress probes of a hand run of vco.cir (none)
* ----------------------------------------------------------------------------
* A hand run records the tank only. The command bench (lanepll/vco.py) writes
* its own copy of this file into each run folder, with a .save line and a
* wrdata record for every terminal of the devices under stress.
