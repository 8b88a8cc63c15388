musbiquad thd of lp, 1 vpp tone (100 khz unless ftone is set)
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

.param ftone=100k
vsrc src 0 dc {vcm} sin({vcm} 0.5 {ftone})
ven ensrc 0 {vdd}

* the tone's frequency in hz as a dc node, so that the post reads the
* frequency that this run used
vtone tone 0 {ftone}

* five periods to settle, five measured, 2000 steps a period
.csparam stop={10/ftone}
.csparam step={1/(2000*ftone)}

.save v(lp) v(vcm) v(tone)
.control
op
let lp_offset_mv = 1000*(v(lp)-v(vcm))
echo "lp_offset_mv = $&lp_offset_mv"

tran $&step $&stop 0 $&step
write thd.raw v(lp) v(tone)
.endc
.end
