* ----------------------------------------------------------------------------
* retime.sp   static flop for one modulus bit
* ----------------------------------------------------------------------------

.subckt retime d clk q vdd vss

* Samples on the falling clock edge. The cells take their bits from about
* five input periods before to two after the rising edge of clk, so a new
* bit must not appear until that edge has passed.

* ---------------------------------------------------------------- clock
xm1a   ckb    clk    vdd  vdd sg13_lv_pmos w=0.8u l=0.13u        $ 1.5 fF on fdiv
xm1b   ckb    clk    vss  vss sg13_lv_nmos w=0.4u l=0.13u
xm2a   ck     ckb    vdd  vdd sg13_lv_pmos w=0.8u l=0.13u
xm2b   ck     ckb    vss  vss sg13_lv_nmos w=0.4u l=0.13u

* ---------------------------------------------------------------- master, open while clk is high
xm3a   m      ckb    d    vdd sg13_lv_pmos w=0.6u l=0.13u        $ transmission gate
xm3b   m      ck     d    vss sg13_lv_nmos w=0.4u l=0.13u
xm4a   mb     m      vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xm4b   mb     m      vss  vss sg13_lv_nmos w=0.4u l=0.13u
xm5a   n1     mb     vdd  vdd sg13_lv_pmos w=0.3u l=0.13u        $ keeper, weak
xm5b   m      ck     n1   vdd sg13_lv_pmos w=0.3u l=0.13u
xm5c   m      ckb    n2   vss sg13_lv_nmos w=0.3u l=0.13u
xm5d   n2     mb     vss  vss sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------- slave, open while clk is low
xm6a   s      ck     mb   vdd sg13_lv_pmos w=0.6u l=0.13u        $ transmission gate
xm6b   s      ckb    mb   vss sg13_lv_nmos w=0.4u l=0.13u
xm7a   q      s      vdd  vdd sg13_lv_pmos w=1.2u l=0.13u        $ one cell input and wire, 25 fF
xm7b   q      s      vss  vss sg13_lv_nmos w=0.6u l=0.13u
xm8a   n3     q      vdd  vdd sg13_lv_pmos w=0.3u l=0.13u        $ keeper, weak
xm8b   s      ckb    n3   vdd sg13_lv_pmos w=0.3u l=0.13u
xm8c   s      ck     n4   vss sg13_lv_nmos w=0.3u l=0.13u
xm8d   n4     q      vss  vss sg13_lv_nmos w=0.3u l=0.13u

.ends retime
