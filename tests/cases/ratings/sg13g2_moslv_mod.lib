* Test wrapper in the kit's form: two devices, one of them with two cards
.param SWSOA = 0
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 rfmode=0
.include sg13g2_moslv_parm.lib
.if (rfmode == 0)
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
+ w=w l=l
.else
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp_rf
+ w=w l=l
.endif
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.34u ng=1 m=1
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
+ w=w l=l
.ends sg13_lv_pmos

.subckt nmoscl_2 VDD VSS
Nclamp VDD VSS VSS VSS sg13g2_lv_nmos_psp w=1u l=1u
.ends nmoscl_2
