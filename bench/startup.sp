start-up from supply ramps and from EN

* the bias chain and gain stage of spice/snostep.spice, with an ammeter in the amplifier's supply
xref iref en vdd 0 cgm_ref
xdac iref ibias trim0 trim1 trim2 trim3 vdd 0 trim_dac
vamp vdd vddamp dc 0
xamp ain aout ibias vddamp 0 amp
rain ain 0 50
raout aout 0 50

* supply ramp, then EN low for 5 us and high again
.param ramp=1u
.param level={1.1u+ramp}
vvdd vdd 0 pwl(0 0 0.1u 0 {level} {vdd})
ven endrive 0 pwl(0 0 0.1u 0 {level} {vdd} {level+20u} {vdd} {level+20.001u} 0 {level+25u} 0 {level+25.001u} {vdd})
ren endrive en 1k

* trim code 8
vtrim3 trim3drive 0 pwl(0 0 0.1u 0 {level} {vdd})
rtrim3 trim3drive trim3 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k

.control
set num_threads=1
save v(vdd) v(en) i(vamp)
tran 10n 42u 0 20n
wrdata startup_fast.txt v(vdd) v(en) i(vamp)
destroy all
alterparam ramp=100u
reset
tran 10n 141u 0 50n
wrdata startup_slow.txt v(vdd) v(en) i(vamp)
.endc
.end
