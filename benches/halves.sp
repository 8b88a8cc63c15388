musbiquad ac response of each half of the balanced core at code 16
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 dc {vcm} ac 1
ven ensrc 0 {vdd}

.control
op
ac dec 40 10k 50meg
write halves.raw v(xdut.x2a) v(xdut.x2b)
.endc
.end
