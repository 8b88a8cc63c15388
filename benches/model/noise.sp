musbiquad output noise over the model's band
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 dc {vcm} ac 1
ven ensrc 0 {vdd}

* klu gives wrong noise figures
.options sparse

.control
noise v(lp) vsrc dec 20 1k 10meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
