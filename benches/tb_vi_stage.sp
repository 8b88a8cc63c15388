tb_vi_stage
.include ip/vi_stage.sp

* supplies
vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}

* input, 1 kohm source
* vsweep carries the dc sweep and ac, vsine the 100 khz tone
vbias src0 0 {vcm}
vsweep src1 src0 dc 0 ac 1
vsine src2 src1 dc 0 sin(0 0.5 100k)
rsource src2 in 1k

* sum nodes
vouta outa 0 1.2
voutb outb 0 1.2

* tails follow pdb, so they open in power-down
gtaila taila 0 pdb 0 {8u/vdd}
gtailb tailb 0 pdb 0 {8u/vdd}
vpdb pdb 0 dc {vdd} pulse({vdd} 0 100u 5n 5n 1 2)

xdut vdd 0 in vcm outa outb taila tailb pdb vi_stage

.save v(vdd) v(in) v(taila) v(tailb) v(xdut.da) v(xdut.db) v(xdut.ca) v(xdut.cb) v(outa) v(outb)
.save i(vsupply) i(vouta) i(voutb)

.control

* quiescent point
op
let iq_ua = -i(vsupply) * 1e6
let copy_err_pct = (i(vouta) / 8e-6 - 1) * 100
let copy_err_b_pct = (i(voutb) / 8e-6 - 1) * 100
print iq_ua copy_err_pct copy_err_b_pct

* transconductance at vcm, from 1 khz
ac dec 20 1k 100meg
let idelta = (i(vouta) - i(voutb)) / 2
let gm_us = real(idelta[0]) / real(v(in)[0]) * 1e6
let rs_kohm = real(v(taila)[0] - v(tailb)[0]) / real(idelta[0]) / 1e3
let gm_rs = 2 * rs_kohm / (1e3 / gm_us - rs_kohm)
let gm_mag = mag(idelta / v(in))
meas ac f3db when gm_mag = {0.7071 * gm_mag[0]} fall=1
let f3db_mhz = f3db / 1e6
print gm_us rs_kohm gm_rs f3db_mhz

* headroom over the input range
dc vsweep -0.5 0.5 0.01
let vds_pair = vecmin(v(xdut.da) - v(taila))
let vds_pairb = vecmin(v(xdut.db) - v(tailb))
let vds_copy = vecmin(v(vdd) - v(xdut.ca))
let vds_copyb = vecmin(v(vdd) - v(xdut.cb))
let vds_casc = vecmin(v(xdut.ca) - v(outa))
let vds_cascb = vecmin(v(xdut.cb) - v(outb))
let vds_all = vector(6)
let vds_all[0] = vds_pair
let vds_all[1] = vds_pairb
let vds_all[2] = vds_copy
let vds_all[3] = vds_copyb
let vds_all[4] = vds_casc
let vds_all[5] = vds_cascb
let vds_min_v = vecmin(vds_all)
print vds_pair vds_pairb vds_copy vds_casc vds_min_v

* distortion, four whole periods after two
tran 5n 60u 20u 5n
let idiff = i(vouta) - i(voutb)
linearize idiff
let omega = 2 * pi * 100e3
let npoints = length(time)
let weight = time * 0 + 1
let weight[0] = 0.5
let weight[npoints - 1] = 0.5
let harmonic = 1
let hpower = 0
let fundamental = 0
while harmonic <= 9
  let cosine = mean(weight * idiff * cos(harmonic * omega * time))
  let sine = mean(weight * idiff * sin(harmonic * omega * time))
  let power = cosine * cosine + sine * sine
  if harmonic = 1
    let fundamental = power
  else
    let hpower = hpower + power
  end
  let harmonic = harmonic + 1
end
let thd_dbc = 10 * log10(hpower / fundamental)
let ipeak_ua = 1e6 * sqrt(fundamental) * npoints / (npoints - 1)
print thd_dbc ipeak_ua

* power-down, pdb falls at 100 us with the input at vcm
alter @vsine[sin] = [ 0 0 100k ]
tran 50n 130u 0 50n
meas tran isupply_off avg i(vsupply) from=120u to=130u
let off_na = -isupply_off * 1e9
print off_na

.endc

.end
