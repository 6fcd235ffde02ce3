power at the highest trim code
.include spice/snostep.spice

vvdd vdd 0 dc {vdd}

* enabled, reference state, code 15
vatt att 0 dc 0
ratt0 att att0 1k
ratt1 att att1 1k
ratt2 att att2 1k
ratt3 att att3 1k
ratt4 att att4 1k
ratt5 att att5 1k
rdir att dir 1k
ven high 0 dc {vdd}
ren high en 1k
rtrim0 high trim0 1k
rtrim1 high trim1 1k
rtrim2 high trim2 1k
rtrim3 high trim3 1k

rla rfa 0 50
rlb rfb 0 50
xdut rfa rfb att0 att1 att2 att3 att4 att5 dir en trim0 trim1 trim2 trim3 vdd 0 snostep

.control
set num_threads=1
save v(vdd) i(vvdd)
tran 10n 6u
let supply = -v(vdd)*i(vvdd)
meas tran early_w avg supply from=2u to=4u
meas tran supply_w avg supply from=4u to=6u
let early_mw = early_w*1000
let total_mw = supply_w*1000
echo "total_2u_to_4u_mw = $&early_mw"
let supply_ma = -mean(i(vvdd))*1000
echo "total_mw = $&total_mw"
.endc
.end
