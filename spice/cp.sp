* ----------------------------------------------------------------------------
* cp.sp: cascoded current-steering charge pump
* ----------------------------------------------------------------------------

.subckt cp up dn upb dnb en ic0 ic1 ic2 out ibias vdd vss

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
* NMOS reference
* ----------------------------------------------------------------------------
* ibias enters above a resistor, so the cascode gate sits one IR drop over
* the mirror gate and the mirror device sees the same drain voltage as a leg.
xrn   ibias nsrc vss rppd w=1u l=38u                         $ 10 kohm, 0.2 V at 20 uA
xnr1  nsrc ibias nr0 vss sg13_lv_nmos w=10u l=1u   ng=8 m=2  $ two cascode units
xnr0  nr0  nsrc  vss vss sg13_lv_nmos w=10u l=1u   ng=2 m=2  $ two source units, 20 uA

* ----------------------------------------------------------------------------
* PMOS reference
* ----------------------------------------------------------------------------
xnm0  nm0  nsrc  vss vss sg13_lv_nmos w=10u l=1u   ng=2 m=2  $ 20 uA copy
xnm1  pcas ibias nm0 vss sg13_lv_nmos w=10u l=1u   ng=8 m=2  $ cascode
xrp   psrc pcas  vss rppd w=1u l=30u                         $ 8 kohm
xpr1  psrc pcas  pr0 vdd sg13_lv_pmos w=10u l=0.25u ng=4 m=2 $ two cascode units
xpr0  pr0  psrc  vdd vdd sg13_lv_pmos w=10u l=0.5u  ng=2 m=2 $ two source units, 20 uA

* ----------------------------------------------------------------------------
* Leg gate selection
* ----------------------------------------------------------------------------
* A leg that is off has its source gate tied to the rail. The legs stay
* biased whatever en is, so the pump acts as soon as en rises; en steers the
* current instead (below).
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
* Down legs, 10 uA a unit
* ----------------------------------------------------------------------------
xn00  nc   gn0  vss vss sg13_lv_nmos w=10u l=1u ng=2 m=5    $ 50 uA
xn10  nc   gn1  vss vss sg13_lv_nmos w=10u l=1u ng=2 m=10   $ 100 uA
xn20  nc   gn2  vss vss sg13_lv_nmos w=10u l=1u ng=2 m=20   $ 200 uA

* ----------------------------------------------------------------------------
* Up legs, 10 uA a unit
* ----------------------------------------------------------------------------
xp00  pc   gp0  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=5  $ 50 uA
xp10  pc   gp1  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=10 $ 100 uA
xp20  pc   gp2  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=20 $ 200 uA

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
xnc   ns   ibias nc  vss sg13_lv_nmos w=10u l=1u    ng=8 m=20 $ code 4 density, narrow fingers
xpc   ps   pcas  pc  vdd sg13_lv_pmos w=10u l=0.25u ng=4 m=20 $ code 4 density, small drain

* ----------------------------------------------------------------------------
* Enable gating
* ----------------------------------------------------------------------------
* en acts on the switch gates, not on the mirrors, so the pump acts from the
* first pulse after en rises. With en low every current goes to dump and out
* is high impedance. No switch is added in series, because the out-side PMOS
* switch has little gate drive at low vtune.
xnup  upbe up   nup  vss sg13_lv_nmos w=4u l=0.13u ng=2  $ nand up, en
xnue  nup  en   vss  vss sg13_lv_nmos w=4u l=0.13u ng=2  $ nand up, en
xpup  upbe up   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ nand up, en
xpue  upbe en   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ nand up, en
xiun  upe  upbe vss  vss sg13_lv_nmos w=2u l=0.13u ng=1  $ inverter
xiup  upe  upbe vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ inverter

