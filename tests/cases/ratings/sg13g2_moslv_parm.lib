* Test cards: ratings differ from the kit's so that a copied table fails
.model sg13g2_lv_nmos_psp psp103va type = +1
+ level = 103.60 tr = 27.0
+ SWSOA = 'SWSOA'
+ VGS_MAX = 1.5 VGD_MAX = 1.4 VGB_MAX = 1.3
+ VDS_MAX = 1.2 VDB_MAX = 1.1 VSB_MAX = 1.0

.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ level = 103.60 tr = 27.0
+ SWSOA = 'SWSOA'
+ VGS_MAX = 1.5 VGD_MAX = 0.9 VGB_MAX = 1.3
+ VDS_MAX = 1.2 VDB_MAX = 1.1 VSB_MAX = 1.0

.model sg13g2_lv_pmos_psp psp103va type = -1
+ level = 103.60 tr = 27.0
+ SWSOA = 'SWSOA'
+ VGS_MAX = 2.5 VGD_MAX = 2.5 VGB_MAX = 2.5
+ VDS_MAX = 2.5 VDB_MAX = 1.6 VSB_MAX = 1.6
