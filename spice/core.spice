.subckt core rfa rfb ain aout a0 a1 a2 a3 a3b a4 a4b a5 a5b ai aib bo bob bi bib ao aob vsw vss

* pad chain, bar lengths and phase caps fitted over the 64 states of the extracted core in both directions,
* at the four corners and at every crossing of 1.62 and 1.98 v with -40 and 85 c
* leg switches are on at vleg, which holds them near 13 ohm a 100 um at tt, a fixed ratio of res_generic_po
* switches work in triode at vds 0 and are sized by ron and coff, not by gm/id
* values below are at tt with the contact heads that the schematic counts; the extraction reads about 0.5 ohm more a head
* pi series bars and legs are 3 to 12 um wide so that their mismatch, 12 %/sqrt(w*l), stays near 1 to 2 %
* 16 db: series 104.2 ohm, leg bars 32.3 ohm, phase caps 793 fF
xpad16 rfa n16 a5 a5b vsw vss pad_pi series_w=8 series_l=16.56 series_r=4.406 shunt_w=8 shunt_l=4.626 shunt_r=4.406 cap_w=19.727 cap_l=19.727 bypass_w=300 bypass_nf=60 leg_w=100 leg_nf=20
* 0.5 db: series 1.47 ohm each, leg bar 388.5 ohm, phase cap 123 fF
xpad05 n16 n05 a0 vsw vss pad_t series_w=40 series_l=0.5 series_r=0.8661 shunt_w=3 shunt_l=23.393 shunt_r=12.67 cap_w=7.665 cap_l=7.665 switch_w=15 switch_nf=3
* 4 db: series 21.1 ohm, leg bars 136.0 ohm, phase caps 138 fF
xpad4 n05 n4 a3 a3b vsw vss pad_pi series_w=12 series_l=4.54 series_r=2.895 shunt_w=3 shunt_l=7.675 shunt_r=12.67 cap_w=8.116 cap_l=8.116 bypass_w=400 bypass_nf=80 leg_w=30 leg_nf=6
* 1 db: series 1.47 ohm each, leg bar 160.6 ohm, phase cap 228 fF
xpad1 n4 n1 a1 vsw vss pad_t series_w=40 series_l=0.5 series_r=0.8661 shunt_w=4 shunt_l=12.561 shunt_r=9.212 cap_w=10.492 cap_l=10.492 switch_w=30 switch_nf=6
* 8 db: series 46.3 ohm, leg bars 54.7 ohm, phase caps 258 fF
xpad8 n1 n8 a4 a4b vsw vss pad_pi series_w=10 series_l=8.876 series_r=3.494 shunt_w=5 shunt_l=4.925 shunt_r=7.238 cap_w=11.178 cap_l=11.178 bypass_w=400 bypass_nf=80 leg_w=60 leg_nf=12
* 2 db: series 1.47 ohm each, leg bar 70.3 ohm, phase cap 537 fF
xpad2 n8 mid a2 vsw vss pad_t series_w=40 series_l=0.5 series_r=0.8661 shunt_w=6 shunt_l=8.004 shunt_r=5.961 cap_w=16.191 cap_l=16.191 switch_w=60 switch_nf=12

* bridge, 40 um shunts for isolation
* wider pairs lose more in the system, because each open arm loads mid or ain with its off capacitance
* ao is 200 um and bo 250 um: with both at 200 um the reverse gain ran about 0.2 dB over the forward,
* and the narrower bo held rfb's match at ff_cold 0.45 dB higher but put forward minus reverse at -0.26 dB
xarm_ai mid ain ai aib vsw vss arm switch_w=250 switch_nf=50 shunt_w=40 shunt_nf=8
xarm_bo aout rfb bo bob vsw vss arm switch_w=250 switch_nf=50 shunt_w=40 shunt_nf=8
xarm_bi rfb ain bi bib vsw vss arm switch_w=250 switch_nf=50 shunt_w=40 shunt_nf=8
xarm_ao aout mid ao aob vsw vss arm switch_w=200 switch_nf=40 shunt_w=40 shunt_nf=8

* port bleed, about 2 kohm each, holds the ports at 0 v and loads them below 100 mhz
xbleed_a rfa vss vss sky130_fd_pr__res_high_po w=1.41 l=7.6
xbleed_b rfb vss vss sky130_fd_pr__res_high_po w=1.41 l=7.6

.ends core
