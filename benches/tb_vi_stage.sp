musbiquad vi_stage alone: transconductance, degeneration, headroom, distortion and power-down

* supplies
vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}

* input, 1 kohm source
* vsweep carries the dc sweep and ac, vsine the 100 khz tone
vbias src0 0 {vcm}
vsweep src1 src0 dc 0 ac 1
vsine src2 src1 dc 0 sin(0 0.5 100k)
rsource src2 in 1k

* sum nodes of the core
vouta outa 0 1.2
voutb outb 0 1.2

* tails follow pdb, so they open in power-down
gtaila taila 0 pdb 0 {8u/vdd}
gtailb tailb 0 pdb 0 {8u/vdd}
vpdb pdb 0 dc {vdd} pulse({vdd} 0 100u 5n 5n 1 2)

* extra tail current, ac only, to split the pair's current from the copies' gain
itail taila 0 dc 0 ac 0

xdut vdd 0 in vcm outa outb taila tailb pdb vi_stage

.control
save in taila tailb outa outb xdut.da xdut.db xdut.ca xdut.cb vdd vsupply#branch vouta#branch voutb#branch

* quiescent point
op
let iq_ua = -i(vsupply) * 1e6
let copy_a_pct = (i(vouta) / 8e-6 - 1) * 100
let copy_b_pct = (i(voutb) / 8e-6 - 1) * 100
echo "iq_ua = $&iq_ua"
echo "copy_a_pct = $&copy_a_pct"
echo "copy_b_pct = $&copy_b_pct"

* copies' gain, r_s and gm from a unit current sunk at taila
* the pair splits it by its gm and r_s, and the copies scale both shares alike
alter @vsweep[acmag] = 0
alter @itail[acmag] = 1
ac lin 1 1k 1k
let copy_gain = real(i(vouta) + i(voutb))
let share_b = real(i(voutb)) / copy_gain
let rs_kohm = real(v(taila) - v(tailb)) / -share_b / 1e3
let gm_a = (1 - share_b) / -real(v(taila))
let gm_b = share_b / -real(v(tailb))
let gm_us = (gm_a + gm_b) / 2 * 1e6
let gm_rs = rs_kohm * gm_us / 1e3
let expected_us = 1e6 / (rs_kohm * 1e3 + 1 / gm_a + 1 / gm_b)
set expected = $&expected_us
echo "copy_gain = $&copy_gain"
echo "rs_kohm = $&rs_kohm"
echo "gm_us = $&gm_us"
echo "gm_rs = $&gm_rs"
echo "expected_us = $&expected_us"

* transconductance at vcm, i per volt of in, against 1/(r_s + 2/gm)
alter @vsweep[acmag] = 1
alter @itail[acmag] = 0
ac dec 20 1k 10meg
let idelta = (i(vouta) - i(voutb)) / 2
let transfer = idelta / v(in)
let stage_us = real(transfer[0]) * 1e6
let gm_error_pct = (stage_us / $expected - 1) * 100
let phase_deg = 180 / pi * cph(transfer)
let phase_1mhz_deg = 1e30
meas ac phase_1mhz_deg find phase_deg at=1e6
if phase_1mhz_deg = 1e30
  echo "tb_vi_stage: no phase at 1 mhz"
  quit 1
end
echo "stage_us = $&stage_us"
echo "gm_error_pct = $&gm_error_pct"

* headroom over the input range
dc vsweep -0.5 0.5 0.01
let vds_all = vector(6)
let vds_all[0] = vecmin(v(xdut.da) - v(taila))
let vds_all[1] = vecmin(v(xdut.db) - v(tailb))
let vds_all[2] = vecmin(v(vdd) - v(xdut.ca))
let vds_all[3] = vecmin(v(vdd) - v(xdut.cb))
let vds_all[4] = vecmin(v(xdut.ca) - v(outa))
let vds_all[5] = vecmin(v(xdut.cb) - v(outb))
let vds_pair_v = vds_all[0]
if vds_all[1] < vds_pair_v
  let vds_pair_v = vds_all[1]
end
let vds_min_v = vecmin(vds_all)
echo "vds_pair_v = $&vds_pair_v"
echo "vds_min_v = $&vds_min_v"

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
if fundamental = 0
  echo "tb_vi_stage: no fundamental"
  quit 1
end
let thd_dbc = 10 * log10(hpower / fundamental)
let ipeak_ua = 1e6 * sqrt(fundamental) * npoints / (npoints - 1)
echo "thd_dbc = $&thd_dbc"
echo "ipeak_ua = $&ipeak_ua"

* power-down, pdb falls at 100 us with the input at vcm
alter @vsine[sin] = [ 0 0 100k ]
tran 50n 130u 0 50n
let supply_off = 1e30
meas tran supply_off avg i(vsupply) from=120u to=130u
* a window outside the run reads exactly 0, never a real off current
if supply_off = 1e30
  echo "tb_vi_stage: no off current"
  quit 1
end
if supply_off = 0
  echo "tb_vi_stage: off current window outside the run"
  quit 1
end
let off_na = -supply_off * 1e9
echo "off_na = $&off_na"
.endc

.end
