leg servo: pad switch on-resistance, loop margin, supply ripple, start-up and leg step

.param ripple=1
vvdd vdd 0 dc {vdd} ac {ripple} pwl(0 0 0.1u 0 1.1u {vdd})
vservo vdd servo_vdd dc 0
xservo vleg servo_vdd 0 leg_servo

* loop gain
* loop gain is vleg's impedance with the first stage held at ac ground over its closed-loop impedance, less one;
* ckill reaches the inner net by its flattened name, and at 1 f it leaves the operating point alone
.param kill=1e-21
iloop 0 vleg dc 0 ac {1-ripple}
ckill xservo.first 0 {kill}

* pad-like switch and poly bar, each fed 10 ua at 0 v dc
xdrive_p drive_gate 0 vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_n drive_gate 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrgate drive_gate gate 0 sky130_fd_pr__res_high_po w=0.69 l=40
xswitch drain gate 0 body sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=0.725 pd=5.29 as=0.7975 ps=5.819
xrbody body 0 0 sky130_fd_pr__res_high_po w=0.69 l=40
iswitch 0 drain dc 10u
xbar bar 0 sky130_fd_pr__res_generic_po w=5 l=5 r=0
ibar 0 bar dc 10u

* the core's shunt-leg drivers on vleg, which en low turns on at 40 us
venable enable 0 dc 0 pwl(0 0 0.1u 0 1.1u {vdd} 40u {vdd} 40.002u 0)
xline_a5_p line_a5 enable vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xline_a5_n line_a5 enable 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xline_a4_p line_a4 enable vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xline_a4_n line_a4 enable 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xline_a3_p line_a3 enable vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xline_a3_n line_a3 enable 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xline_a2_p line_a2 enable vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xline_a2_n line_a2 enable 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xline_a1_p line_a1 enable vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xline_a1_n line_a1 enable 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xline_a0_p line_a0 enable vleg vleg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xline_a0_n line_a0 enable 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 485 um of legs: pad16 2 x 100 um, pad8 2 x 60, pad4 2 x 30, pad2 60, pad1 30, pad0.5 15
xgate16a line_a5 gate16a 0 sky130_fd_pr__res_high_po w=0.69 l=40
xleg16a 0 gate16a 0 body16a sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=0.725 pd=5.29 as=0.7975 ps=5.819
xbody16a body16a 0 0 sky130_fd_pr__res_high_po w=0.69 l=40
xgate16b line_a5 gate16b 0 sky130_fd_pr__res_high_po w=0.69 l=40
xleg16b 0 gate16b 0 body16b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=0.725 pd=5.29 as=0.7975 ps=5.819
xbody16b body16b 0 0 sky130_fd_pr__res_high_po w=0.69 l=40
xgate8a line_a4 gate8a 0 sky130_fd_pr__res_high_po w=0.69 l=40
xleg8a 0 gate8a 0 body8a sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 ad=0.725 pd=5.29 as=0.7975 ps=5.819
xbody8a body8a 0 0 sky130_fd_pr__res_high_po w=0.69 l=40
xgate8b line_a4 gate8b 0 sky130_fd_pr__res_high_po w=0.69 l=40
xleg8b 0 gate8b 0 body8b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 ad=0.725 pd=5.29 as=0.7975 ps=5.819
xbody8b body8b 0 0 sky130_fd_pr__res_high_po w=0.69 l=40
xgate4a line_a3 gate4a 0 sky130_fd_pr__res_high_po w=0.69 l=40
xleg4a 0 gate4a 0 body4a sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=6 ad=0.725 pd=5.29 as=0.7975 ps=5.819
xbody4a body4a 0 0 sky130_fd_pr__res_high_po w=0.69 l=40
xgate4b line_a3 gate4b 0 sky130_fd_pr__res_high_po w=0.69 l=40
xleg4b 0 gate4b 0 body4b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=6 ad=0.725 pd=5.29 as=0.7975 ps=5.819
xbody4b body4b 0 0 sky130_fd_pr__res_high_po w=0.69 l=40
xgate2 line_a2 gate2 0 sky130_fd_pr__res_high_po w=0.69 l=40
xleg2 0 gate2 0 body2 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 ad=0.725 pd=5.29 as=0.7975 ps=5.819
xbody2 body2 0 0 sky130_fd_pr__res_high_po w=0.69 l=40
xgate1 line_a1 gate1 0 sky130_fd_pr__res_high_po w=0.69 l=40
xleg1 0 gate1 0 body1 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=6 ad=0.725 pd=5.29 as=0.7975 ps=5.819
xbody1 body1 0 0 sky130_fd_pr__res_high_po w=0.69 l=40
xgate05 line_a0 gate05 0 sky130_fd_pr__res_high_po w=0.69 l=40
xleg05 0 gate05 0 body05 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 ad=0.725 pd=5.29 as=0.7975 ps=5.819
xbody05 body05 0 0 sky130_fd_pr__res_high_po w=0.69 l=40

.control
set num_threads=1
save v(vleg) i(vservo) v(drain) v(bar) v(xservo.sense) v(xservo.reference)

* operating point
op
let ron = v(drain)/10u
let ratio = v(drain)/v(bar)
let vleg = v(vleg)
let current = i(vservo)*1e6
echo "leg_ron_ohm = $&ron"
echo "leg_ratio = $&ratio"
echo "vleg_v = $&vleg"
echo "servo_ua = $&current"

* supply ripple
ac lin 1 10meg 10meg
let ripple_db = db(v(vleg))
echo "vleg_ripple_db = $&ripple_db"

* loop, closed and with the first stage held
alterparam ripple=0
reset
ac dec 20 1 1g
let closed = v(vleg)
alterparam kill=1
reset
ac dec 20 1 1g
let loop = v(vleg)/ac2.closed-1
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_dc = loop_db[0]
let feedback = (v(xservo.sense)-v(xservo.reference))/v(vleg)
let gain_db = loop_dc-db(feedback[0])
echo "servo_loop_db = $&loop_dc"
echo "servo_gain_db = $&gain_db"
meas ac servo_unity_hz when loop_db=0
meas ac servo_lag_deg find loop_deg at=$&servo_unity_hz
let margin = 180+servo_lag_deg
echo "servo_margin_deg = $&margin"

* start-up from every node at 0, then the leg step
destroy all
alterparam kill=1e-21
reset
tran 10n 44u 0 10n uic
meas tran vleg_settled_v find v(vleg) at=39.9u
meas tran vleg_peak_v max v(vleg) from=0 to=39.9u
let outside = time*(abs(v(vleg)-vleg_settled_v) gt 0.01*vleg_settled_v)
meas tran vleg_outside_s max outside from=0 to=39.9u
meas tran vleg_low_v min v(vleg) from=40u to=44u
let recovered = vleg_settled_v-1m
meas tran vleg_back_s when v(vleg)=$&recovered cross=last
let startup_us = (vleg_outside_s-1.1u)*1e6
let overshoot_mv = (vleg_peak_v-vleg_settled_v)*1000
let dip_mv = (vleg_settled_v-vleg_low_v)*1000
let restore_us = (vleg_back_s-40u)*1e6
echo "vleg_startup_us = $&startup_us"
echo "vleg_overshoot_mv = $&overshoot_mv"
echo "vleg_dip_mv = $&dip_mv"
echo "vleg_restore_us = $&restore_us"
.endc
.end
