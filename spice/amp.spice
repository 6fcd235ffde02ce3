.subckt amp ain aout ibias vdd vss

* gain stage
* m1: 56 fingers of 7 um at gm/id 8.6, 12.6 mA at tt code 8, gm near 108 ms
* m1 is run at a low gm/id to keep its input capacitance small for the gm that the gain needs.
xm1 x g vss vss sky130_fd_pr__nfet_01v8 w=392 l=0.15 nf=56 ad=56.84 as=58.87 pd=408.24 ps=422.82
* m2: 1.5 times m1 at gm/id 11, keeps the cascode node pole near 20 ghz
xm2 d vcas x vss sky130_fd_pr__nfet_01v8 w=588 l=0.15 nf=84 ad=85.26 as=87.29 pd=612.36 ps=626.94
* load 47 ohm, 0.62 v drop at tt code 8
xload vdd d sky130_fd_pr__res_generic_po w=24 l=23.6
* feedback 125 ohm, zin near 41 - j15 ohm at 2.4 ghz
* The feedback capacitor has its bottom plate (c1) on the drain and rf is on the gate side,
* so that the plate loads the driven drain rather than the input.
xcf f d sky130_fd_pr__cap_mim_m3_1 w=90 l=90
xrf f g sky130_fd_pr__res_generic_po w=6 l=15.5
xcin ain g sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* 10 ohm in series with aout lifts zout above the load
xrout d o sky130_fd_pr__res_generic_po w=24 l=5
xcout o aout sky130_fd_pr__cap_mim_m3_1 w=85 l=85

* gate bias from a cascoded replica, n = 70
xrbias ibias g sky130_fd_pr__res_generic_po w=0.5 l=100
xm1r xr ibias vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=1 ad=1.62 as=1.62 pd=11.78 ps=11.78
xm2r ibias vcas xr vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=1 ad=1.62 as=1.62 pd=11.78 ps=11.78

* cascode gate, two vgs above vss
* m4 copies a quarter of ibias at gm/id 9.5
xm4 pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
* pmos mirror at gm/id 9.4, long enough to keep vdd ripple off vcas
xm5 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.6 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm6 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.6 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* diode stack at gm/id 17.5, holds m1 vds near 0.5 v at every corner
xm8 vcas vcas stack vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xm7 stack stack vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ripple canceller
* The load brings vdd ripple onto the drain, and the feedback capacitor passes it to the
* gate, where it modulates the gain. mc sinks the same ripple current at node x so the
* drain stays mostly quiet: 15 ms at gm/id 17.7 and 0.83 mA at tt, against 1/rload of 21 ms.
xmc x cancel vss vss sky130_fd_pr__nfet_01v8 w=392 l=0.15 nf=56 ad=56.84 as=58.87 pd=408.24 ps=422.82
xccancel vdd cancel sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xrcancel stack cancel sky130_fd_pr__res_generic_po w=0.5 l=400

* wire and plate load estimates
cwain ain vss 115f
cwf f vss 15f
cwaout aout vss 104f
cwd d vss 150f
cwg g vss 20f
cwx x vss 20f
cwcancel cancel vss 10f
.ends
