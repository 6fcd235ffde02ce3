snostep amplifier, trim dac and reference, 2.4 ghz small signal, compression, noise, stability and headroom
.include ../spice/amp.spice
.include ../spice/trim_dac.spice
.include ../spice/cgm_ref.spice

vsup vdd 0 {vdd}

* a reference for each copy, as in the macro
xref0 iin0 vdd vdd 0 cgm_ref
xref1 iin1 vdd vdd 0 cgm_ref
xref2 iin2 vdd vdd 0 cgm_ref

* trim code, 8 to start
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}

* amplifier in 50 ohm
vamp vdd vdd0 0
xdac0 iin0 ib0 t0 t1 t2 t3 vdd 0 trim_dac
xamp0 ain0 aout0 ib0 vdd0 0 amp
v1 ain0 0 dc 0 ac 1 sin(0 1m 2.4g) portnum 1 z0 50
v2 aout0 0 dc 0 ac 0 portnum 2 z0 50

* forward embedding: attenuator and one arm ahead, one arm behind, port bleeds
xdac1 iin1 ib1 t0 t1 t2 t3 vdd 0 trim_dac
xamp1 ain1 aout1 ib1 vdd 0 amp
v3 rfa1 0 dc 0 ac 0 portnum 3 z0 50
rbleeda1 rfa1 0 2k
carma1 rfa1 0 75f
rarma1 rfa1 ain1 20
carmb1 ain1 0 75f
carmc1 aout1 0 50f
rarmd1 aout1 rfb1 5
carme1 rfb1 0 50f
rbleedb1 rfb1 0 2k
v4 rfb1 0 dc 0 ac 0 portnum 4 z0 50

* reverse embedding
xdac2 iin2 ib2 t0 t1 t2 t3 vdd 0 trim_dac
xamp2 ain2 aout2 ib2 vdd 0 amp
v5 rfb2 0 dc 0 ac 0 portnum 5 z0 50
rbleedb2 rfb2 0 2k
carma2 rfb2 0 50f
rarma2 rfb2 ain2 5
carmb2 ain2 0 50f
carmc2 aout2 0 75f
rarmd2 aout2 rfa2 20
carme2 rfa2 0 75f
rbleeda2 rfa2 0 2k
v6 rfa2 0 dc 0 ac 0 portnum 6 z0 50

.control
set num_threads=1
op
setplot const
let vhi = op1.v(vdd)

* bias at the nominal code
setplot op1
let amp_ma = i(vamp)*1000
let drain_drop_v = v(vdd0) - v(xamp0.d)
print amp_ma drain_drop_v

* small signal at 2.4 ghz
sp lin 1 2.4g 2.4g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s22_db = db(s_2_2)
let zin_ohm = real(50*(1+s_1_1)/(1-s_1_1))
let zout_ohm = real(50*(1+s_2_2)/(1-s_2_2))
let rlv = vector(4)
let rlv[0] = -db(s_3_3)
let rlv[1] = -db(s_4_4)
let rlv[2] = -db(s_5_5)
let rlv[3] = -db(s_6_6)
let return_loss_db = vecmin(rlv)
print s21_db s11_db s22_db zin_ohm zout_ohm return_loss_db

* noise figure, the port resistance being noiseless
noise v(aout0) v1 lin 1 2.4g 2.4g
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db

* output compression, 2.4 ghz power sweep
* Each level is held for 125 ns because the gate bias settles under drive with about 22 ns
* (schematic, reverse transient at ss_cold, code 8), and 20 ps steps read too much compression.
setplot const
let pin = vector(11)
let pin[0] = -30
let pin[1] = -20
let pin[2] = -14
let pin[3] = -11
let pin[4] = -9
let pin[5] = -7
let pin[6] = -5
let pin[7] = -3
let pin[8] = -1
let pin[9] = 1
let pin[10] = 3
let pout = vector(11)
let k = 0
repeat 11
  let drive = sqrt(8*50*1e-3*10^(pin[k]/10))
  alter @v1[sin] = [ 0 $&drive 2.4g ]
  tran 10p 125n 120.8333333n 10p
  linearize v(aout0)
  let phase = 2*pi*2.4g*time
  let inphase = mean(v(aout0)*cos(phase))
  let quadrature = mean(v(aout0)*sin(phase))
  let pout[k] = 10*log10(2*(inphase^2 + quadrature^2)/50/1e-3)
  let k = k + 1
end
setplot const
let gain = pout - pin
let op1db_dbm = 0
let k = 1
repeat 10
  if op1db_dbm = 0
    if gain[k] < gain[0] - 1
      let below = gain[0] - gain[k-1]
      let above = gain[0] - gain[k]
      let op1db_dbm = pout[k-1] + (pout[k] - pout[k-1])*(1 - below)/(above - below)
    end
  end
  let k = k + 1
end
print op1db_dbm

* gain against the trim code
alter @vt3[dc] = 0
sp lin 1 2.4g 2.4g
let gain_code0_db = db(s_2_1)
print gain_code0_db
alter @vt2[dc] = $&vhi
sp lin 1 2.4g 2.4g
let gain_code4_db = db(s_2_1)
print gain_code4_db
alter @vt2[dc] = 0
alter @vt3[dc] = $&vhi
sp lin 1 2.4g 2.4g
let gain_code8_db = db(s_2_1)
print gain_code8_db
alter @vt2[dc] = $&vhi
sp lin 1 2.4g 2.4g
let gain_code12_db = db(s_2_1)
print gain_code12_db
alter @vt0[dc] = $&vhi
alter @vt1[dc] = $&vhi
sp lin 1 2.4g 2.4g
let gain_code15_db = db(s_2_1)
print gain_code15_db

* code 15: current, stability, and headroom 25 mv under the supply
op
let amp_code15_ma = i(vamp)*1000
print amp_code15_ma
setplot const
let vdsat2 = @m.xamp0.xm2.msky130_fd_pr__nfet_01v8[vdsat]
sp dec 40 10meg 20g
let conj33 = conj(s_3_3)
let delta1 = s_3_3*s_4_4 - s_3_4*s_4_3
let mu1 = (1 - mag(s_3_3)^2)/(mag(s_4_4 - delta1*conj33) + mag(s_3_4*s_4_3))
let conj55 = conj(s_5_5)
let delta2 = s_5_5*s_6_6 - s_5_6*s_6_5
let mu2 = (1 - mag(s_5_5)^2)/(mag(s_6_6 - delta2*conj55) + mag(s_5_6*s_6_5))
let muv = vector(2)
let muv[0] = vecmin(mu1)
let muv[1] = vecmin(mu2)
let mu_min = vecmin(muv)
print mu_min

* cascode margin at code 15 with the output swing at the compression point
setplot const
let pin_p1 = op1db_dbm - gain[0] + 1
let drive = sqrt(8*50*1e-3*10^(pin_p1/10))
alter @v1[sin] = [ 0 $&drive 2.4g ]
tran 10p 125n 120.8333333n 10p
let vds2 = v(xamp0.d) - v(xamp0.x)
let cascode_margin_v = vecmin(vds2) - const.vdsat2
print cascode_margin_v
setplot const
let vlow = vhi - 0.025
alter @vsup[dc] = $&vlow
op
let drain_drop_code15_v = v(vdd0) - v(xamp0.d)
print drain_drop_code15_v
.endc
.end
