musbiquad thd at 100 khz, 1 vpp
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 dc {vcm} sin({vcm} 0.5 100k)
ven ensrc 0 {vdd}

.save v(lp) v(vcm)
.control
op
let lp_offset_mv = 1000*(v(lp)-v(vcm))
echo "lp_offset_mv = $&lp_offset_mv"

* five periods to settle, five measured
tran 5n 100u 0 5n
write thd.raw v(lp)
.endc
.end
