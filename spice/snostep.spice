.subckt snostep rfa rfb att0 att1 att2 att3 att4 att5 dir en trim0 trim1 trim2 trim3 vdd vss

* control logic on vdd, gate levels on vsw and vleg
xctrl att0 att1 att2 att3 att4 att5 dir en a0_n a1_n a2_n a3_n a3b_n a4_n a4b_n a5_n a5b_n fwd_n fwdb_n rev_n revb_n vdd vss ctrl
xservo vleg vdd vss leg_servo
xdrivers a0_n a1_n a2_n a3_n a3b_n a4_n a4b_n a5_n a5b_n fwd_n fwdb_n rev_n revb_n a0 a1 a2 a3 a3b a4 a4b a5 a5b fwd fwdb rev revb vsw vleg vdd vss drivers

* port match, outside the drawn core
xport_a rfa core_a vss port
xport_b rfb core_b vss port

* attenuator core and bridge
xcore core_a core_b ain aout a0 a1 a2 a3 a3b a4 a4b a5 a5b fwd fwdb fwd fwdb rev revb rev revb vsw vss core

* gain stage
xamp ain aout ibias vdd vss amp

* bias chain
xref iref en vdd vss cgm_ref
xdac iref ibias trim0 trim1 trim2 trim3 vdd vss trim_dac

* wire load estimates, 0.15 fF/um of 2 um metal
cain ain vss 15f
caout aout vss 15f
crfa rfa vss 12f
crfb rfb vss 12f
.ends snostep
