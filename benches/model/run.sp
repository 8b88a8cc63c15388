musbiquad verilog-a model in the filter's fixture
.include $ROOT/benches/model/supplies.inc
.include model_card.inc

* input at vcm + 0.5 v * side, with a tone of amplitude amp
.param side=0 amp=0.5 tone=100k enabled=1
vsrc src 0 dc {vcm+0.5*side} ac 1 sin({vcm+0.5*side} {amp} {tone})
rin src in 1k
ven ensrc 0 pwl(0 {vdd*enabled} 1u {vdd*enabled} 1.005u {vdd})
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

* wake-up from power-down, input at vcm + 0.5 v
alterparam side=1
alterparam amp=0
alterparam enabled=0
reset
tran 5n 16u 0 5n
write model_wake.raw v(lp) v(en)
.endc
.end
