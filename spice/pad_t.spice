.subckt pad_t a b att vsw vss series_w=5 series_l=24 shunt_w=4 shunt_l=16 shunt_r=9.212 cap_w=8 cap_l=8 switch_w=30 switch_nf=6

* poly leg carries both contact heads in r, 2*152 ohm over the licons of three rows
* estimated poly load, 0.106 fF/um2 and 0.05 fF/um over the body and two 1.18 um heads
.param shunt_load = {0.106e-15*shunt_w*(shunt_l+2.36) + 0.1e-15*(shunt_w+shunt_l+2.36)}
* estimated met1 load over field, 0.026 fF/um2 and 0.04 fF/um of edge
.param series_load = {0.026e-15*series_w*series_l + 0.08e-15*series_l}

* series elements, met1 from the pad's edge to the centre node
* metal, not poly, because a poly bar near 1 ohm is mostly contact head
rseries_a a centre sky130_fd_pr__res_generic_m1 w={series_w} l={series_l}
rseries_b centre b sky130_fd_pr__res_generic_m1 w={series_w} l={series_l}

* shunt leg, ground return about 0.5 ohm
* the mim across the leg resistor cancels the phase lead of the step and is in series with coff when off
xshunt centre leg sky130_fd_pr__res_generic_po w={shunt_w} l={shunt_l} r={shunt_r}
xphase centre leg sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
xswitch leg ground att vsw vss sw w={switch_w} nf={switch_nf}
rreturn ground vss sky130_fd_pr__res_generic_m1 w=2 l=7.9

* wire and poly load estimates
cwire_a a vss {3e-15 + series_load/2}
cwire_b b vss {3e-15 + series_load/2}
cwire_centre centre vss {3e-15 + series_load + shunt_load/2}
cwire_leg leg vss {1e-15 + shunt_load/2}

.ends pad_t
