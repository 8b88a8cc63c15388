tb_model
.param vdd=3.3 vcm=1.8
.param enable=1 wake_from=1 shift=0 amplitude=0

* the compiled model in place of the transistor top level
.subckt musbiquad vdd vss in vcm iref en code4 code3 code2 code1 code0 lp bp
nbiquad vdd vss in vcm iref en code4 code3 code2 code1 code0 lp bp musbiquad_va
.model musbiquad_va musbiquad
.ends musbiquad

.include benches/fixture.inc

vsrc src 0 dc {vcm+shift} ac 1 sin({vcm+shift} {amplitude} 100k)
ven ensrc 0 dc {vdd*enable} pwl(0 {vdd*wake_from} 1u {vdd*wake_from} 1.005u {vdd})

* klu gives wrong noise figures
.options sparse

.control
set num_threads=1
pre_osdi build/model/musbiquad.osdi

* operating points, en high then low
op
let lp_offset_mv = 1000*(v(lp)-v(vcm))
let bp_offset_mv = 1000*(v(bp)-v(vcm))
let active_ua = 1e6*(-i(vdd)-5u)
let iref_v = v(iref)
echo "lp_offset_mv = $&lp_offset_mv"
echo "bp_offset_mv = $&bp_offset_mv"
echo "active_ua = $&active_ua"
echo "iref_v = $&iref_v"

alterparam enable=0
reset
op
let lp_off_v = v(lp)
let bp_off_v = v(bp)
let off_na = 1e9*(-i(vdd)-5u)
echo "lp_off_v = $&lp_off_v"
echo "bp_off_v = $&bp_off_v"
echo "off_na = $&off_na"

* ac at codes 16, 31 and 0
alterparam enable=1
reset
ac dec 40 1k 100meg
write build/model/ac_code16.raw v(lp) v(bp)
alterparam code=31
reset
ac dec 40 1k 100meg
write build/model/ac_code31.raw v(lp) v(bp)
alterparam code=0
reset
ac dec 40 1k 100meg
write build/model/ac_code0.raw v(lp) v(bp)
alterparam code=16
reset

* lp noise, 20 points a decade, so the indices land on 1k, 10k, ... 10meg
* the totals plot comes last, the spectra just before it
noise v(lp) vsrc dec 20 1k 10meg
let noise_total_uv = 1e6*onoise_total
echo "noise_total_uv = $&noise_total_uv"
setplot previous
let noise_1k_nv = 1e9*onoise_spectrum[0]
let noise_10k_nv = 1e9*onoise_spectrum[20]
let noise_100k_nv = 1e9*onoise_spectrum[40]
let noise_1meg_nv = 1e9*onoise_spectrum[60]
let noise_10meg_nv = 1e9*onoise_spectrum[80]
echo "noise_1k_nv = $&noise_1k_nv"
echo "noise_10k_nv = $&noise_10k_nv"
echo "noise_100k_nv = $&noise_100k_nv"
echo "noise_1meg_nv = $&noise_1meg_nv"
echo "noise_10meg_nv = $&noise_10meg_nv"
write build/model/noise.raw onoise_spectrum

* wake-up from power-down, input at vcm - 0.5 v
* alterparam takes one parameter a call and silently drops the rest of the line
alterparam wake_from=0
alterparam shift=-0.5
reset
tran 5n 16u 0 5n
meas tran lp_before find v(lp) at=0.99u
meas tran lp_final find v(lp) at=16u
meas tran bias_63 when v(n.xdut.nbiquad#bias)=0.632 rise=1
let wake_tau_us = 1e6*(bias_63-1.0025u)
echo "lp_before_v = $&lp_before"
echo "lp_final_v = $&lp_final"
echo "wake_tau_us = $&wake_tau_us"
* let and write cannot parse the model's internal node names, so write takes the whole plot
write build/model/wake.raw

* 100 khz, 1 vpp, five periods to settle and five measured
alterparam wake_from=1
alterparam shift=0
alterparam amplitude=0.5
reset
tran 5n 100u 0 5n
write build/model/thd.raw v(lp)
.endc
.end
