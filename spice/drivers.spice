.subckt drivers a0_n a1_n a2_n a3_n a3b_n a4_n a4b_n a5_n a5b_n ai_n aib_n bo_n bob_n bi_n bib_n ao_n aob_n a0 a1 a2 a3 a3b a4 a4b a5 a5b ai aib bo bob bi bib ao aob vsw vdd vss

* vsw filter, corner near 120 khz (165 khz at res and cap low)
* 65 pf is sized against the switch gate charge, so that a full code change dips vsw by about 5 %
xrsw vdd vsw vss sky130_fd_pr__res_high_po w=1.41 l=85
xcsw0 vsw vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90
xcsw1 vsw vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90
xcsw2 vsw vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90
xcsw3 vsw vss sky130_fd_pr__cap_mim_m3_1 w=90 l=90

* buffers onto vsw, one inverter a gate line from its complement in the logic
xout_a0_p a0 a0_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a0_n a0 a0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a1_p a1 a1_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a1_n a1 a1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a2_p a2 a2_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a2_n a2 a2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a3_p a3 a3_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a3_n a3 a3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a3b_p a3b a3b_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a3b_n a3b a3b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a4_p a4 a4_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a4_n a4 a4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a4b_p a4b a4b_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a4b_n a4b a4b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a5_p a5 a5_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a5_n a5 a5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_a5b_p a5b a5b_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_a5b_n a5b a5b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_ai_p ai ai_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_ai_n ai ai_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_aib_p aib aib_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_aib_n aib aib_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_bo_p bo bo_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_bo_n bo bo_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_bob_p bob bob_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_bob_n bob bob_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_bi_p bi bi_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_bi_n bi bi_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_bib_p bib bib_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_bib_n bib bib_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_ao_p ao ao_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_ao_n ao ao_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_aob_p aob aob_n vsw vsw sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_aob_n aob aob_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates, 100 um to the core
cw_a0 a0 vss 15f
cw_a1 a1 vss 15f
cw_a2 a2 vss 15f
cw_a3 a3 vss 15f
cw_a3b a3b vss 15f
cw_a4 a4 vss 15f
cw_a4b a4b vss 15f
cw_a5 a5 vss 15f
cw_a5b a5b vss 15f
cw_ai ai vss 15f
cw_aib aib vss 15f
cw_bo bo vss 15f
cw_bob bob vss 15f
cw_bi bi vss 15f
cw_bib bib vss 15f
cw_ao ao vss 15f
cw_aob aob vss 15f
.ends drivers
