* ----------------------------------------------------------------------------
* pn_noise.holds.sp: node holds of a hand run of pn_noise.cir (none)
* ----------------------------------------------------------------------------
* A hand run holds the tank nodes only. The command bench (lanepll/pn.py)
* writes its own copy of this file into each run folder, with a source and a
* 100 H inductor for every node of the oscillator and its loads that it holds.
