* ----------------------------------------------------------------------------
* pn.probes.sp: cycle records of a hand run of pn.cir (none)
* ----------------------------------------------------------------------------
* A hand run records the tanks only. The command bench (lanepll/pn.py) writes
* its own copy of this file into the run folder of each steady cycle, with a
* .save line and a wrdata record for every node that the noise deck holds.
