constant-gm reference: current, start-up, power-down and supply ripple
.include ../spice/cgm_ref.spice

* fast ramp, 1 us
vdd_fast vdd_fast 0 pwl(0 0 1u {vdd})
xfast out_fast vdd_fast vdd_fast 0 cgm_ref
vfast load_fast out_fast 0
xload_fast load_fast load_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* slow ramp, 100 us
vdd_slow vdd_slow 0 pwl(0 0 100u {vdd})
xslow out_slow vdd_slow vdd_slow 0 cgm_ref
vslow load_slow out_slow 0
xload_slow load_slow load_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* en toggle: on at 20 us, off at 50 us, on again at 70 us
vdd_en vdd_en 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 20u 0 20.01u {vdd} 50u {vdd} 50.01u 0 70u 0 70.01u {vdd})
xen out_en en vdd_en 0 cgm_ref
ven_out load_en out_en 0
xload_en load_en load_en vdd_en vdd_en sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* 50 mvpp, 10 mhz ripple from 120 us
vdd_ripple dc_ripple 0 pwl(0 0 1u {vdd})
vripple vdd_ripple dc_ripple sin(0 25m 10meg 120u)
xripple out_ripple vdd_ripple vdd_ripple 0 cgm_ref
vrip_out load_ripple out_ripple 0
xload_ripple load_ripple load_ripple vdd_ripple vdd_ripple sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

.control
set num_threads=1
save i(vfast) i(vslow) i(ven_out) i(vrip_out) i(vdd_en) i(vdd_ripple)
tran 2n 130u 0 20n
let t = time

* settled current and ripple
meas tran iref avg i(vrip_out) from=110u to=120u
meas tran ion avg i(vdd_ripple) from=110u to=120u
meas tran rmax max i(vrip_out) from=125u to=130u
meas tran rmin min i(vrip_out) from=125u to=130u
meas tran ravg avg i(vrip_out) from=125u to=130u
meas tran ioff avg i(vdd_en) from=15u to=19u

* ready time: last sample outside the 2 % band after the supply or en reaches its level
meas tran final_fast avg i(vfast) from=110u to=120u
let out_fast = abs(i(vfast) - final_fast) gt 0.02*abs(final_fast)
let ready_fast = vecmax(out_fast*t) - 1u
meas tran final_slow avg i(vslow) from=120u to=130u
let out_slow = abs(i(vslow) - final_slow) gt 0.02*abs(final_slow)
let ready_slow = vecmax(out_slow*t) - 100u
meas tran final_en avg i(ven_out) from=45u to=50u
let out_en = (abs(i(ven_out) - final_en) gt 0.02*abs(final_en)) * (t lt 50u)
let ready_en = vecmax(out_en*t) - 20u
meas tran final_reen avg i(ven_out) from=120u to=130u
let out_reen = abs(i(ven_out) - final_reen) gt 0.02*abs(final_reen)
let ready_reen = vecmax(out_reen*t) - 70u

let iref_ua = 1e6*iref
let supply_ua = -1e6*ion
let off_ua = -1e6*ioff
let iref_ripple_pct = 100*(rmax - rmin)/2/ravg
let ready_fast_us = 1e6*(ready_fast gt 0)*ready_fast + 0
let ready_slow_us = 1e6*(ready_slow gt 0)*ready_slow + 0
let ready_en_us = 1e6*(ready_en gt 0)*ready_en + 0
let ready_reen_us = 1e6*(ready_reen gt 0)*ready_reen + 0
echo "iref_ua = $&iref_ua"
echo "supply_ua = $&supply_ua"
echo "off_ua = $&off_ua"

* a reference that never started has no band to settle into, so its ready times are left unprinted
if iref gt 1u
  echo "iref_ripple_pct = $&iref_ripple_pct"
end
if final_fast gt 1u
  echo "ready_fast_us = $&ready_fast_us"
end
if final_slow gt 1u
  echo "ready_slow_us = $&ready_slow_us"
end
if final_en gt 1u
  echo "ready_en_us = $&ready_en_us"
end
if final_reen gt 1u
  echo "ready_reen_us = $&ready_reen_us"
end
.endc
.end
