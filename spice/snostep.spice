.subckt snostep rfa rfb att0 att1 att2 att3 att4 att5 dir en trim0 trim1 trim2 trim3 vdd vss

* control and gate levels
xdrivers att0 att1 att2 att3 att4 att5 dir en a0 a1 a2 a3 a3b a4 a4b a5 a5b ai aib bo bob bi bib ao aob vsw vdd vss drivers

* attenuator core and bridge
xcore rfa rfb ain aout a0 a1 a2 a3 a3b a4 a4b a5 a5b ai aib bo bob bi bib ao aob vsw vss core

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
