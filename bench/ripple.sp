supply ripple sidebands
.include spice/snostep.spice

* 50 mVpp at 10 MHz on the supply
vvdd vdd 0 dc {vdd} sin({vdd} 25m 10meg 0 0 0)

* enabled, reference state, nominal code 8
vlow low 0 dc 0
ratt0 low att0 1k
ratt1 low att1 1k
ratt2 low att2 1k
ratt3 low att3 1k
ratt4 low att4 1k
ratt5 low att5 1k
vdir dirdrive 0 dc {reverse*vdd}
rdir dirdrive dir 1k
vhigh high 0 dc {vdd}
ren high en 1k
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 low trim2 1k
rtrim3 high trim3 1k

* -20 dBm carrier into the input port, 50 ohm ports
.param reverse=0
vsa sa 0 dc 0 sin(0 {63.2m*(1-reverse)} 2.4g 0 0 0)
rsa sa rfa 50
vsb sb 0 dc 0 sin(0 {63.2m*reverse} 2.4g 0 0 0)
rsb sb rfb 50
xdut rfa rfb att0 att1 att2 att3 att4 att5 dir en trim0 trim1 trim2 trim3 vdd 0 snostep

.control
set num_threads=1
save v(rfa) v(rfb)
tran 10p 300n 95n 10p
wrdata ripple_fwd.txt v(rfb)
destroy all
alterparam reverse=1
reset
tran 10p 300n 95n 10p
wrdata ripple_rev.txt v(rfa)
.endc
.end
