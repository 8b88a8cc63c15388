musbiquad verilog-a model waking up with its input held at vcm + 0.5 v * side
.include $ROOT/benches/model/supplies.inc
.include model_card.inc

vsrc src 0 {vcm+0.5*side}
rin src in 1k
ven ensrc 0 pwl(0 0 1u 0 1.005u {vdd})
ren ensrc en 1k

ndut vdd 0 in vcm iref en code4 code3 code2 code1 code0 lp bp musbiquad_model
clp lp 0 2p
cbp bp 0 2p

.control
tran 5n 12u 0 5n
write model_wake_$SIDE.raw v(lp) v(en) v(ndut#lp_current)
.endc
.end
