.subckt cgm_ref iout en vdd vss

* enable inverter
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos pair, k = 4
* The pair is 0.15 um long like the amplifier's m1, so that the loop current follows that device
* over process, which a long pair does not.
xm1 n1 ngate vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9 $ unit, 3.4 ua/um at tt, 19 um2 for matching
xm2 n2 ngate source vss sky130_fd_pr__nfet_01v8 w=512 l=0.15 nf=128 ad=74.24 as=75.4 pd=549.1 ps=557.7 $ four units

* loop resistor, res_high_po for its lower tc, four in parallel to keep each bar long against its heads
xr0 source vss vss sky130_fd_pr__res_high_po w=5.73 l=8.39
xr1 source vss vss sky130_fd_pr__res_high_po w=5.73 l=8.39
xr2 source vss vss sky130_fd_pr__res_high_po w=5.73 l=8.39
xr3 source vss vss sky130_fd_pr__res_high_po w=5.73 l=8.39

* nmos cascodes
* Both drains of the pair sit at ncas less one vgs, so the pair sees no supply. ncas and pcas
* come from the branch currents through xra and xrb, so no separate bias branch has to start.
xm1c ngate ncas n1 vss sky130_fd_pr__nfet_01v8 w=384 l=1 nf=32 ad=55.68 as=59.16 pd=393.3 ps=417.9
xm2c pcas ncas n2 vss sky130_fd_pr__nfet_01v8 w=384 l=1 nf=32 ad=55.68 as=59.16 pd=393.3 ps=417.9
xra0 ncas ngate vss sky130_fd_pr__res_high_po w=5.73 l=26.4
xra1 ncas ngate vss sky130_fd_pr__res_high_po w=5.73 l=26.4
xra2 ncas ngate vss sky130_fd_pr__res_high_po w=5.73 l=26.4
xra3 ncas ngate vss sky130_fd_pr__res_high_po w=5.73 l=26.4

* pmos mirror and cascodes
xm3 na pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=8 ad=69.6 as=87 pd=482.3 ps=602.9 $ low-threshold, so that the cascoded stack fits 1.62 v
xm4 nb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=8 ad=69.6 as=87 pd=482.3 ps=602.9 $ low-threshold, so that the cascoded stack fits 1.62 v
xm3c ncas pcas na vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=16 ad=92.8 as=104.4 pd=644.6 ps=725.2
xm4c pgate pcas nb vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=1 nf=16 ad=92.8 as=104.4 pd=644.6 ps=725.2
xrb0 pgate pcas vss sky130_fd_pr__res_high_po w=5.73 l=44.1
xrb1 pgate pcas vss sky130_fd_pr__res_high_po w=5.73 l=44.1
xrb2 pgate pcas vss sky130_fd_pr__res_high_po w=5.73 l=44.1
xrb3 pgate pcas vss sky130_fd_pr__res_high_po w=5.73 l=44.1

* output sink, one unit into the dac
xout no ngate vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
xoutc iout ncas no vss sky130_fd_pr__nfet_01v8 w=384 l=1 nf=32 ad=55.68 as=59.16 pd=393.3 ps=417.9

* gate decoupling
* pgate and pcas are tied to vdd and ngate and ncas to vss so that 10 mhz supply ripple stays off the gate-source voltages
xcp pgate vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcc pcas vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcn ngate vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcnc ncas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* power-down
xoff_p pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_c pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_nc ncas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* kick is high while ngate sits below about 0.5 v, and xstartup then pulls pgate down until the loop runs
xsense_p kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_n kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick_off kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstartup pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
cw_pgate pgate vss 5f
cw_pcas pcas vss 3f
cw_ngate ngate vss 3f
cw_ncas ncas vss 3f
cw_iout iout vss 5f

* substrate capacitance of the resistor, not in its model
cw_source source vss 7f
.ends cgm_ref
