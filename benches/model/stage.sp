musbiquad low-pass output stage with its bias: current limits, the adc's kick and supply ripple
.include $ROOT/benches/model/supplies.inc

ven en 0 {vdd}

itest 0 lpi dc {current}

xbias vdd 0 iref en code4 code3 code2 code1 code0 pd pdb
+ x1a x1b x2a x2b x1a x1b taila tailb vcn vcp iblp ibbp bias_dac
xoutlp vdd 0 vcm lpi lpfb lpfb lp iblp pd pdb lpdrive lpdrive iv_output
xoutbp vdd 0 vcm bpload bpfb bpfb bpout ibbp pd pdb bpdrive bpdrive iv_output
clp lp 0 2p
cbpout bpout 0 2p

* the core's nodes and the input tails, held at their levels
vx1a x1a 0 {vx1a}
vx1b x1b 0 {vx1b}
vx2a x2a 0 {vx2a}
vx2b x2b 0 {vx2b}
vvcn vcn 0 {vvcn}
vvcp vcp 0 {vvcp}
vtaila taila 0 {vtail}
vtailb tailb 0 {vtail}

cwpd pd 0 100f
cwpdb pdb 0 100f

* the core's lp output, as the closed core's own run loads it
cinn lpi 0 {c_inn}
ginn lpi vcm lpi vcm {g_inn}

* forcing source, joined to lp only for the limit sweeps
vforce force 0 dc 0
rforce force lp 1e15

* adc input stage, one sample: reset, then track
.param tstart=1.1u treset=100n tgap=5n tedge=2n ttrack=1u
vreset reset 0 pwl(0 0 {tstart} 0 {tstart+tedge} 1 {tstart+treset} 1 {tstart+treset+tedge} 0)
vtrack track 0 pwl(0 0 {tstart+treset+tgap} 0 {tstart+treset+tgap+tedge} 1
+ {tstart+treset+tgap+ttrack} 1 {tstart+treset+tgap+ttrack+tedge} 0)
ssample lp sampled track 0 sampleswitch
sreset sampled 0 reset 0 resetswitch
csample sampled 0 2p
.model sampleswitch sw vt=0.5 ron=500 roff=1e12
.model resetswitch sw vt=0.5 ron=5 roff=1e12

.control
* ripple on vdd, input current at rest
alter @vdd[acmag] = 1
ac dec 20 1k 10meg
write stage_supply.raw v(lp)

* the kick with lp at vcm + 0.5 v and vcm - 0.5 v; clp stands for the adc, so it is taken out.
* the pull-up's edge lasts a few ns: the windows move by under 1 % from 0.5 to 0.25 ns
alterparam current=$CURRENT_HIGH
reset
alter clp 1e-18
tran 0.5n 2.3u 0 0.5n
write stage_kick_high.raw v(lp) v(sampled) v(track) v(vdd) v(xoutlp.gate)
alterparam current=$CURRENT_LOW
reset
alter clp 1e-18
tran 0.5n 2.3u 0 0.5n
write stage_kick_low.raw v(lp) v(sampled) v(track) v(vdd) v(xoutlp.gate)

* limits: lp forced over the supply while the input current asks for a level beyond a rail.
* each point is slow to converge with the loop railed, so the sweeps are coarse except near the top
alterparam current=$CURRENT_SOURCE
reset
alter rforce 1
dc vforce 0 $VDD 0.3
write stage_source.raw i(vforce)
dc vforce $TOP $VDD 0.05
write stage_source_top.raw i(vforce)
alterparam current=$CURRENT_SINK
reset
alter rforce 1
dc vforce 0 $VDD 0.3
write stage_sink.raw i(vforce)
.endc
.end
