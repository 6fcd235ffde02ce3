.subckt core rfa rfb ain aout a0 a1 a2 a3 a3b a4 a4b a5 a5b ai aib bo bob bi bib ao aob vsw vss

* pad chain, values set in the 64-state cascade at four corners and both directions, not pad by pad
* switches work in triode at vds 0 and are sized by ron and coff, not by gm/id
* values below are at tt and include the contact heads
* pi series bars and legs are 3 to 12 um wide so that their mismatch, 12 %/sqrt(w*l), stays near 1 to 2 %
* 16 db: series 182.1 ohm, legs 72.5 ohm, phase caps 431 fF
xpad16 rfa n16 a5 a5b vsw vss pad_pi series_w=8 series_l=29.5 series_r=4.406 shunt_w=8 shunt_l=11.22 shunt_r=4.406 cap_w=14.5 cap_l=14.5 bypass_w=300 bypass_nf=60 leg_w=100 leg_nf=20
* 0.5 db: series 0.98 ohm each with its strap, leg 377.4 ohm, phase cap 106 fF
xpad05 n16 n05 a0 vsw vss pad_t series_w=40 series_l=0.5 series_r=0.8661 shunt_w=3 shunt_l=22.7 shunt_r=12.67 cap_w=7.13 cap_l=7.13 switch_w=15 switch_nf=3
* 4 db: series 31.5 ohm, legs 238.9 ohm, phase caps 9 fF
xpad4 n05 n4 a3 a3b vsw vss pad_pi series_w=12 series_l=7.09 series_r=2.895 shunt_w=3 shunt_l=13.82 shunt_r=12.67 cap_w=2 cap_l=2 bypass_w=400 bypass_nf=80 leg_w=30 leg_nf=6
* 1 db: series 0.98 ohm each with its strap, leg 173.1 ohm, phase cap 204 fF
xpad1 n4 n1 a1 vsw vss pad_t series_w=40 series_l=0.5 series_r=0.8661 shunt_w=4 shunt_l=13.6 shunt_r=9.212 cap_w=9.95 cap_l=9.95 switch_w=30 switch_nf=6
* 8 db: series 55.3 ohm, legs 93.7 ohm, phase caps 144 fF
xpad8 n1 n8 a4 a4b vsw vss pad_pi series_w=10 series_l=10.75 series_r=3.494 shunt_w=5 shunt_l=8.87 shunt_r=7.238 cap_w=8.3 cap_l=8.3 bypass_w=400 bypass_nf=80 leg_w=60 leg_nf=12
* 2 db: series 0.98 ohm each with its strap, leg 74.1 ohm, phase cap 399 fF
xpad2 n8 mid a2 vsw vss pad_t series_w=40 series_l=0.5 series_r=0.8661 shunt_w=6 shunt_l=8.48 shunt_r=5.961 cap_w=13.98 cap_l=13.98 switch_w=60 switch_nf=12

* bridge, 500 um series pairs for loss, 40 um shunts for isolation
* wider pairs lose more in the system, because each open arm loads mid or ain with its off capacitance
xarm_ai mid ain ai aib vsw vss arm switch_w=250 switch_nf=50 shunt_w=40 shunt_nf=8
xarm_bo aout rfb bo bob vsw vss arm switch_w=250 switch_nf=50 shunt_w=40 shunt_nf=8
xarm_bi rfb ain bi bib vsw vss arm switch_w=250 switch_nf=50 shunt_w=40 shunt_nf=8
xarm_ao aout mid ao aob vsw vss arm switch_w=250 switch_nf=50 shunt_w=40 shunt_nf=8

* port bleed, about 2 kohm each, holds the ports at 0 v and loads them below 100 mhz
xbleed_a rfa vss vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xbleed_b rfb vss vss sky130_fd_pr__res_high_po w=1.41 l=7.6

.ends core
