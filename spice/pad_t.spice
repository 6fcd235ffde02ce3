.subckt pad_t a b att vsw vss series_w=20 series_l=0.5 shunt_w=1 shunt_l=6 cap_w=8 cap_l=8 switch_w=40 switch_nf=8

* series resistors, contacts and strap about 0.3 ohm each
* kept well below the matched-tee value because they stay in the reference path
rstrap_a a node_a sky130_fd_pr__res_generic_m1 w=2 l=4.8
xseries_a node_a centre sky130_fd_pr__res_generic_po w={series_w} l={series_l}
xseries_b centre node_b sky130_fd_pr__res_generic_po w={series_w} l={series_l}
rstrap_b node_b b sky130_fd_pr__res_generic_m1 w=2 l=4.8

* shunt leg, ground return about 0.5 ohm
* the mim across the leg resistor cancels the phase lead of the step and is in series with coff when off
xshunt centre leg sky130_fd_pr__res_generic_po w={shunt_w} l={shunt_l}
xphase centre leg sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
xswitch leg ground att vsw vss sw w={switch_w} nf={switch_nf}
rreturn ground vss sky130_fd_pr__res_generic_m1 w=2 l=7.9

* wire load estimates
cwire_a a vss 3f
cwire_b b vss 3f
cwire_centre centre vss 3f
cwire_leg leg vss 1f

.ends pad_t
