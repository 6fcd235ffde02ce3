.subckt cgm_ref iout en vdd vss

* enable inverter
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos pair, k = 4
* m1 at gm/id 6 (12.5 ua/um in the l=1 table, width doubled for l=2), strong inversion for constant gm
* m2 at gm/id 12, l=2 for output resistance because its drain follows vdd
xm1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* 145 squares, 7.4 kohm, sets 20 ua at tt
xr source vss sky130_fd_pr__res_generic_po w=1 l=145

* pmos mirror, gm/id 12 (0.68 ua/um at l=1, width doubled for l=2)
xm3 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* output with cascode
* the cascode is kept small (gm/id 8 at l=0.5) because its drain capacitance couples vdd ripple straight into iout
xout mid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcasc iout cgate mid vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode bias
* the long pull-up (gm/id about 2.5) is much weaker than the quarter-size m1 copy, so cgate sits near vss
* and xout keeps 0.24 v across it at 1.62 v, -40 c
xcb_p cgate cgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb_n cgate ngate vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=2 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* gate decoupling
* pgate and cgate are tied to vdd and ngate to vss so that 10 mhz supply ripple stays off the gate-source voltages
xcp pgate vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcc cgate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn ngate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* power-down
xoff_p pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_c cgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* kick is high while ngate sits below about 0.5 v, and xstartup then pulls pgate down until the loop runs
xsense_p kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_n kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick_off kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstartup pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
cw_pgate pgate vss 5f
cw_ngate ngate vss 3f
cw_mid mid vss 2f
cw_iout iout vss 5f

* substrate capacitance of the resistor, not in its model
cw_source source vss 7f
.ends cgm_ref
