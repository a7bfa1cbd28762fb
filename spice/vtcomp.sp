* ----------------------------------------------------------------------------
* vtcomp.sp: clocked tuning-voltage comparator
* ----------------------------------------------------------------------------

.subckt vtcomp inp inn clk out vdd vss

* ----------------------------------------------------------------------------
* Input filters
* ----------------------------------------------------------------------------
* Equal RC filters on both inputs keep the latch kickback off vtune and the
* ladder, and make it common mode at the pair.
xrfp   inp  fp   vss  rppd w=0.5u l=38u                       $ 20 kohm, 20 ns
xcfp   fp   vss  cap_cmim w=26u l=26u                         $ 1 pF
xrfn   inn  fn   vss  rppd w=0.5u l=38u                       $ matches inp side
xcfn   fn   vss  cap_cmim w=26u l=26u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* NMOS inputs: near vlo the pair runs in weak inversion, which only slows the
* decision, while a PMOS pair would starve near vhi at the fast corner.
xtail  tail clk  vss  vss sg13_lv_nmos w=1u   l=0.5u  ng=1   $ weak, pair stays saturated near vhi
xin1   x1   fp   tail vss sg13_lv_nmos w=4u   l=0.5u  ng=2   $ gm/ID 15 at vlo, 4 at vhi; 2 um2 for offset
xin2   x2   fn   tail vss sg13_lv_nmos w=4u   l=0.5u  ng=2   $ matches xin1
xln1   outa outb x1   vss sg13_lv_nmos w=2u   l=0.2u  ng=1   $ latch offset against speed at vlo
xln2   outb outa x2   vss sg13_lv_nmos w=2u   l=0.2u  ng=1
xlp1   outa outb vdd  vdd sg13_lv_pmos w=2u   l=0.2u  ng=1   $ latch offset against speed at vlo
xlp2   outb outa vdd  vdd sg13_lv_pmos w=2u   l=0.2u  ng=1

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
xrsa   outa clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrsb   outb clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrs1   x1   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrs2   x2   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Buffer outa and outb before the latch because the latch gates load them by
* different amounts in its two states, which gives a sticky decision.
xbap   seta outa vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xban   seta outa vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbbp   setb outb vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xbbn   setb outb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcw1   outa vss  cparasitic c=1f                             $ wire
xcw2   outb vss  cparasitic c=1f                             $ wire

* ----------------------------------------------------------------------------
* NOR SR latch
* ----------------------------------------------------------------------------
* seta rises when inp > inn and sets q.
xq1    pq   qb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ q = nor(setb, qb)
xq2    q    setb pq   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xq3    q    setb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq4    q    qb   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xqb1   pqb  q    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ qb = nor(seta, q)
xqb2   qb   seta pqb  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xqb3   qb   seta vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xqb4   qb   q    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
xop    out  qb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ drives logic pins
xon    out  qb   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp    qd   q    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ dummy, balances q and qb
xdn    qd   q    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends vtcomp
