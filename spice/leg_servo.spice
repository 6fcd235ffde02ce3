.subckt leg_servo vleg vdd vss

* bridge feed
* the bridge hangs from a follower on vleg rather than from vdd, so that the replica's drain voltage scales
* with its overdrive; the replica then reads about 4 % above a switch at 0 v at every corner, and the
* reference bar's length takes that out at tt
xfollow vdd vleg feed feed sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16 ad=0.725 pd=5.29 as=0.7975 ps=5.819 $ replica's l: tracks its vth
* the follower and the replica sit in tubs of their own, each tied to vdd through about 19 kohm; like the
* switch cell's leaf schematic, this one holds no tub junctions, so each tie resistor has one end open here
xrfollow follow_tub vdd vss sky130_fd_pr__res_high_po w=0.69 l=40
* xstart holds the feed up while vleg is low, so the sense side starts above the reference and vleg can only rise
xstart vdd feed vss sky130_fd_pr__res_high_po w=0.35 l=200 $ about 6 ua

* bridge
xfeed_sense feed sense vss sky130_fd_pr__res_high_po w=2.85 l=23.2 $ 25 mv on the replica at tt
xfeed_reference0 feed feed1 vss sky130_fd_pr__res_high_po w=2.85 l=23.2 $ ten units of the sense feed
xfeed_reference1 feed1 feed2 vss sky130_fd_pr__res_high_po w=2.85 l=23.2
xfeed_reference2 feed2 feed3 vss sky130_fd_pr__res_high_po w=2.85 l=23.2
xfeed_reference3 feed3 feed4 vss sky130_fd_pr__res_high_po w=2.85 l=23.2
xfeed_reference4 feed4 feed5 vss sky130_fd_pr__res_high_po w=2.85 l=23.2
xfeed_reference5 feed5 feed6 vss sky130_fd_pr__res_high_po w=2.85 l=23.2
xfeed_reference6 feed6 feed7 vss sky130_fd_pr__res_high_po w=2.85 l=23.2
xfeed_reference7 feed7 feed8 vss sky130_fd_pr__res_high_po w=2.85 l=23.2
xfeed_reference8 feed8 feed9 vss sky130_fd_pr__res_high_po w=2.85 l=23.2
xfeed_reference9 feed9 reference vss sky130_fd_pr__res_high_po w=2.85 l=23.2
xreference reference vss sky130_fd_pr__res_generic_po w=5 l=138.57 r=7.238 $ trimmed for 13.3 ohm at tt, 700 um2

* replica
xreplica_a sense vleg vss well sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=1 ad=0.725 pd=5.29 as=0.7975 ps=5.819 $ pad finger
xreplica_b sense vleg vss well sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=1 ad=0.725 pd=5.29 as=0.7975 ps=5.819 $ a second instance, for its own mismatch draw
xrbody well vss vss sky130_fd_pr__res_high_po w=0.69 l=40
xrwell tub vdd vss sky130_fd_pr__res_high_po w=0.69 l=40

* bias, about 3 ua a unit
xrbias vdd bias_n vss sky130_fd_pr__res_high_po w=0.35 l=390
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_mirror bias bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* first stage
xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xin_sense first sense tail tail sky130_fd_pr__pfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 1280 um2 for offset, weak inversion
xin_reference mirror reference tail tail sky130_fd_pr__pfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 1280 um2 for offset, weak inversion
xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 um2 for offset, vgs near xout's
xload first mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 um2 for offset, vgs near xout's

* output stage
xout vleg first vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/cvleg near 2 mhz at 20 ua
xsource vleg bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=7 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion: vleg reaches vdd - 0.1 v
xmiller first vleg sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf: loop unity gain near 1.5 mhz

* vleg capacitor, 36 pf: 485 um of legs turned on at once dip vleg by under 30 mv
xc0 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc17 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc19 vleg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends leg_servo
