.subckt amp ain aout ibias vdd vss

* gain stage
* poly bars carry both contact heads in r, 2*152 ohm over the licons of three rows

* m1: 84 fingers of 7 um, about 11.5 ma at tt code 8
* The width is set for gm/id at the current that the cascode headroom at ff, 85 c, 1.62 v allows.
xm1 x gate vss vss sky130_fd_pr__nfet_01v8 w=588 l=0.15 nf=84 ad=85.26 as=87.29 pd=612.4 ps=626.9
* m2: 1.2 times m1, keeps the cascode node pole near 20 ghz
xm2 d vcas x vss sky130_fd_pr__nfet_01v8 w=700 l=0.15 nf=100 ad=101.5 as=103.5 pd=729.0 ps=743.6
* load 49 ohm
* Set for the gain at code 15 against the extracted path's loss; the bleed holds the drain's dc
* level that a 47 ohm load gave.
xload vdd d sky130_fd_pr__res_generic_po w=24 l=23.8 r=1.45
* feedback 151 ohm
* The feedback capacitor has its bottom plate (c1) on the drain and rf is on the gate side,
* so that the plate loads the driven drain rather than the input.
xcf f d sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xrf f g sky130_fd_pr__res_generic_po w=6 l=18.1 r=5.96
xcin ain g sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* gate resistor 10 ohm
* It isolates the gate capacitance and makes the loop gain lag, so ain looks less capacitive to
* the path. More than 10 ohm costs too much noise figure.
xrg g gate sky130_fd_pr__res_generic_po w=12 l=1.77 r=2.9
* 10 ohm in series with aout lifts zout above the load
xrout d o sky130_fd_pr__res_generic_po w=24 l=5 r=1.45
xcout o aout sky130_fd_pr__cap_mim_m3_1 w=85 l=85
* drain capacitor 0.8 pf
* It gives aout the same reactance as ain, so mid sees one impedance in both directions and
* forward and reverse gain agree. Its bottom plate is on vss.
xcd vss d sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias from a cascoded replica, n = 14
* The gate sees cf multiplied by the stage gain, so the bias time constant under drive is
* rbias*(cin + (1 + gm*rl)*cf). cf and rbias are kept small to hold it near 23 ns at ss, -40 c.
xrbias ibias g sky130_fd_pr__res_generic_po w=2 l=18 r=20.3
xm1r xr ibias vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm2r ibias vcas xr vss sky130_fd_pr__nfet_01v8 w=49 l=0.15 nf=7 ad=8.12 as=8.12 pd=58.32 ps=58.32

* cascode gate
* m4 copies 1/18 of ibias, about 45 ua
xm4 pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=2.28 l=0.15 nf=1 ad=0.661 as=0.661 pd=5.14 ps=5.14
* low-threshold mirror, so that vcas keeps clear of vdd at 1.62 v
xm5 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm6 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* m8 is wide so that vcas sits one weak-inversion vgs above the stack, which holds m1 vds near 0.45 v
xm8 vcas vcas stack vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2
* m7 at gm/id 17.5 also biases the canceller
xm7 stack stack vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* 12.8 pf, because ripple on vcas reaches the gain device's drain through m2
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* drain bleed
* xmb carries about a sixth of the stage current past the load, so the drain sits near 0.1 v
* higher at 1.62 v while the load and the gain stay as they are. Its output conductance adds
* to the load's supply ripple, which the canceller covers; each finger more costs about 0.04 dB
* of ripple at ss, -40 c.
* m9: twice m4, about 95 ua at ss, 85 c, code 13
xm9 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=4.56 l=0.15 nf=1 ad=1.322 as=1.322 pd=9.70 ps=9.70
xm10 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* xmb: 23 times m10, about 2.2 ma at ss, 85 c, code 13 (schematic operating point)
xmb d pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=161 l=0.5 nf=23 ad=22.33 as=24.36 pd=160.38 ps=174.96
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ripple canceller
* The load brings vdd ripple onto the drain, and the feedback capacitor passes it to the
* gate, where it modulates the gain. mc sinks the same ripple current at node x so the
* drain stays mostly quiet.
* mc: 30 ms at 1.8 ma at tt, code 8 (schematic operating point), against 1/rload of 20 ms and
* the bleed's 0.85 ms. At ss, -40 c its gm falls to about 0.9/rload, so it is set high at tt.
xmc x cancel vss vss sky130_fd_pr__nfet_01v8 w=588 l=0.15 nf=84 ad=85.26 as=87.29 pd=612.4 ps=626.9
xccancel vdd cancel sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xrcancel stack cancel sky130_fd_pr__res_generic_po w=0.5 l=400

* wire and plate load estimates
cwain ain vss 115f
cwf f vss 15f
cwaout aout vss 104f
cwd d vss 55f
cwg g vss 20f
cwgate gate vss 10f
cwx x vss 20f
cwcancel cancel vss 10f
cwpb pb vss 10f
.ends
