musbiquad low-pass output stage with its bias, driven by a current into inn
.include $ROOT/benches/model/supplies.inc

* en low until 1 us for the wake-up run
ven en 0 pwl(0 {vdd*enabled} 1u {vdd*enabled} 1.005u {vdd})

itest 0 lpi dc {current} ac 1
istep 0 lpi dc 0 pulse(0 0 0 1n 1n 1 2)

xbias vdd 0 iref en code4 code3 code2 code1 code0 pd pdb
+ x1a x1b x2a x2b x1a x1b taila tailb vcn vcp iblp ibbp bias_dac
xoutlp vdd 0 vcm lpi lpfb lpfb lp iblp pd pdb lpdrive lpdrive iv_output
xoutbp vdd 0 vcm bpload bpfb bpfb bpout ibbp pd pdb bpdrive bpdrive iv_output
clp lp 0 2p
iprobe 0 lp dc 0 ac 0
cbpout bpout 0 2p

* the core's lp output, as the closed core's own run loads it
cinn lpi 0 {c_inn}
ginn lpi vcm lpi vcm {g_inn}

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

.control
dc itest $CURRENT_LOW $CURRENT_HIGH $CURRENT_STEP
write output_dc.raw v(lp)
ac dec 20 1k 10meg
write output_ac.raw v(lp)

* the pin's impedance, input current at rest
alter @itest[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10meg
write output_z.raw v(lp)

* a step of input current from rest to the high end of the span, for the slew rate
alter @istep[pulse] = [ 0 $CURRENT_RISE 0.5u 1n 1n 1 2 ]
tran 1n 1.5u 0 1n
write output_step.raw v(lp)

* the pin's impedance powered down, for its own capacitance
alterparam enabled=0
reset
alter @itest[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10meg
write output_z_off.raw v(lp)

* wake-up from power-down, at the core's rest current and at the two ends
* of its signal span
alterparam enabled=0
reset
tran 5n 5u 0 5n
write output_wake.raw v(lp) v(en)
alterparam current=$CURRENT_WAKE_HIGH
reset
tran 5n 5u 0 5n
write output_wake_current_high.raw v(lp) v(en)
alterparam current=$CURRENT_WAKE_LOW
reset
tran 5n 5u 0 5n
write output_wake_current_low.raw v(lp) v(en)
.endc
.end
