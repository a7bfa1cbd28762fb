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
* A leg that is off has its source gate tied to the rail. The cascodes stay
* biased, so out is high impedance whenever en is low.
xgn0a gm0  en   nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pass
xgn0b gn0  ic0  gm0  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pass
xgn0c gn0  enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ clamp
xgn0d gn0  icb0 vss  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ clamp
xgn1a gm1  en   nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pass
xgn1b gn1  ic1  gm1  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pass
xgn1c gn1  enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ clamp
xgn1d gn1  icb1 vss  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ clamp
xgn2a gm2  en   nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pass
xgn2b gn2  ic2  gm2  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pass
xgn2c gn2  enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ clamp
xgn2d gn2  icb2 vss  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ clamp
xgnoa gno  en   nsrc vss sg13_lv_nmos w=1u l=0.13u ng=1  $ pass
xgnoc gno  enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1  $ clamp
xgpoa gpo  enb  psrc vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ pass
xgpoc gpo  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clamp

xgp0a pm0  enb  psrc vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ pass
xgp0b gp0  icb0 pm0  vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ pass
xgp0c gp0  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clamp
xgp0d gp0  ic0  vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clamp
xgp1a pm1  enb  psrc vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ pass
xgp1b gp1  icb1 pm1  vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ pass
xgp1c gp1  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clamp
xgp1d gp1  ic1  vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clamp
xgp2a pm2  enb  psrc vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ pass
xgp2b gp2  icb2 pm2  vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ pass
xgp2c gp2  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clamp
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
* Steering switches
* ----------------------------------------------------------------------------
* The switches sit above the cascodes, so only ns and ps move when the
* current is steered, and only by the difference between out and dump.
xsdo  out  dn   ns  vss sg13_lv_nmos w=8u  l=0.13u ng=2  $ 350 uA at 0.4 V gate drive
xsdd  dump dnb  ns  vss sg13_lv_nmos w=8u  l=0.13u ng=2  $ matches xsdo
xsuo  out  upb  ps  vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ 350 uA at 0.4 V gate drive
xsud  dump up   ps  vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ matches xsuo

* ----------------------------------------------------------------------------
* Offset current, 20 uA
* ----------------------------------------------------------------------------
* In lock the up pulse outlasts the down pulse by Ioff/Icp of a period, and
* that charge is drawn from dump. An equal source into dump returns it, so
* the replica amplifier carries no mean current in lock.
xno0  no0  gno  vss vss sg13_lv_nmos w=10u l=1u ng=2 m=2   $ two units
xno1  out  ibias no0 vss sg13_lv_nmos w=5u l=0.5u ng=1 m=2  $ cascode
xpo0  po0  gpo  vdd vdd sg13_lv_pmos w=10u l=0.5u  ng=2 m=2 $ two units
xpo1  dump pcas po0 vdd sg13_lv_pmos w=10u l=0.25u ng=2 m=2 $ cascode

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
