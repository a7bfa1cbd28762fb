loop filter impedance and the varactors' load at vtune
* ----------------------------------------------------------------------------
* lpf.cir: filter impedance, transfer and vtune load
* ----------------------------------------------------------------------------
.include ../build/headers/models.spice
.include ../build/headers/cells.sp

.param vtset = {0.50*vdd}
.param band  = 7

.csparam vtset = {vtset}
.csparam band  = {band}

* ----------------------------------------------------------------------------
* Filter alone, 1 A into vcp
* ----------------------------------------------------------------------------
* 1 Gohm to vtset gives the floating filter an operating point and nothing
* else above 10 kHz.
vset    vset   0  {vtset}
rdc     vset   vcp 1g
iin     0      vcp dc 0 ac 1
xlpf    vcp    vtune 0 vset 0 lpf

* ----------------------------------------------------------------------------
* QVCO at rest, 1 V on vtune
* ----------------------------------------------------------------------------
* Small-signal load of both varactors at the operating point with the tanks
* still. The oscillating tank averages the C-V curve over its swing, so this
* is an estimate of the load in lock.
vdd     vdd    0  {vdd}
vtq     vtq    0  dc {vtset} ac 1
vbq     vbq    0  {0.83*vdd}
vb0     b0     0  {vdd*(band - 2*floor(band/2))}
vb1     b1     0  {vdd*(floor(band/2) - 2*floor(band/4))}
vb2     b2     0  {vdd*(floor(band/4) - 2*floor(band/8))}
vb3     b3     0  {vdd*floor(band/8)}
xvco    ip in qp qn vtq vbq vdd b0 b1 b2 b3 vdd 0 qvco

.ac dec 20 10k 1g

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
run
foreach freq 1e5 1e6 2e6 5e6 2e7
  meas ac zre_{$freq} find vr(vcp) at=$freq
  meas ac zim_{$freq} find vi(vcp) at=$freq
  meas ac tre_{$freq} find vr(vtune) at=$freq
  meas ac tim_{$freq} find vi(vtune) at=$freq
end
let cload = -imag(i(vtq))/(2*pi*frequency)
meas ac c_vtune find cload at=2e6
let c_vtune_pf = c_vtune*1e12
echo "note: vtune $&vtset V, band $&band"
print c_vtune_pf
.endc

.end
