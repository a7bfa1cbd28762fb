* ----------------------------------------------------------------------------
* cp.sp: cascoded current-steering charge pump
* ----------------------------------------------------------------------------

.subckt cp up dn upb dnb en ic0 ic1 ic2 out ibias vref vdd vss

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
xienp enb  en  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ logic
xienn enb  en  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ logic
xi0p  icb0 ic0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ logic
xi0n  icb0 ic0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ logic
xi1p  icb1 ic1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ logic
xi1n  icb1 ic1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ logic
xi2p  icb2 ic2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ logic
xi2n  icb2 ic2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ logic

* ----------------------------------------------------------------------------
* Reference current, vref across eight R1 units
* ----------------------------------------------------------------------------
* The reference is vref (the ladder's vlo, 0.35 vdd) over resistors of the
* same rppd width and length as the filter's R1, so Icp R1 and the loop
* gain follow only vdd over the corners. ibias from the bias block is the
* amplifier's tail.
xva1  oa   vref  ibias vdd sg13_lv_pmos w=16u l=0.5u ng=4     $ weak inversion, low vgs above vref
xva2  od   rs    ibias vdd sg13_lv_pmos w=16u l=0.5u ng=4     $ matches xva1
xva3  od   od    vss   vss sg13_lv_nmos w=2u  l=2u   ng=1     $ mirror load
xva4  oa   od    vss   vss sg13_lv_nmos w=2u  l=2u   ng=1     $ mirror load
xcva  oa   vdd   cap_cmim w=26u l=26u                         $ 1 pF, dominant pole of the loop

xvr   rs   oa    vdd   vdd sg13_lv_pmos w=20u l=2u   ng=4     $ long for the copy below
xvc   nref oa    vdd   vdd sg13_lv_pmos w=20u l=2u   ng=4     $ 21 uA at tt, to the NMOS reference

xrr1  rs   rr1   vss rppd w=2u l=19u                          $ R1 unit, 2.5 kohm
xrr2  rr1  rr2   vss rppd w=2u l=19u                          $ R1 unit
xrr3  rr2  rr3   vss rppd w=2u l=19u                          $ R1 unit
xrr4  rr3  rr4   vss rppd w=2u l=19u                          $ R1 unit
xrr5  rr4  rr5   vss rppd w=2u l=19u                          $ R1 unit
xrr6  rr5  rr6   vss rppd w=2u l=19u                          $ R1 unit
xrr7  rr6  rr7   vss rppd w=2u l=19u                          $ R1 unit
xrr8  rr7  vss   vss rppd w=2u l=19u                          $ R1 unit

* ----------------------------------------------------------------------------
* NMOS reference
* ----------------------------------------------------------------------------
* nref enters above a resistor, so the cascode gate sits one IR drop over
* the mirror gate and the mirror device sees the same drain voltage as a leg.
xrn   nref nsrc vss rppd w=1u l=38u                          $ 10 kohm, 0.21 V at 21 uA
xnr1  nsrc nref  nr0 vss sg13_lv_nmos w=10u l=1u   ng=8 m=2  $ two cascode units
xnr0  nr0  nsrc  vss vss sg13_lv_nmos w=10u l=1u   ng=2 m=2  $ two source units, 21 uA

* ----------------------------------------------------------------------------
* PMOS reference
* ----------------------------------------------------------------------------
xnm0  nm0  nsrc  vss vss sg13_lv_nmos w=10u l=1u   ng=2 m=2  $ 21 uA copy
xnm1  pcas nref  nm0 vss sg13_lv_nmos w=10u l=1u   ng=8 m=2  $ cascode
xrp   psrc pcas  vss rppd w=1u l=30u                         $ 8 kohm
xpr1  psrc pcas  pr0 vdd sg13_lv_pmos w=10u l=0.25u ng=4 m=2 $ two cascode units
xpr0  pr0  psrc  vdd vdd sg13_lv_pmos w=10u l=0.5u  ng=2 m=2 $ two source units, 21 uA

* ----------------------------------------------------------------------------
* Leg gate selection
* ----------------------------------------------------------------------------
* A leg that is off has its source gate tied to the rail. The base leg is
* always on. The legs stay biased whatever en is, so the pump acts as soon as
* en rises; en steers the current instead (below).
xgn0b gn0  ic0  nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pass
xgn0d gn0  icb0 vss  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ clamp
xgn1b gn1  ic1  nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pass
xgn1d gn1  icb1 vss  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ clamp
xgn2b gn2  ic2  nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pass
xgn2d gn2  icb2 vss  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ clamp

xgp0b gp0  icb0 psrc vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ pass
xgp0d gp0  ic0  vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clamp
xgp1b gp1  icb1 psrc vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ pass
xgp1d gp1  ic1  vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clamp
xgp2b gp2  icb2 psrc vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ pass
xgp2d gp2  ic2  vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clamp

* ----------------------------------------------------------------------------
* Down legs, 10.5 uA a unit at tt
* ----------------------------------------------------------------------------
* Code k gives 4 + k steps of seven units: a base of four steps and three
* binary legs, so that no code step exceeds 5/4.
xnbs  ncb  nsrc vss vss sg13_lv_nmos w=10u l=1u   ng=2 m=28 $ base, four steps, 294 uA
xn00  nc0  gn0  vss vss sg13_lv_nmos w=10u l=1u   ng=2 m=7  $ one step, 73.5 uA
xn10  nc1  gn1  vss vss sg13_lv_nmos w=10u l=1u   ng=2 m=14 $ two steps
xn20  nc2  gn2  vss vss sg13_lv_nmos w=10u l=1u   ng=2 m=28 $ four steps

* ----------------------------------------------------------------------------
* Up legs, 10.5 uA a unit at tt
* ----------------------------------------------------------------------------
xpbs  pcb  psrc vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=28 $ base, four steps, 294 uA
xp00  pc0  gp0  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=7  $ one step, 73.5 uA
xp10  pc1  gp1  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=14 $ two steps
xp20  pc2  gp2  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=28 $ four steps

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
* Every leg has its own cascode at the reference's density, so the legs'
* drain voltage and ratio do not move with the code.
xncb  ns   nref  ncb vss sg13_lv_nmos w=10u l=1u    ng=8 m=28 $ base
xnc0  ns   nref  nc0 vss sg13_lv_nmos w=10u l=1u    ng=8 m=7  $ one step
xnc1  ns   nref  nc1 vss sg13_lv_nmos w=10u l=1u    ng=8 m=14 $ two steps
xnc2  ns   nref  nc2 vss sg13_lv_nmos w=10u l=1u    ng=8 m=28 $ four steps

xpcb  ps   pcas  pcb vdd sg13_lv_pmos w=10u l=0.25u ng=4 m=28 $ base
xpc0  ps   pcas  pc0 vdd sg13_lv_pmos w=10u l=0.25u ng=4 m=7  $ one step
xpc1  ps   pcas  pc1 vdd sg13_lv_pmos w=10u l=0.25u ng=4 m=14 $ two steps
xpc2  ps   pcas  pc2 vdd sg13_lv_pmos w=10u l=0.25u ng=4 m=28 $ four steps

* ----------------------------------------------------------------------------
* Enable gating
* ----------------------------------------------------------------------------
* en acts on the switch gates, not on the mirrors, so the pump acts from the
* first pulse after en rises. With en low every current goes to dump and out
* is high impedance. No switch is added in series, because the out-side PMOS
* switch has little gate drive at low vtune.
xnup  upbe up   nup  vss sg13_lv_nmos w=8u l=0.13u ng=4  $ nand up, en
xnue  nup  en   vss  vss sg13_lv_nmos w=8u l=0.13u ng=4  $ nand up, en
xpup  upbe up   vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=4  $ nand up, en
xpue  upbe en   vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=4  $ nand up, en
xiun  upe  upbe vss  vss sg13_lv_nmos w=4u l=0.13u ng=2  $ inverter
xiup  upe  upbe vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=4  $ inverter

xndn  dnbe dn   ndn  vss sg13_lv_nmos w=8u l=0.13u ng=4  $ nand dn, en
xnde  ndn  en   vss  vss sg13_lv_nmos w=8u l=0.13u ng=4  $ nand dn, en
xpdn  dnbe dn   vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=4  $ nand dn, en
xpde  dnbe en   vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=4  $ nand dn, en
xidn  dne  dnbe vss  vss sg13_lv_nmos w=4u l=0.13u ng=2  $ inverter
xidp  dne  dnbe vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=4  $ inverter

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* The switches sit above the cascodes, so only ns and ps move when the
* current is steered, and only by the difference between out and dump. upb
* and dnb from the detector are not needed once en is folded in here.
xsdo  out  dne  ns  vss sg13_lv_nmos w=40u l=0.13u ng=10 $ code 7 at fast (950 uA) at vlo - 50 mV
xsdd  dump dnbe ns  vss sg13_lv_nmos w=40u l=0.13u ng=10 $ matches xsdo
xsuo  out  upbe ps  vdd sg13_lv_pmos w=80u l=0.13u ng=20 $ code 7 at fast (950 uA) at vhi + 50 mV
xsud  dump upe  ps  vdd sg13_lv_pmos w=80u l=0.13u ng=20 $ matches xsuo

* ----------------------------------------------------------------------------
* Offset current, 10 % of Icp
* ----------------------------------------------------------------------------
* Each leg has its own offset device on the leg's gate, so Ioff/Icp and the
* lock offset (0.67 ns) stay the same at every code. The offset devices have
* 3.85 um fingers, 1.1 times a tenth of the leg's width, because narrow
* fingers carry less current a micron than the legs' 5 um ones. In lock the up pulse outlasts the down pulse by
* Ioff/Icp of a period, and that charge is drawn from dump. An equal source
* into dump returns it, so the replica amplifier carries no mean current in
* lock. With en low the sink is steered to dump as well, where the source
* cancels it.
xnob  no   nsrc vss vss sg13_lv_nmos w=30.8u l=1u    ng=8      $ base
xno0  no   gn0  vss vss sg13_lv_nmos w=7.7u  l=1u    ng=2      $ one step
xno1  no   gn1  vss vss sg13_lv_nmos w=15.4u l=1u    ng=4      $ two steps
xno2  no   gn2  vss vss sg13_lv_nmos w=30.8u l=1u    ng=8      $ four steps
xnoc  noc  nref no  vss sg13_lv_nmos w=5u    l=0.5u  ng=1 m=12 $ cascode, 82 uA at code 7
xnoe  out  en   noc vss sg13_lv_nmos w=6u    l=0.13u ng=2      $ enable
xnox  dump enb  noc vss sg13_lv_nmos w=6u    l=0.13u ng=2      $ disabled, to dump

xpob  po   psrc vdd vdd sg13_lv_pmos w=30.8u l=0.5u  ng=8      $ base
xpo0  po   gp0  vdd vdd sg13_lv_pmos w=7.7u  l=0.5u  ng=2      $ one step
xpo1  po   gp1  vdd vdd sg13_lv_pmos w=15.4u l=0.5u  ng=4      $ two steps
xpo2  po   gp2  vdd vdd sg13_lv_pmos w=30.8u l=0.5u  ng=8      $ four steps
xpoc  dump pcas po  vdd sg13_lv_pmos w=10u   l=0.25u ng=2 m=12 $ cascode

* ----------------------------------------------------------------------------
* Replica amplifier
* ----------------------------------------------------------------------------
* Two-stage follower from out to dump. When a switch pair flips, ns or ps
* moves by the difference between out and dump, and that charge lands on out.
* The amplifier removes the mean difference, and 50 pF on dump keeps the step
* of a 1 ns pulse at 1 mA to 20 mV, because a larger step is shared onto out
* as false mismatch when the next pulse starts.
xat   at   nsrc vss  vss sg13_lv_nmos w=10u l=1u   ng=2 m=4  $ 40 uA tail
xa1   a1   dump at   vss sg13_lv_nmos w=8u  l=0.3u ng=2      $ input pair
xa2   o1   out  at   vss sg13_lv_nmos w=8u  l=0.3u ng=2      $ input pair
xa3   a1   a1   vdd  vdd sg13_lv_pmos w=4u  l=0.5u ng=1      $ mirror load
xa4   o1   a1   vdd  vdd sg13_lv_pmos w=4u  l=0.5u ng=1      $ mirror load

xao   dump o1   vdd  vdd sg13_lv_pmos w=32u l=0.13u ng=8     $ output stage
xal   dump nsrc vss  vss sg13_lv_nmos w=10u l=1u   ng=2 m=30 $ 315 uA, 40 % of code 7
xrz   o1   oz   vss rppd w=1u l=5.5u                         $ zero nulling, 1.5 kohm
xcc   oz   dump cap_cmim w=44.7u l=44.7u                     $ 3 pF Miller, no ringing into 50 pF
xcd1  dump vss  cap_cmim w=91.3u l=91.3u                     $ 12.5 pF, four hold dump through a pulse
xcd2  dump vss  cap_cmim w=91.3u l=91.3u                     $ 12.5 pF
xcd3  dump vss  cap_cmim w=91.3u l=91.3u                     $ 12.5 pF
xcd4  dump vss  cap_cmim w=91.3u l=91.3u                     $ 12.5 pF

.ends cp
