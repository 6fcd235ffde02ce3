.subckt core rfa rfb ain aout a0 a1 a2 a3 a3b a4 a4b a5 a5b ai aib bo bob bi bib ao aob vsw vss

* pad chain, values set in the 64-state cascade at four corners and both directions, not pad by pad
* switches work in triode at vds 0 and are sized by ron and coff, not by gm/id
* 16 db: series 215.6 ohm, legs 87.5 ohm, phase caps 334 fF
* built near 65 ohm rather than 50, so that the resistor corner offsets the leg on-resistance drift
xpad16 rfa n16 a5 a5b vsw vss pad_pi series_w=4 series_l=17.64 shunt_w=2 shunt_l=3.53 cap_w=12.76 cap_l=12.76 bypass_w=300 bypass_nf=60 leg_w=100 leg_nf=20
* 0.5 db: series 1.30 ohm each, leg 581.6 ohm, phase cap 24 fF
xpad05 n16 n05 a0 vsw vss pad_t series_w=40 series_l=1.08 shunt_w=1 shunt_l=11.39 cap_w=3.28 cap_l=3.28 switch_w=15 switch_nf=3
* 4 db: series 37.2 ohm, legs 297.2 ohm, phase caps 8 fF
xpad4 n05 n4 a3 a3b vsw vss pad_pi series_w=4 series_l=3.05 shunt_w=2 shunt_l=11.99 cap_w=1.81 cap_l=1.81 bypass_w=300 bypass_nf=60 leg_w=30 leg_nf=6
* 1 db: series 0.75 ohm each, leg 238.9 ohm, phase cap 103 fF
xpad1 n4 n1 a1 vsw vss pad_t series_w=40 series_l=0.62 shunt_w=1 shunt_l=4.68 cap_w=7.02 cap_l=7.02 switch_w=30 switch_nf=6
* 8 db: series 72.0 ohm, legs 136.5 ohm, phase caps 65 fF
xpad8 n1 n8 a4 a4b vsw vss pad_pi series_w=4 series_l=5.89 shunt_w=2 shunt_l=5.5 cap_w=5.55 cap_l=5.55 bypass_w=300 bypass_nf=60 leg_w=60 leg_nf=12
* 2 db: series 0.30 ohm each, leg 104.9 ohm, phase cap 312 fF
* the 0.3 ohm series bars are 40 um wide poly, about the floor of the tee series values
xpad2 n8 mid a2 vsw vss pad_t series_w=40 series_l=0.25 shunt_w=1 shunt_l=2.05 cap_w=12.34 cap_l=12.34 switch_w=60 switch_nf=12

* bridge, 400 um series pairs for loss, 40 um shunts for isolation
xarm_ai mid ain ai aib vsw vss arm switch_w=400 switch_nf=80 shunt_w=40 shunt_nf=8
xarm_bo aout rfb bo bob vsw vss arm switch_w=400 switch_nf=80 shunt_w=40 shunt_nf=8
xarm_bi rfb ain bi bib vsw vss arm switch_w=400 switch_nf=80 shunt_w=40 shunt_nf=8
xarm_ao aout mid ao aob vsw vss arm switch_w=400 switch_nf=80 shunt_w=40 shunt_nf=8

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
