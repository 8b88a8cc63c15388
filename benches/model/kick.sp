musbiquad verilog-a model sampled by the adc, with the output stage's testbench timing
.include $ROOT/benches/model/supplies.inc
.include model_card.inc

.param side=1
vsrc src 0 {vcm+0.5*side}
rin src in 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

ndut vdd 0 in vcm iref en code4 code3 code2 code1 code0 lp bp musbiquad_model
cbp bp 0 2p

* adc input stage, one sample: reset, then track
.param tstart=1.1u treset=100n tgap=5n tedge=2n ttrack=2u
vreset reset 0 pwl(0 0 {tstart} 0 {tstart+tedge} 1 {tstart+treset} 1 {tstart+treset+tedge} 0)
vtrack track 0 pwl(0 0 {tstart+treset+tgap} 0 {tstart+treset+tgap+tedge} 1
+ {tstart+treset+tgap+ttrack} 1 {tstart+treset+tgap+ttrack+tedge} 0)
ssample lp sampled track 0 sampleswitch
sreset sampled 0 reset 0 resetswitch
csample sampled 0 2p
.model sampleswitch sw vt=0.5 ron=500 roff=1e12
.model resetswitch sw vt=0.5 ron=5 roff=1e12

.control
tran 0.5n 3.3u 0 0.5n
write model_kick_high.raw v(lp) v(sampled) v(track) v(vdd)
alterparam side=-1
reset
tran 0.5n 3.3u 0 0.5n
write model_kick_low.raw v(lp) v(sampled) v(track) v(vdd)
.endc
.end
