pad chain and bridge: reference series resistance, bit steps and phases, arm loss and isolation
.include ../spice/pad_t.spice
.include ../spice/pad_pi.spice
.include ../spice/arm.spice
.include ../spice/core.spice
.include ../spice/leg_servo.spice

* the switch cell of spice/sw.spice with the tub junctions that its leaf schematic leaves to the extraction
* keep the bias resistors near 19 kohm: near 90 kohm the pw2dn model, whose series resistance is picoohms,
* makes the matrix ill-conditioned and the operating point puts a false 0.5 v on the p-well
.subckt sw d s g vsw vss w=100 nf=20 gate_res_l=40 body_res_l=40 well_res_l=40
.param finger = {w/nf}
.param diffusion = 0.29
xm d gate s well sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf={nf}
+ ad={floor((nf+1)/2)*finger*diffusion} as={floor((nf+2)/2)*finger*diffusion}
+ pd={2*floor((nf+1)/2)*(finger+diffusion)} ps={2*floor((nf+2)/2)*(finger+diffusion)}
xrgate g gate vss sky130_fd_pr__res_high_po w=0.69 l={gate_res_l}
xrbody well vss vss sky130_fd_pr__res_high_po w=0.69 l={body_res_l}
xrwell tub vsw vss sky130_fd_pr__res_high_po w=0.69 l={well_res_l}

* p-well inside the n-well ring and deep n-well 1.03 um beyond it, as layout/core.py draws them
.param well_x = {finger+3.28}
.param well_y = {nf*0.44+3.67}
.param grow = 1.03
xdwell well tub sky130_fd_pr__model__parasitic__diode_pw2dn area={well_x*well_y} perim={2*(well_x+well_y)}
xdtub vss tub sky130_fd_pr__model__parasitic__diode_ps2dn area={(well_x+2*grow)*(well_y+2*grow)} perim={2*(well_x+well_y+4*grow)}
.ends sw

vsw vsw 0 dc {vdd}
vhigh high 0 dc {vdd}

* shunt legs on at vleg
vservo servo 0 dc {vdd}
xservo vleg servo 0 leg_servo

* attenuation bits, stepped by alter
va0 a0 0 dc 0
va1 a1 0 dc 0
va2 a2 0 dc 0
va3 a3 0 dc 0
va3b a3b 0 dc {vdd}
va4 a4 0 dc 0
va4b a4b 0 dc {vdd}
va5 a5 0 dc 0
va5b a5b 0 dc {vdd}

* forward direction, ai and bo closed, amplifier ports terminated
vsrc src 0 dc 0 ac 2
rsrc src rfa 50
rain ain 0 50
raout aout 0 40
rrfb rfb 0 50
xcore rfa rfb ain aout a0 a1 a2 a3 a3b a4 a4b a5 a5b high 0 high 0 0 high 0 high vsw 0 core

* series resistance at dc: 100 ua into rfa, ain held at 0 v
* legs and open arms carry no dc, so only the bleed at rfa is in parallel, and it is excluded
idc 0 dc_rfa dc 100u
vdc_ain dc_ain 0 dc 0
rdc_aout dc_aout 0 40
rdc_rfb dc_rfb 0 50
xdc dc_rfa dc_rfb dc_ain dc_aout a0 a1 a2 a3 a3b a4 a4b a5 a5b high 0 high 0 0 high 0 high vsw 0 core

* one arm alone between 50 ohm ports, closed and open
varm_on arm_on_src 0 dc 0 ac 2
rarm_on_src arm_on_src arm_on_a 50
rarm_on_load arm_on_b 0 50
xarm_on arm_on_a arm_on_b high 0 vsw 0 arm
varm_off arm_off_src 0 dc 0 ac 2
rarm_off_src arm_off_src arm_off_a 50
rarm_off_load arm_off_b 0 50
xarm_off arm_off_a arm_off_b 0 high vsw 0 arm

* off capacitance of one arm switch
xcoff coff_d coff_s 0 vsw 0 sw w=250 nf=50
vcoff_d coff_d 0 dc 0 ac 1
vcoff_s coff_s 0 dc 0

.control
set num_threads=1

op
let series_ohm = v(dc_rfa)/i(vdc_ain)
let level = v(high)
set level = "$&level"
let legs = v(vleg)
set legs = "$&legs"
print series_ohm

* reference state
ac lin 1 2.4e9 2.4e9
let loss_ref_db = -db(v(xcore.mid))
let arm_loss_db = -db(v(arm_on_b))
let arm_iso_db = -db(v(arm_off_b))
let coff_ff = imag(i(vcoff_s))/(2*pi*2.4e9)*1e15
print loss_ref_db arm_loss_db arm_iso_db coff_ff
let ref_db = db(v(ain))
let ref_re = real(v(ain))
let ref_im = imag(v(ain))
set ref_db = "$&ref_db"
set ref_re = "$&ref_re"
set ref_im = "$&ref_im"

* one bit at a time
alter va0 dc = $legs
ac lin 1 2.4e9 2.4e9
let step_b0_db = $ref_db - db(v(ain))
let phase_b0_deg = 180/pi*ph(v(ain)/($ref_re + j($ref_im)))
print step_b0_db phase_b0_deg
alter va0 dc = 0

alter va1 dc = $legs
ac lin 1 2.4e9 2.4e9
let step_b1_db = $ref_db - db(v(ain))
let phase_b1_deg = 180/pi*ph(v(ain)/($ref_re + j($ref_im)))
print step_b1_db phase_b1_deg
alter va1 dc = 0

alter va2 dc = $legs
ac lin 1 2.4e9 2.4e9
let step_b2_db = $ref_db - db(v(ain))
let phase_b2_deg = 180/pi*ph(v(ain)/($ref_re + j($ref_im)))
print step_b2_db phase_b2_deg
alter va2 dc = 0

alter va3 dc = $legs
alter va3b dc = 0
ac lin 1 2.4e9 2.4e9
let step_b3_db = $ref_db - db(v(ain))
let phase_b3_deg = 180/pi*ph(v(ain)/($ref_re + j($ref_im)))
print step_b3_db phase_b3_deg
alter va3 dc = 0
alter va3b dc = $level

alter va4 dc = $legs
alter va4b dc = 0
ac lin 1 2.4e9 2.4e9
let step_b4_db = $ref_db - db(v(ain))
let phase_b4_deg = 180/pi*ph(v(ain)/($ref_re + j($ref_im)))
print step_b4_db phase_b4_deg
alter va4 dc = 0
alter va4b dc = $level

alter va5 dc = $legs
alter va5b dc = 0
ac lin 1 2.4e9 2.4e9
let step_b5_db = $ref_db - db(v(ain))
let phase_b5_deg = 180/pi*ph(v(ain)/($ref_re + j($ref_im)))
print step_b5_db phase_b5_deg
.endc
.end
