* ----------------------------------------------------------------------------
* bias.sp: constant-gm bias, start-up and reference ladder
* ----------------------------------------------------------------------------

.subckt bias en preset ibp ibn vlo vmid vhi vbias presetb vbn vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xinvp  enb en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ logic inverter
xinvn  enb en   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ logic inverter

xoffp  pg  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ mirrors off
xoffn  ng  enb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ mirrors off
xoffb  vbn enb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ tail bias off

xpinvp presetb preset vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1  $ drives the hold switches
xpinvn presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ of this block and the varactors

* ----------------------------------------------------------------------------
* Beta multiplier, K = 4
* ----------------------------------------------------------------------------
xm1    ng  ng   vss  vss sg13_lv_nmos w=4u l=2u ng=1       $ gm/ID 8, long for matching and line
xm2    pg  ng   src  vss sg13_lv_nmos w=4u l=2u ng=1 m=4   $ four units
xrs    src vss  vss rppd w=1u l=23.5u                       $ 6.1 kohm, 20 uA at tt
xm3    ng  pg   vdd  vdd sg13_lv_pmos w=16u l=2u ng=2      $ gm/ID 8, |vgs| 0.6 V leaves headroom
xm4    pg  pg   vdd  vdd sg13_lv_pmos w=16u l=2u ng=2      $ matches xm3

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The pull-up is gated by enb so that a disabled block draws no current.
xsup   st  enb  vdd  vdd sg13_lv_pmos w=0.15u l=10u ng=1   $ weak pull-up, about 0.4 uA
xsdn   st  ng   vss  vss sg13_lv_nmos w=4u    l=2u  ng=1   $ core current releases start-up
xsoff  st  enb  vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ held low when off
xskick pg  st   ng   vss sg13_lv_nmos w=0.5u  l=0.5u ng=1  $ injects current into xm1

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
xibp   ibp pg   vdd  vdd sg13_lv_pmos w=16u l=2u ng=2      $ 1:1, 20 uA
xibn   ibn ng   vss  vss sg13_lv_nmos w=4u l=2u ng=1       $ 1:1, 20 uA
xfeed  vbn pg   vdd  vdd sg13_lv_pmos w=16u l=2u ng=2 m=5  $ 5:1, 100 uA
xdiode vbn vbn  vss  vss sg13_lv_nmos w=4u l=0.5u ng=1     $ unit tail diode
xcbn   vbn vss  cap_cmim w=26u l=26u                        $ 1 pF against tail kickback

* ----------------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------------
* Twenty equal 2 kohm units give 0.35, 0.50 and 0.65 of vdd.
xhead  top enb  vdd  vdd sg13_lv_pmos w=40u l=0.13u ng=8   $ under 0.1 % ratio error

xr01   top  t19 vss rppd w=1u l=7.1u                        $ less the header resistance
xr02   t19  t18 vss rppd w=1u l=7.5u
xr03   t18  t17 vss rppd w=1u l=7.5u
xr04   t17  t16 vss rppd w=1u l=7.5u
xr05   t16  t15 vss rppd w=1u l=7.5u
xr06   t15  t14 vss rppd w=1u l=7.5u
xr07   t14  vhi vss rppd w=1u l=7.5u
xr08   vhi  t12 vss rppd w=1u l=7.5u
xr09   t12  t11 vss rppd w=1u l=7.5u
xr10   t11  vmid vss rppd w=1u l=7.5u
xr11   vmid t9  vss rppd w=1u l=7.5u
xr12   t9   t8  vss rppd w=1u l=7.5u
xr13   t8   vlo vss rppd w=1u l=7.5u
xr14   vlo  t6  vss rppd w=1u l=7.5u
xr15   t6   t5  vss rppd w=1u l=7.5u
xr16   t5   t4  vss rppd w=1u l=7.5u
xr17   t4   t3  vss rppd w=1u l=7.5u
xr18   t3   t2  vss rppd w=1u l=7.5u
xr19   t2   t1  vss rppd w=1u l=7.5u
xr20   t1   vss vss rppd w=1u l=7.5u

* ----------------------------------------------------------------------------
* Preset divider
* ----------------------------------------------------------------------------
* The filter's preset charges C1 (200 pF) from vmid, and behind the ladder's
* 10 kohm tap vtune would take about 12 us to come within 2 mV of vmid. This
* divider holds vmid from about 800 ohm while preset is high, and is off
* otherwise.
xpreh  ptop presetb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8  $ header
xrpre1 ptop vmid    vss rppd w=2u l=11.85u                   $ 1.6 kohm less the header
xrpre2 vmid pbot    vss rppd w=2u l=12u                      $ 1.6 kohm
xpref  pbot preset  vss vss sg13_lv_nmos w=20u l=0.13u ng=4  $ footer

xclo   vlo  vss cap_cmim w=36u l=36u                        $ 2 pF against comparator kickback
xcmid  vmid vss cap_cmim w=18u l=18u                        $ 0.5 pF
xchi   vhi  vss cap_cmim w=36u l=36u

* ----------------------------------------------------------------------------
* Varactor bias
* ----------------------------------------------------------------------------
* The tap is set by the ratio of these two lengths; keep their sum at 75.8 um.
xrvb1  top   vtap  vss rppd w=0.5u l=12.7u                  $ upper leg, less the header resistance
xrvb2  vtap  vss   vss rppd w=0.5u l=62.9u                  $ lower leg, 0.83 vdd for the varactor

* Supply ripple and the tap's own noise would reach every varactor gate alike.
xrvbf  vtap  vbias vss rhigh w=0.5u l=310u                  $ 1 Mohm, pole near 100 kHz
xcvbf  vbias vss   cap_cmim w=33u l=33u                     $ 1.6 pF

* Behind the filter and the varactors' 2 Mohm gate resistors the gates need
* about 190 us to settle after an enable. While preset is high this switch
* shorts the filter and the varactors' hold branches bypass their gate
* resistors, so the band search counts a settled oscillator.
xvbsw  vtap  presetb vbias vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ about 1 kohm against the 5.6 kohm tap

.ends bias
