.subckt sw d s g vsw vss w=100 nf=20 gate_res_l=40 body_res_l=40 well_res_l=40

* drawn geometry, um
.param finger = {w/nf}
.param diffusion = 0.29

* switch device: triode at vds 0, sized from ron*coff, not from gm/id
xm d gate s well sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf={nf}
+ ad={floor((nf+1)/2)*finger*diffusion} as={floor((nf+2)/2)*finger*diffusion}
+ pd={2*floor((nf+1)/2)*(finger+diffusion)} ps={2*floor((nf+2)/2)*(finger+diffusion)}

* bias resistors, about 19 kohm each so the gate, p-well and tub float at rf
xrgate g gate vss sky130_fd_pr__res_high_po w=0.69 l={gate_res_l}
xrbody well vss vss sky130_fd_pr__res_high_po w=0.69 l={body_res_l}
xrwell tub vsw vss sky130_fd_pr__res_high_po w=0.69 l={well_res_l}

.ends sw
