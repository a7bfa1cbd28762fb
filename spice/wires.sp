* ----------------------------------------------------------------------------
* wires.sp: estimated wire loads of the top level's nets
* ----------------------------------------------------------------------------
* Every deck that holds one of these nets loads it with the value named here
* (cparasitic, which follows the cap corner).

.param cw_clk     = 20f      $ refbuf to the detector and both comparators
.param cw_tank    = 8f       $ each tank node to its output and divider buffers
.param cw_divin   = 5f       $ divbuf to the first 2/3 cell
.param cw_cellout = 5f       $ first 2/3 cell to the second
.param cw_dummy   = 50f      $ dummy divbuf on Q: the divider's input load and wire
.param cw_fdiv    = 10f      $ divider output to the detector
.param cw_pump    = 5f       $ up, dn and their complements
.param cw_vcp     = 30f      $ pump output to the filter
.param cw_vtune   = 40f      $ filter to both varactors and comparators
.param cw_vbn     = 30f      $ tail bias to every CML stage
.param cw_vbias   = 20f      $ varactor bias to both tanks
.param cw_tap     = 10f      $ vlo, vmid and vhi
.param cw_presetb = 20f      $ preset to both varactors
