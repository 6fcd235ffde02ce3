* two switch fingers on a drain bus and a source bus, written in the form of Magic's ext2spice with extresist
.subckt core
X0 d.t1 a_0_0.t1 s.t1 well0.t1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.15
X1 s.t2 a_0_0.t2 d.t2 well0.t1 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X2 d.t3 vss.t1 sky130_fd_pr__res_generic_po w=2 l=4
R0 d d.n1 0.5
R1 d.n1 d.t1 2.0
R2 d.n1 d.n2 1.0
R3 d.n2 d.t2 2.0
R4 d.n2 d.t3 0.25
R5 s s.n1 0.4
R6 s.n1 s.t1 1.5
R7 s.n1 s.t2 1.5
R8 vss vss.t1 0.1
R9 a_0_0 a_0_0.t1 30.0
R10 a_0_0.t1 a_0_0.t2 40.0
C0 d.n1 vss 2f
C1 d.n2 vss 1f
C2 d.t3 vss 1f
C3 s.n1 vss 3f
C4 a_0_0.t2 vss 0.5f
.ends
