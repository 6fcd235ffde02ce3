switch cell: on resistance, off capacitance, series loss and isolation, shunt compression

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

* arm and bypass widths, and the leg width of the 16 dB pad
.param series_w=250 series_nf=50 bypass_w=300 bypass_nf=60 shunt_w=100 shunt_nf=20

vsw vsw 0 dc {vdd}
vgon gon 0 dc {vdd}
vgoff goff 0 dc 0

* y parameters, drain driven and source shorted
xon yon_d yon_s gon vsw 0 sw w={series_w} nf={series_nf}
vyon_d yon_d 0 dc 0 ac 1
vyon_s yon_s 0 dc 0
xoff yoff_d yoff_s goff vsw 0 sw w={series_w} nf={series_nf}
vyoff_d yoff_d 0 dc 0 ac 1
vyoff_s yoff_s 0 dc 0
xbon ybon_d ybon_s gon vsw 0 sw w={bypass_w} nf={bypass_nf}
vybon_d ybon_d 0 dc 0 ac 1
vybon_s ybon_s 0 dc 0
xboff yboff_d yboff_s goff vsw 0 sw w={bypass_w} nf={bypass_nf}
vyboff_d yboff_d 0 dc 0 ac 1
vyboff_s yboff_s 0 dc 0

* series switch between 50 ohm ports
vson sson 0 dc 0 ac 2
rson sson lon_in 50
xlon lon_in lon_out gon vsw 0 sw w={series_w} nf={series_nf}
rlon lon_out 0 50
vsoff ssoff 0 dc 0 ac 2
rsoff ssoff loff_in 50
xloff loff_in loff_out goff vsw 0 sw w={series_w} nf={series_nf}
rloff loff_out 0 50

* off shunt switch across a 50 ohm line, stepped carrier, 4 ns a step
* available power from -5 to 22 dBm in 3 dB steps
bsrc src 0 v = pwl(time, 0, 0.3557, 4n, 0.3557, 4.2n, 0.5024, 8n, 0.5024, 8.2n, 0.7096, 12n, 0.7096,
+ 12.2n, 1.0024, 16n, 1.0024, 16.2n, 1.4159, 20n, 1.4159, 20.2n, 2.0000, 24n, 2.0000,
+ 24.2n, 2.8251, 28n, 2.8251, 28.2n, 3.9905, 32n, 3.9905, 32.2n, 5.6368, 36n, 5.6368,
+ 36.2n, 7.9621, 40n, 7.9621) * sin(6.283185307*2.4e9*time)
rsfloat src line_float 50
xfloat line_float 0 goff vsw 0 sw w={shunt_w} nf={shunt_nf}
rlfloat line_float 0 50
rstied src line_tied 50
xtied line_tied 0 goff vsw 0 sw_tied w={shunt_w} nf={shunt_nf}
rltied line_tied 0 50

* the same cell with its p-well tied to vss, for comparison
.subckt sw_tied d s g vsw vss w=100 nf=20
.param finger = {w/nf}
.param diffusion = 0.29
.param well_x = {finger+3.28}
.param well_y = {nf*0.44+3.67}
.param grow = 1.03
xm d gate s vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf={nf}
+ ad={floor((nf+1)/2)*finger*diffusion} as={floor((nf+2)/2)*finger*diffusion}
+ pd={2*floor((nf+1)/2)*(finger+diffusion)} ps={2*floor((nf+2)/2)*(finger+diffusion)}
xrgate g gate vss sky130_fd_pr__res_high_po w=0.69 l=40
xrwell tub vsw vss sky130_fd_pr__res_high_po w=0.69 l=40
xdwell vss tub sky130_fd_pr__model__parasitic__diode_pw2dn area={well_x*well_y} perim={2*(well_x+well_y)}
xdtub vss tub sky130_fd_pr__model__parasitic__diode_ps2dn area={(well_x+2*grow)*(well_y+2*grow)} perim={2*(well_x+well_y+4*grow)}
.ends sw_tied

.control
set num_threads=1
let omega = 2*pi*2.4e9

* small signal
ac lin 1 2.4e9 2.4e9
let y21_on = -i(vyon_s)
let y21_off = -i(vyoff_s)
let ron = real(-1/y21_on)
let coff = imag(-y21_off)/omega
let ron_ohm = ron
let coff_ff = coff*1e15
let ron_coff_fs = ron*coff*1e15
let loss = -db(v(lon_out))
let iso = -db(v(loff_out))
let ron_bypass_ohm = real(1/i(vybon_s))
let coff_bypass_ff = imag(i(vyboff_s))/omega*1e15
print ron_ohm coff_ff ron_coff_fs ron_bypass_ohm coff_bypass_ff
echo "loss_db = $&loss"
echo "isolation_db = $&iso"

* compression, one dft window of 5 periods at the end of each step
save v(line_float) v(line_tied) v(src)
tran 2p 40n
linearize v(line_float) v(line_tied) v(src)
let dt = 2p
let period = 1/2.4e9
let points = 10
let gain_float = vector(points)
let gain_tied = vector(points)
let pin = vector(points)
let k = 0
let vf = v(line_float)
let vt = v(line_tied)
let vs = v(src)
let cosine = cos(2*pi*2.4e9*time)
let sine = sin(2*pi*2.4e9*time)
while k < points
  let stop = (k + 1)*4n
  let first = floor((stop - 5*period)/dt)
  let last = first + floor(5*period/dt) - 1
  let wc = cosine[$&first,$&last]
  let ws = sine[$&first,$&last]
  let a = vs[$&first,$&last]
  let b = vf[$&first,$&last]
  let c = vt[$&first,$&last]
  let amp_src = 2*sqrt(mean(a*wc)^2 + mean(a*ws)^2)
  let amp_float = 2*sqrt(mean(b*wc)^2 + mean(b*ws)^2)
  let amp_tied = 2*sqrt(mean(c*wc)^2 + mean(c*ws)^2)
  let pin[k] = 10*log10(amp_src^2/(8*50)/1e-3)
  let gain_float[k] = 20*log10(2*amp_float/amp_src)
  let gain_tied[k] = 20*log10(2*amp_tied/amp_src)
  let k = k + 1
end
print pin gain_float gain_tied

* first crossing of 1 dB below the small-signal gain, interpolated in input power
let p1db_float_dbm = 99
let p1db_tied_dbm = 99
let k = 1
while k < points
  let drop0 = gain_float[0] - gain_float[k-1]
  let drop1 = gain_float[0] - gain_float[k]
  if (drop1 >= 1) & (p1db_float_dbm = 99)
    let p1db_float_dbm = pin[k-1] + (1 - drop0)*(pin[k] - pin[k-1])/(drop1 - drop0)
  end
  let drop0 = gain_tied[0] - gain_tied[k-1]
  let drop1 = gain_tied[0] - gain_tied[k]
  if (drop1 >= 1) & (p1db_tied_dbm = 99)
    let p1db_tied_dbm = pin[k-1] + (1 - drop0)*(pin[k] - pin[k-1])/(drop1 - drop0)
  end
  let k = k + 1
end
echo "p1db_float_dbm = $&p1db_float_dbm"
echo "p1db_tied_dbm = $&p1db_tied_dbm"
.endc
.end
