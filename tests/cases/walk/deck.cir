walk test deck
.include cells.sp
xvco ip in b0 vdd 0 qvco
xoi ip in oip oin vdd 0 outbuf
xdi ip in dp dn vdd 0 divbuf
xx ip 0 other
xm0 ip ip 0 0 sg13_lv_nmos w=1u l=1u
.end
