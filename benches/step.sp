musbiquad 50 mv step response
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 pwl(0 {vcm} 2u {vcm} 2.01u {vcm+0.05})
ven ensrc 0 {vdd}

.save v(lp) v(vcm)
.control
op
let lp_offset_mv = 1000*(v(lp)-v(vcm))
echo "lp_offset_mv = $&lp_offset_mv"

tran 5n 10u 0 5n
write step.raw v(lp)
.endc
.end
