* ----------------------------------------------------------------------------
* models.sp: behavioural stand-ins for loop bring-up
* ----------------------------------------------------------------------------
* Ports equal those of the transistor blocks, so a bench swaps one for the
* other by name. Parameters follow the block targets, not measurements.

* ----------------------------------------------------------------------------
* Reference buffer
* ----------------------------------------------------------------------------
.subckt refbuf_model in out vdd vss
ain [in] [d] refbuf_adc
aout [d] [out] refbuf_dac
.model refbuf_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model refbuf_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=30e-12 t_fall=30e-12)
.ends refbuf_model

* ----------------------------------------------------------------------------
* Tri-state detector, 150 ps reset delay
* ----------------------------------------------------------------------------
.subckt pfd_model ref div up dn upb dnb vdd vss
aref [ref div] [dref ddiv] pfd_adc
ahigh [vdd] [one] pfd_adc
alow [vss] [zero] pfd_adc
aup one dref zero reset dup dupb pfd_dff
adn one ddiv zero reset ddn ddnb pfd_dff
areset [dup ddn] reset pfd_and
aout [dup ddn dupb ddnb] [up dn upb dnb] pfd_dac
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=20e-12
+ fall_delay=20e-12)
.model pfd_and d_and(rise_delay=150e-12 fall_delay=10e-12)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12)
.ends pfd_model

* ----------------------------------------------------------------------------
* Pump, 50 uA a code step, 20 uA offset sink
* ----------------------------------------------------------------------------
.subckt cp_model up dn upb dnb en ic0 ic1 ic2 out ibias vdd vss
bpump vss out i={(v(en) > vdd/2) * ((v(ic0) > vdd/2) + 2*(v(ic1) > vdd/2) + 4*(v(ic2) > vdd/2))
+ * 50e-6 * (v(up) - v(dn)) / vdd - (v(en) > vdd/2) * 20e-6}
rbias ibias vss 30k
.ends cp_model

* ----------------------------------------------------------------------------
* Third-order filter with preset
* ----------------------------------------------------------------------------
.subckt lpf_model vcp vtune preset vmid vss
r1 vcp c1 7k
c1 c1 vss 80p
c2 vcp vss 2p
r3 vcp vtune 10k
c3 vtune vss 1p
.ends lpf_model

* ----------------------------------------------------------------------------
* Bias outputs
* ----------------------------------------------------------------------------
.subckt bias_model en ibp ibn vlo vmid vhi vbias vbn vdd vss
elo vlo vss vdd vss 0.35
emid vmid vss vdd vss 0.50
ehi vhi vss vdd vss 0.65
ebias vbias vss vdd vss 0.83
ibp vdd ibp 20u
ibn ibn vss 20u
ivbn vdd vbn 100u
xdiode vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
.ends bias_model
