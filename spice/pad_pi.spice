.subckt pad_pi a b att attb vsw vss series_w=4 series_l=10 shunt_w=2 shunt_l=4 cap_w=10 cap_l=10 bypass_w=300 bypass_nf=60 leg_w=120 leg_nf=24

* series resistor, contacts and strap about 0.3 ohm at each end
rstrap_a a node_a sky130_fd_pr__res_generic_m1 w=2 l=4.8
xseries node_a node_b sky130_fd_pr__res_generic_po w={series_w} l={series_l}
rstrap_b node_b b sky130_fd_pr__res_generic_m1 w=2 l=4.8

* bypass, on in the reference state, strap about 0.4 ohm
xbypass a bypass attb vsw vss sw w={bypass_w} nf={bypass_nf}
rbypass bypass b sky130_fd_pr__res_generic_m1 w=2 l=6.4

* shunt legs, ground returns about 0.5 ohm
* the mim across each leg resistor cancels the phase lead of the bypass coff, and is in series with the leg coff when off
xshunt_a a leg_a sky130_fd_pr__res_generic_po w={shunt_w} l={shunt_l}
xphase_a a leg_a sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
xleg_a leg_a ground_a att vsw vss sw w={leg_w} nf={leg_nf}
rreturn_a ground_a vss sky130_fd_pr__res_generic_m1 w=2 l=7.9
xshunt_b b leg_b sky130_fd_pr__res_generic_po w={shunt_w} l={shunt_l}
xphase_b b leg_b sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
xleg_b leg_b ground_b att vsw vss sw w={leg_w} nf={leg_nf}
rreturn_b ground_b vss sky130_fd_pr__res_generic_m1 w=2 l=7.9

* wire load estimates
cwire_a a vss 4f
cwire_b b vss 4f
cwire_leg_a leg_a vss 1f
cwire_leg_b leg_b vss 1f

.ends pad_pi
