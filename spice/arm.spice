.subckt arm a b on off vsw vss switch_w=500 switch_nf=100 shunt_w=40 shunt_nf=8

* series pair, straps about 0.4 ohm each
xseries_a a node_a on vsw vss sw w={switch_w} nf={switch_nf}
rstrap_a node_a centre sky130_fd_pr__res_generic_m1 w=2 l=6.4
xseries_b centre node_b on vsw vss sw w={switch_w} nf={switch_nf}
rstrap_b node_b b sky130_fd_pr__res_generic_m1 w=2 l=6.4

* shunt at the midpoint, ground return about 0.5 ohm
xshunt centre ground off vsw vss sw w={shunt_w} nf={shunt_nf}
rreturn ground vss sky130_fd_pr__res_generic_m1 w=2 l=7.9

.ends arm
