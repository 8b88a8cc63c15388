musbiquad ac response at code 16
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 dc {vcm} ac 1
ven ensrc 0 {vdd}

.control
op
let lp_dc_v = v(lp)
let lp_offset_mv = 1000*(v(lp)-v(vcm))
let bp_offset_mv = 1000*(v(bp)-v(vcm))
echo "lp_dc_v = $&lp_dc_v"
echo "lp_offset_mv = $&lp_offset_mv"
echo "bp_offset_mv = $&bp_offset_mv"

ac dec 40 1k 100meg
write ac.raw v(lp) v(bp)
.endc
.end
