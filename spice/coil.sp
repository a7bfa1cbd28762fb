* ----------------------------------------------------------------------------
* coil.sp: centre-tapped TopMetal2 tank coil, pi model
* ----------------------------------------------------------------------------
* Geometry of the kit's inductor2 PCell: nr_r=2, w=16u, s=2.1u, d=145u.
* Current-sheet estimate 1.20 nH differential, Q 17 at 4 GHz (tt). Series R is the 4 GHz value
* (0.011 ohm/sq TopMetal2, 3 um thick, skin and proximity factor 2.0) and
* scales with the corner's rcoil. The kit gives no metal tempco, so the AlCu
* figure of 3.9e-3/K is used. Substrate legs return to the centre tap because
* the cell has no substrate port and ct is an AC ground.

.subckt coil a b ct

* ---- windings ---------------------------------------------------------------
lhalfa  a   xa   0.40n
lhalfb  xb  b    0.40n
kwind   lhalfa lhalfb 0.5
rhalfa  xa  ct   {0.82*rcoil} tc1=3.9e-3
rhalfb  ct  xb   {0.82*rcoil} tc1=3.9e-3

* ---- interwinding and oxide -------------------------------------------------
cwind   a   b    6f
coxa    a   sa   30f
coxb    b   sb   30f
rsuba   sa  ct   400
rsubb   sb  ct   400
csuba   sa  ct   20f
csubb   sb  ct   20f

.ends coil
