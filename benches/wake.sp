musbiquad wake-up from an enable edge, from the powered-down state
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

* input held at vcm + 0.5 v, then at vcm - 0.5 v
.param side=1
vsrc src 0 {vcm+0.5*side}
ven ensrc 0 pwl(0 0 1u 0 1.005u {vdd})

.save v(lp) v(en)
.control
* the initial operating point has en low, so every node starts where power-down leaves it
tran 5n 16u 0 5n
write wake.raw v(lp) v(en)

alterparam side=-1
reset
tran 5n 16u 0 5n
write wake_low.raw v(lp) v(en)
.endc
.end
