.subckt pad_pi a b att attb vsw vss series_w=8 series_l=10 series_r=4.406 shunt_w=5 shunt_l=10 shunt_r=7.238 cap_w=10 cap_l=10 bypass_w=400 bypass_nf=80 leg_w=60 leg_nf=12

* poly bars carry both contact heads in r, 2*152 ohm over the licons of three rows

* series resistor, straps 0.2 ohm at each end with li1 and mcon
rstrap_a a node_a sky130_fd_pr__res_generic_m1 w=2 l=3.2
xseries node_a node_b sky130_fd_pr__res_generic_po w={series_w} l={series_l} r={series_r}
rstrap_b node_b b sky130_fd_pr__res_generic_m1 w=2 l=3.2

* bypass, on in the reference state, strap about 0.4 ohm
xbypass a bypass attb vsw vss sw w={bypass_w} nf={bypass_nf}
rbypass bypass b sky130_fd_pr__res_generic_m1 w=2 l=6.4

* shunt legs, ground returns about 0.5 ohm
* the mim across each leg resistor cancels the phase lead of the bypass coff, and is in series with the leg coff when off
xshunt_a a leg_a sky130_fd_pr__res_generic_po w={shunt_w} l={shunt_l} r={shunt_r}
xphase_a a leg_a sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
xleg_a leg_a ground_a att vsw vss sw w={leg_w} nf={leg_nf}
rreturn_a ground_a vss sky130_fd_pr__res_generic_m1 w=2 l=7.9
xshunt_b b leg_b sky130_fd_pr__res_generic_po w={shunt_w} l={shunt_l} r={shunt_r}
xphase_b b leg_b sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
xleg_b leg_b ground_b att vsw vss sw w={leg_w} nf={leg_nf}
rreturn_b ground_b vss sky130_fd_pr__res_generic_m1 w=2 l=7.9

.ends pad_pi
