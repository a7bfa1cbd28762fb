* ----------------------------------------------------------------------------
* fcoil.sp: common-source filter coil, pi model
* ----------------------------------------------------------------------------
* Single-turn TopMetal2 loop estimated at 0.6 nH with Q about 10 at 8 GHz. It
* returns the common-source node (about 0.7 pF) to vss and resonates with it
* near twice the tank frequency. Series R follows rcoil and the AlCu tempco
* like the tank coil.

.subckt fcoil a b

lwind   a   x    0.60n
rwind   x   b    {3.0*rcoil} tc1=3.9e-3
cwind   a   b    8f

.ends fcoil
