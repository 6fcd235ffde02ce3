.subckt trim_dac iin iout t0 t1 t2 t3 vdd vss base=16

* reference diode, two unit fingers
* unit: 7 um by 3 um at 10 uA, gm/id 10.6
xdiode iin iin vss vss sky130_fd_pr__nfet_01v8 w=14 l=3 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* base and binary branches, one instance each
* base of 16 units, the least base with b*ln(17/16) under 0.25 db for a gain slope b of up
* to 4.1 db per neper of current, the largest seen near code 0
xbase nbase iin vss vss sky130_fd_pr__nfet_01v8 w=112 l=3 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22
xbit0 n0 iin vss vss sky130_fd_pr__nfet_01v8 w=7 l=3 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xbit1 n1 iin vss vss sky130_fd_pr__nfet_01v8 w=14 l=3 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xbit2 n2 iin vss vss sky130_fd_pr__nfet_01v8 w=28 l=3 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xbit3 n3 iin vss vss sky130_fd_pr__nfet_01v8 w=56 l=3 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9

* branch switches, sized with the branch so each drops under 20 mv
xsbase sum vdd nbase vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs0 sum t0 n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 sum t1 n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 sum t2 n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 sum t3 n3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output mirror, 16 of 22 fingers, gm/id 11 at code 8
xpdiode sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=154 l=0.6 nf=22 ad=22.33 as=24.36 pd=160.38 ps=174.96
xpout iout sum vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.6 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22

* wire load estimates
cwsum sum vss 30f
cwiout iout vss 20f
.ends
