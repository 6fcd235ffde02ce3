.subckt trim_dac iin iout t0 t1 t2 t3 vdd vss base=16

* input, low-voltage cascode
xmin ain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ eight units of 20 um by 1 um, 36 ua each at tt
xcin pgate iin ain vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
xrd pgate iin vss sky130_fd_pr__res_high_po w=5.73 l=8.8

* temperature slope
* xrshape takes vsg/r from the input. vsg falls hot, so the mirrored current rises faster than the
* reference current, and the amplifier gain makes up the switches' loss drift.
xrshape vdd pgate vss sky130_fd_pr__res_high_po w=1.41 l=32.5

* supply slope
* xmsupply injects (vdd - vsg)/r into the input, so the output falls about 3 % from 1.62 to 1.98 v.
* This cancels the gain that the switch gate level and the amplifier drain add with vdd.
xmsense nsense nsense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsupply nsense vss vss sky130_fd_pr__res_high_po w=1.41 l=347
* the slope is filtered to 200 khz so that it does not add the 10 mhz ripple of vdd to the bias
xrfilter nsense nfilter vss sky130_fd_pr__res_high_po w=0.35 l=108
xcfilter nfilter vdd sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xmsupply pgate nfilter vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* base branch, always on
xmbase abase pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={20*base} l=1 nf={base} ad={floor((base+1)/2)*5.8} as={(floor(base/2)+1)*5.8} pd={floor((base+1)/2)*40.58} ps={(floor(base/2)+1)*40.58}
xcbase cbase iin abase vdd sky130_fd_pr__pfet_01v8_lvt w={20*base} l=1 nf={base} ad={floor((base+1)/2)*5.8} as={(floor(base/2)+1)*5.8} pd={floor((base+1)/2)*40.58} ps={(floor(base/2)+1)*40.58}
xsbase iout vss cbase vdd sky130_fd_pr__pfet_01v8_lvt w={2*base} l=0.35 nf={base} ad={floor((base+1)/2)*0.58} as={(floor(base/2)+1)*0.58} pd={floor((base+1)/2)*4.58} ps={(floor(base/2)+1)*4.58}

* binary branches
xm0 a0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc0 c0 iin a0 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0 iout tb0 c0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 a1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xc1 c1 iin a1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xs1 iout tb1 c1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2 a2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
xc2 c2 iin a2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
xs2 iout tb2 c2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm3 a3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
xc3 c3 iin a3 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
xs3 iout tb3 c3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* bit inverters
xinv0_p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0_n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate decoupling to vdd
xcpg pgate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpc iin vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire load estimates
cwpgate pgate vss 20f
cwpcas iin vss 20f
cwiout iout vss 20f
.ends
