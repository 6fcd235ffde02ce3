drivers: logic levels, vsw and vleg dips on a full code step and vsw ripple
.include ../build/logic/ctrl.spice
.include ../spice/drivers.spice
.include ../spice/leg_servo.spice

* 50 mvpp, 10 mhz ripple on vdd from 30 us
vdd vdd_dc 0 {vdd}
vripple vdd vdd_dc sin(0 25m 10meg 30u)

* nine input states of 2 us, the first two steps toggle every bit
ven en 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
vdir dir 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0 16u 0 16.001u {vdd})
vatt0 att0 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 14u 0 14.001u {vdd})
vatt1 att1 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0 16u 0 16.001u {vdd})
vatt2 att2 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 14u 0 14.001u {vdd})
vatt3 att3 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0 16u 0 16.001u {vdd})
vatt4 att4 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 14u 0 14.001u {vdd})
vatt5 att5 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0 12u 0 12.001u {vdd} 14u {vdd} 14.001u 0 16u 0 16.001u {vdd})

xctrl att0 att1 att2 att3 att4 att5 dir en a0_n a1_n a2_n a3_n a3b_n a4_n a4b_n a5_n a5b_n fwd_n fwdb_n rev_n revb_n vdd 0 ctrl
xservo vleg vdd 0 leg_servo
xdut a0_n a1_n a2_n a3_n a3b_n a4_n a4b_n a5_n a5b_n fwd_n fwdb_n rev_n revb_n a0 a1 a2 a3 a3b a4 a4b a5 a5b fwd fwdb rev revb vsw vleg vdd 0 drivers

* switch-cell gate loads, two on each arm line
rg_a0 a0 g_a0 20k
cg_a0 g_a0 0 0.3p
rg_a1 a1 g_a1 20k
cg_a1 g_a1 0 0.3p
rg_a2 a2 g_a2 20k
cg_a2 g_a2 0 0.3p
rg_a3 a3 g_a3 20k
cg_a3 g_a3 0 0.3p
rg_a3b a3b g_a3b 20k
cg_a3b g_a3b 0 0.3p
rg_a4 a4 g_a4 20k
cg_a4 g_a4 0 0.3p
rg_a4b a4b g_a4b 20k
cg_a4b g_a4b 0 0.3p
rg_a5 a5 g_a5 20k
cg_a5 g_a5 0 0.3p
rg_a5b a5b g_a5b 20k
cg_a5b g_a5b 0 0.3p
rg_fwd fwd g_fwd 20k
rg_fwd_2 fwd g_fwd_2 20k
cg_fwd g_fwd 0 0.3p
cg_fwd_2 g_fwd_2 0 0.3p
rg_fwdb fwdb g_fwdb 20k
rg_fwdb_2 fwdb g_fwdb_2 20k
cg_fwdb g_fwdb 0 0.3p
cg_fwdb_2 g_fwdb_2 0 0.3p
rg_rev rev g_rev 20k
rg_rev_2 rev g_rev_2 20k
cg_rev g_rev 0 0.3p
cg_rev_2 g_rev_2 0 0.3p
rg_revb revb g_revb 20k
rg_revb_2 revb g_revb_2 20k
cg_revb g_revb 0 0.3p
cg_revb_2 g_revb_2 0 0.3p

.control
set num_threads=1
save v(vsw) v(vleg) v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_a3b) v(g_a4) v(g_a4b) v(g_a5) v(g_a5b) v(g_fwd) v(g_fwdb) v(g_rev) v(g_revb)
tran 1n 38u 0 10n

* vsw level, dip and ripple
meas tran vsw_dc avg v(vsw) from=1u to=1.9u
meas tran vsw_low min v(vsw) from=2u to=18u
meas tran ripple_max max v(vsw) from=36u to=38u
meas tran ripple_min min v(vsw) from=36u to=38u
let vsw_v = vsw_dc
let vsw_ripple_mv = 1000*(ripple_max - ripple_min)
let vsw_dip_pct = 100*(vsw_dc - vsw_low)/vsw_dc
meas tran vleg_dc avg v(vleg) from=1u to=1.9u
meas tran vleg_low min v(vleg) from=2u to=18u
let vleg_v = vleg_dc
let vleg_dip_pct = 100*(vleg_dc - vleg_low)/vleg_dc

* levels 1 us after each step, within 10 % of the rails, vleg for the shunt-leg lines
compose expect_a0 values 0 1 0 1 0 1 1 1 1
compose expect_a1 values 0 1 0 0 1 1 1 1 1
compose expect_a2 values 0 1 0 1 0 1 1 1 1
compose expect_a3 values 0 1 0 0 1 1 1 1 1
compose expect_a3b values 1 0 1 1 0 0 0 0 0
compose expect_a4 values 0 1 0 1 0 1 1 1 1
compose expect_a4b values 1 0 1 0 1 0 0 0 0
compose expect_a5 values 0 1 0 0 1 1 1 1 1
compose expect_a5b values 1 0 1 1 0 0 0 0 0
compose expect_fwd values 1 0 1 0 1 0 0 0 0
compose expect_fwdb values 0 1 0 1 0 1 1 1 1
compose expect_rev values 0 1 0 1 0 0 0 0 0
compose expect_revb values 1 0 1 0 1 1 1 1 1
let rail_a0 = vleg_dc
let rail_a1 = vleg_dc
let rail_a2 = vleg_dc
let rail_a3 = vleg_dc
let rail_a4 = vleg_dc
let rail_a5 = vleg_dc
let rail_a3b = vsw_dc
let rail_a4b = vsw_dc
let rail_a5b = vsw_dc
let rail_fwd = vsw_dc
let rail_fwdb = vsw_dc
let rail_rev = vsw_dc
let rail_revb = vsw_dc
let errors = 0
foreach out a0 a1 a2 a3 a3b a4 a4b a5 a5b fwd fwdb rev revb
  let row = expect_$out
  let state = 0
  repeat 9
    let check = (2*state + 1)*1u
    let before = time lt check
    let level = v(g_$out)[length(before)*mean(before)]
    let wanted = row[state]
    let high = level gt 0.9*rail_$out
    let low = level lt 0.1*rail_$out
    let errors = errors + (wanted*(1 - high) + (1 - wanted)*(1 - low))
    let state = state + 1
  end
end

echo "vsw_v = $&vsw_v"
echo "vsw_ripple_mv = $&vsw_ripple_mv"
echo "vsw_dip_pct = $&vsw_dip_pct"
echo "vleg_v = $&vleg_v"
echo "vleg_dip_pct = $&vleg_dip_pct"
echo "errors = $&errors"
.endc
.end
