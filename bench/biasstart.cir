biasstart.cir: varactor gate bias from bias_en rising, both varactor pairs
* ----------------------------------------------------------------------------
* biasstart.cir: bias start of the varactor gates
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param tstop = 300u
.param tstep = 20n
.param tmax  = 50n
.param tedge = 100p

* ----------------------------------------------------------------------------
* Supply, enable and preset
* ----------------------------------------------------------------------------
* The operating point is taken with bias_en low, the state in reset: the
* ladder is off and vbias and every gate sit at 0 V. bias_en rises at time
* zero through the logic driver's output resistance.
vdd    vdd   0  {vdd}
ven    enr   0  pwl(0 0 {tedge} {vdd})
ren    enr   en 1k                                         $ logic driver
vpre   pre   0  {vdd}

xbias  en ibp vdd vlo vmid vhi vbias vbn vdd 0 bias
xpump  ibp ibp 0 0 sg13_lv_nmos w=2u l=1u                   $ pump mirror input

* ----------------------------------------------------------------------------
* Filter held on vmid, both varactor pairs on tanks at rest
* ----------------------------------------------------------------------------
xlpf   vcp vtune pre vmid 0 lpf
xvari  vdd vdd vtune vbias 0 varactor
xvarq  vdd vdd vtune vbias 0 varactor

* Wire loads of the top level
xwvcp  vcp   0  cparasitic c=30f
xwvt   vtune 0  cparasitic c=40f
xwvbn  vbn   0  cparasitic c=30f
xwvb   vbias 0  cparasitic c=20f
xwvlo  vlo   0  cparasitic c=10f
xwvhi  vhi   0  cparasitic c=10f
xwvmid vmid  0  cparasitic c=10f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.tran {tstep} {tstop} 0 {tmax}
.option method=trap interp
.save v(xvari.ga) v(xvari.gb) v(xvarq.ga) v(xvarq.gb) v(vbias)

.control
set num_threads=1
run
rusage all
wrdata gates.txt v(xvari.ga) v(xvari.gb) v(xvarq.ga) v(xvarq.gb) v(vbias)
.endc
.end
