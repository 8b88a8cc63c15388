musbiquad ac response of each half of the balanced core at code 16
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

* balanced drive, half on in and half in antiphase on vcm, so that both source
* nodes of the input pair move and each half sees the same lead from their capacitance
vsrc src 0 dc {vcm} ac 0.5
ven ensrc 0 {vdd}

.control
alter @vvcm[acmag] = 0.5
alter @vvcm[acphase] = 180
op
ac dec 40 10k 50meg
write halves.raw v(xdut.x2a) v(xdut.x2b)
.endc
.end
