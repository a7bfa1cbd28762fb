model_pump.cir: static pump currents against the output voltage at one code
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

.param code=4 step=5m
.csparam vtop={vdd}
.csparam vstep={step}

* ----------------------------------------------------------------------------
* Supplies and code
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vic0  ic0 0 {vdd*(code - 2*floor(code/2))}
vic1  ic1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vic2  ic2 0 {vdd*floor(code/4)}
vout  out 0 {vdd/2}

* ----------------------------------------------------------------------------
* Three pumps: up held, down held, both idle (offset alone)
* ----------------------------------------------------------------------------
* Each pump has its own bias block, as in the top level.
xbu   vdd 0 ibu nu1 lou midu hiu vbu pbu vnu vdd 0 bias
xcpu  vdd 0 0 vdd vdd ic0 ic1 ic2 ou ibu lou vdd 0 cp
vmu   ou out 0
vnu1  nu1 vdd 0

xbd   vdd 0 ibd nd1 lod midd hid vbd pbd vnd vdd 0 bias
xcpd  0 vdd vdd 0 vdd ic0 ic1 ic2 od ibd lod vdd 0 cp
vmd   od out 0
vnd1  nd1 vdd 0

xbz   vdd 0 ibz nz1 loz midz hiz vbz pbz vnz vdd 0 bias
xcpz  0 0 vdd vdd vdd ic0 ic1 ic2 oz ibz loz vdd 0 cp
vmz   oz out 0
vnz1  nz1 vdd 0

.control
dc vout 0 $&vtop $&vstep
wrdata pump.txt i(vmu) i(vmd) i(vmz)
.endc
.end
