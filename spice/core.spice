.subckt core rfa rfb ain aout a0 a1 a2 a3 a3b a4 a4b a5 a5b ai aib bo bob bi bib ao aob vsw vss

* pad chain, values set in the 64-state cascade at four corners and both directions, not pad by pad
* switches work in triode at vds 0 and are sized by ron and coff, not by gm/id
* values below are at tt and include the contact heads
* pi series bars and legs are 3 to 12 um wide so that their mismatch, 12 %/sqrt(w*l), stays near 1 to 2 %
* 16 db: series 180.2 ohm, legs 72.5 ohm, phase caps 333 fF
xpad16 rfa n16 a5 a5b vsw vss pad_pi series_w=8 series_l=28.98 series_r=4.406 shunt_w=8 shunt_l=11.22 shunt_r=4.406 cap_w=12.75 cap_l=12.75 bypass_w=300 bypass_nf=60 leg_w=100 leg_nf=20
* 0.5 db: series 1.47 ohm each, leg 475.7 ohm, phase cap 106 fF
xpad05 n16 n05 a0 vsw vss pad_t series_w=40 series_l=0.5 series_r=0.8661 shunt_w=3 shunt_l=28.28 shunt_r=12.67 cap_w=7.13 cap_l=7.13 switch_w=15 switch_nf=3
* 4 db: series 31.5 ohm, legs 238.9 ohm, phase caps 9 fF
xpad4 n05 n4 a3 a3b vsw vss pad_pi series_w=12 series_l=7.09 series_r=2.895 shunt_w=3 shunt_l=13.82 shunt_r=12.67 cap_w=2 cap_l=2 bypass_w=400 bypass_nf=80 leg_w=30 leg_nf=6
* 1 db: series 0.98 ohm each, leg 199.7 ohm, phase cap 204 fF
xpad1 n4 n1 a1 vsw vss pad_t series_w=60 series_l=0.5 series_r=0.5758 shunt_w=4 shunt_l=15.59 shunt_r=9.212 cap_w=9.95 cap_l=9.95 switch_w=30 switch_nf=6
* 8 db: series 53.5 ohm, legs 93.7 ohm, phase caps 118 fF
xpad8 n1 n8 a4 a4b vsw vss pad_pi series_w=10 series_l=10.32 series_r=3.494 shunt_w=5 shunt_l=8.87 shunt_r=7.238 cap_w=7.53 cap_l=7.53 bypass_w=400 bypass_nf=80 leg_w=60 leg_nf=12
* 2 db: series 0.98 ohm each, leg 77.9 ohm, phase cap 399 fF
xpad2 n8 mid a2 vsw vss pad_t series_w=60 series_l=0.5 series_r=0.5758 shunt_w=6 shunt_l=8.87 shunt_r=5.961 cap_w=13.98 cap_l=13.98 switch_w=60 switch_nf=12

* bridge, 500 um series pairs for loss, 40 um shunts for isolation
* wider pairs lose more in the system, because each open arm loads mid or ain with its off capacitance
xarm_ai mid ain ai aib vsw vss arm switch_w=500 switch_nf=100 shunt_w=40 shunt_nf=8
xarm_bo aout rfb bo bob vsw vss arm switch_w=500 switch_nf=100 shunt_w=40 shunt_nf=8
xarm_bi rfb ain bi bib vsw vss arm switch_w=500 switch_nf=100 shunt_w=40 shunt_nf=8
xarm_ao aout mid ao aob vsw vss arm switch_w=500 switch_nf=100 shunt_w=40 shunt_nf=8

* port bleed, about 2 kohm each, holds the ports at 0 v and loads them below 100 mhz
xbleed_a rfa vss vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xbleed_b rfb vss vss sky130_fd_pr__res_high_po w=1.41 l=7.6

* wire load estimates, 50 um of 2 um line at each port and at mid
cwire_rfa rfa vss 7.5f
cwire_rfb rfb vss 7.5f
cwire_ain ain vss 7.5f
cwire_aout aout vss 7.5f
cwire_mid mid vss 7.5f

.ends core
