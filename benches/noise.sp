musbiquad output noise at code 16
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 dc {vcm} ac 1
ven ensrc 0 {vdd}

* klu gives wrong noise figures
.options sparse

.control
op
let lp_offset_mv = 1000*(v(lp)-v(vcm))
echo "lp_offset_mv = $&lp_offset_mv"

noise v(lp) vsrc dec 20 1k 2.3meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
