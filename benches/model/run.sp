musbiquad verilog-a model in the filter's fixture
.include $ROOT/benches/model/supplies.inc
.include model_card.inc

* input at vcm, with a tone of amplitude amp
.param amp=0.5 tone=100k
vsrc src 0 dc {vcm} ac 1 sin({vcm} {amp} {tone})
rin src in 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

ndut vdd 0 in vcm iref en code4 code3 code2 code1 code0 lp bp musbiquad_model
clp lp 0 2p
cbp bp 0 2p

.control
op
let lp_offset_mv = 1000*(v(lp)-v(vcm))
echo "model_op lp_offset_mv $&lp_offset_mv"
let supply_ua = -1e6*i(vdd)
echo "model_op supply_ua $&supply_ua"

* the codes the model is checked at, then back to the reference code
foreach code $CODES
  alterparam code=$code
  reset
  ac dec 40 10k 50meg
  write model_ac_$code v(lp) v(bp)
end
alterparam code=$CODE
reset

noise v(lp) vsrc dec 20 1k 10meg
setplot previous
write model_noise.raw onoise_spectrum
setplot const

tran 20n 60u 0 20n
write model_thd.raw v(lp)
.endc
.end
