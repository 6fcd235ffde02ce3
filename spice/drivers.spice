.subckt drivers a0_n a1_n a2_n a3_n a3b_n a4_n a4b_n a5_n a5b_n fwd_n fwdb_n rev_n revb_n a0 a1 a2 a3 a3b a4 a4b a5 a5b fwd fwdb rev revb vsw vleg vdd vss

* vsw filter, corner near 120 khz (165 khz at res and cap low)
* 65 pf is sized against the switch gate charge, so that a full code change dips vsw by under 5 %
xrsw vdd vsw vss sky130_fd_pr__res_high_po w=1.41 l=85
xcsw0 vsw vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90
xcsw1 vsw vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90
xcsw2 vsw vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90
xcsw3 vsw vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90

* buffers, one inverter a gate line from its complement in the logic
* shunt-leg lines on vleg, bypass and arm lines on vsw
* the vleg pull-ups are 8 um: at ss, -40 c vleg is 1.14 v, which leaves them little drive, and 0.84 um
* took over 40 ns to bring a 16 db leg to its on-resistance
xout_a0_p a0 a0_n vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_a0_n a0 a0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a1_p a1 a1_n vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_a1_n a1 a1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a2_p a2 a2_n vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_a2_n a2 a2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a3_p a3 a3_n vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_a3_n a3 a3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a3b_p a3b a3b_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a3b_n a3b a3b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a4_p a4 a4_n vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_a4_n a4 a4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a4b_p a4b a4b_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a4b_n a4b a4b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a5_p a5 a5_n vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_a5_n a5 a5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a5b_p a5b a5b_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a5b_n a5b a5b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_fwd_p fwd fwd_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_fwd_n fwd fwd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_fwdb_p fwdb fwdb_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_fwdb_n fwdb fwdb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_rev_p rev rev_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_rev_n rev rev_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_revb_p revb revb_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_revb_n revb revb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates, 100 um to the core, twice that for the arm lines, which each reach two arms
cw_a0 a0 vss 15f
cw_a1 a1 vss 15f
cw_a2 a2 vss 15f
cw_a3 a3 vss 15f
cw_a3b a3b vss 15f
cw_a4 a4 vss 15f
cw_a4b a4b vss 15f
cw_a5 a5 vss 15f
cw_a5b a5b vss 15f
cw_fwd fwd vss 30f
cw_fwdb fwdb vss 30f
cw_rev rev vss 30f
cw_revb revb vss 30f
.ends drivers
