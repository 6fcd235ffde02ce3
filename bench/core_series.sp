core alone: reference-state series resistance from rfa to ain at dc, forward direction

* att 0 with the bypasses on, arms ai and bo on, bi and ao off
vvdd high 0 dc {vdd}
vvsw vsw 0 dc {vdd}
vlow low 0 dc 0

* 1 ma into rfa, ain held at 0 v so that its source carries exactly the path current
iin 0 rfa dc 1m
vain ain 0 dc 0

xcore rfa rfb ain aout low low low low high low high low high high low high low low high low high vsw 0 core

.control
op
let series_ohm = v(rfa) / i(vain)
echo "series_ohm = $&series_ohm"
.endc
.end
