musbiquad whole filter at the codes the model is checked at
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 dc {vcm} ac 1
ven ensrc 0 {vdd}

.control
foreach code $CODES
  alterparam code=$code
  reset
  ac dec 40 10k 50meg
  write filter_ac_$code v(lp)
end
.endc
.end
