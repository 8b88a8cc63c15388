musbiquad wake-up from an enable edge
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 {vcm+0.5}
ven ensrc 0 pwl(0 0 1u 0 1.005u {vdd})

* powered down, lp held by nothing but the load, so start it at 0 v
.ic v(lp)=0

.save v(lp) v(en)
.control
tran 5n 16u 0 5n
write wake.raw v(lp) v(en)
.endc
.end