xndn  dnbe dn   ndn  vss sg13_lv_nmos w=4u l=0.13u ng=2  $ nand dn, en
xnde  ndn  en   vss  vss sg13_lv_nmos w=4u l=0.13u ng=2  $ nand dn, en
xpdn  dnbe dn   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ nand dn, en
xpde  dnbe en   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ nand dn, en
xidn  dne  dnbe vss  vss sg13_lv_nmos w=2u l=0.13u ng=1  $ inverter
xidp  dne  dnbe vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ inverter

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* The switches sit above the cascodes, so only ns and ps move when the
* current is steered, and only by the difference between out and dump. upb
* and dnb from the detector are not needed once en is folded in here.
xsdo  out  dne  ns  vss sg13_lv_nmos w=8u  l=0.13u ng=2  $ 350 uA at 0.4 V gate drive
xsdd  dump dnbe ns  vss sg13_lv_nmos w=8u  l=0.13u ng=2  $ matches xsdo
xsuo  out  upbe ps  vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ 350 uA at 0.4 V gate drive
xsud  dump upe  ps  vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ matches xsuo

* ----------------------------------------------------------------------------
* Offset current, 10 % of Icp
* ----------------------------------------------------------------------------
* Each leg has its own offset unit on the leg's gate, so Ioff/Icp and the
* lock offset (0.67 ns) stay the same at every code. In lock the up pulse
* outlasts the down pulse by Ioff/Icp of a period, and that charge is drawn
* from dump. An equal source into dump returns it, so the replica amplifier
* carries no mean current in lock. With en low the sink is steered to dump
* as well, where the source cancels it.
xno0  no   gn0  vss vss sg13_lv_nmos w=5u  l=1u ng=1        $ 5 uA, half a unit
xno1  no   gn1  vss vss sg13_lv_nmos w=10u l=1u ng=2        $ 10 uA
xno2  no   gn2  vss vss sg13_lv_nmos w=10u l=1u ng=2 m=2    $ 20 uA
xnoc  noc  ibias no vss sg13_lv_nmos w=5u l=0.5u ng=1 m=4   $ cascode, 35 uA at code 7
xnoe  out  en   noc vss sg13_lv_nmos w=2u l=0.13u ng=1      $ enable
xnox  dump enb  noc vss sg13_lv_nmos w=2u l=0.13u ng=1      $ disabled, to dump

xpo0  po   gp0  vdd vdd sg13_lv_pmos w=5u  l=0.5u ng=1      $ 5 uA, half a unit
xpo1  po   gp1  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2      $ 10 uA
xpo2  po   gp2  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=2  $ 20 uA
xpoc  dump pcas po  vdd sg13_lv_pmos w=10u l=0.25u ng=2 m=4 $ cascode

* ----------------------------------------------------------------------------
* Replica amplifier
* ----------------------------------------------------------------------------
* Two-stage follower from out to dump. When a switch pair flips, ns or ps
* moves by the difference between out and dump, and that charge lands on out.
* The amplifier removes the mean difference, and the 10 pF on dump keeps the
* step within a pulse to about 0.01 V.
xat   at   nsrc vss  vss sg13_lv_nmos w=10u l=1u   ng=2 m=4  $ 40 uA tail
xa1   a1   dump at   vss sg13_lv_nmos w=8u  l=0.3u ng=2      $ input pair
xa2   o1   out  at   vss sg13_lv_nmos w=8u  l=0.3u ng=2      $ input pair
xa3   a1   a1   vdd  vdd sg13_lv_pmos w=4u  l=0.5u ng=1      $ mirror load
xa4   o1   a1   vdd  vdd sg13_lv_pmos w=4u  l=0.5u ng=1      $ mirror load

xao   dump o1   vdd  vdd sg13_lv_pmos w=16u l=0.13u ng=4     $ output stage
xal   dump nsrc vss  vss sg13_lv_nmos w=10u l=1u   ng=2 m=15 $ 150 uA load
xrz   o1   oz   vss rppd w=1u l=5.5u                         $ zero nulling, 1.5 kohm
xcc   oz   dump cap_cmim w=44.7u l=44.7u                     $ 3 pF Miller, 60 deg into 10 pF
xcd   dump vss  cap_cmim w=81.6u l=81.6u                     $ 10 pF, holds dump through a pulse

.ends cp
