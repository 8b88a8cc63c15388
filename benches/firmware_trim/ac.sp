musbiquad ac response at the codes around the one that the firmware picks
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 dc {vcm} ac 1
ven ensrc 0 {vdd}

.control
foreach code $CODES
  alterparam code=$code
  reset
  op
  let offset = v(lp)-v(vcm)
  let supply = -i(vdd)-5u
  echo "trim_op $code $&offset $&supply"
  ac dec 40 10k 50meg
  write ac_raw_$code v(lp) v(in)
end
.endc
.end
