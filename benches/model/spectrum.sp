musbiquad verilog-a model output noise
.include $ROOT/benches/model/supplies.inc
.include model_card.inc

vsrc src 0 dc {vcm} ac 1
rin src in 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

ndut vdd 0 in vcm iref en code4 code3 code2 code1 code0 lp bp musbiquad_model
clp lp 0 2p
cbp bp 0 2p

.control
noise v(lp) vsrc dec 20 1k 10meg
setplot previous
write spectrum.raw onoise_spectrum
.endc
.end
