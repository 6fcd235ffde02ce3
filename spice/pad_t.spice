.subckt pad_t a b att vsw vss series_w=40 series_l=0.5 series_r=0.866 shunt_w=4 shunt_l=16 shunt_r=9.212 cap_w=8 cap_l=8 switch_w=30 switch_nf=6

* poly bars carry both contact heads in r, 2*152 ohm over the licons of three rows

* series bars, straps 0.2 ohm each with li1 and mcon
* near the contact floor, well below the matched-tee value, because they stay in the reference path
rstrap_a a node_a sky130_fd_pr__res_generic_m1 w=2 l=3.2
xseries_a node_a centre sky130_fd_pr__res_generic_po w={series_w} l={series_l} r={series_r}
xseries_b centre node_b sky130_fd_pr__res_generic_po w={series_w} l={series_l} r={series_r}
rstrap_b node_b b sky130_fd_pr__res_generic_m1 w=2 l=3.2

* shunt leg, ground return about 0.5 ohm
* the mim across the leg resistor cancels the phase lead of the step and is in series with coff when off
xshunt centre leg sky130_fd_pr__res_generic_po w={shunt_w} l={shunt_l} r={shunt_r}
xphase centre leg sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
xswitch leg ground att vsw vss sw w={switch_w} nf={switch_nf}
rreturn ground vss sky130_fd_pr__res_generic_m1 w=2 l=7.9

.ends pad_t
