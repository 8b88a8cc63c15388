musbiquad closed core with its bias and input stage, driven at in
.include $ROOT/benches/model/supplies.inc

* en low until 1 us for the wake-up run
ven en 0 pwl(0 {vdd*enabled} 1u {vdd*enabled} 1.005u {vdd})

* input at vcm + 0.5 v * side through the 1 kohm source
.param side=0
vsrc src 0 dc {vcm+0.5*side} ac 1
rin src in 1k

xbias vdd 0 iref en code4 code3 code2 code1 code0 pd pdb
+ x1a x1b x2a x2b x1a x1b taila tailb vcn vcp iblp ibbp bias_dac
xinput vdd 0 in vcm x1a x1b taila tailb pdb vi_stage
xcore vdd 0 pd pdb vcn vcp x1a x2a x1b x2b lpi bpi core

* output stages closed on their own, as loads of the bias lines only
xoutlp vdd 0 vcm lpload lpfb lpfb lpout iblp pd pdb lpdrive lpdrive iv_output
xoutbp vdd 0 vcm bpload bpfb bpfb bpout ibbp pd pdb bpdrive bpdrive iv_output
clpout lpout 0 2p
cbpout bpout 0 2p

* core outputs held at vcm, where the output stages' virtual grounds hold them
vlp lpi 0 {vcm}
vbp bpi 0 {vcm}

* wiring between blocks, as in the top level
cwpd pd 0 100f
cwpdb pdb 0 100f
cwtaila taila 0 20f
cwtailb tailb 0 20f
cwvcn vcn 0 50f
cwvcp vcp 0 50f

.control
op
let x1a = v(x1a)
let x1b = v(x1b)
let x2a = v(x2a)
let x2b = v(x2b)
let vcn = v(vcn)
let vcp = v(vcp)
let taila = v(taila)
let lp_current = i(vlp)
let supply = -i(vdd)
echo "core_op x1a $&x1a"
echo "core_op x1b $&x1b"
echo "core_op x2a $&x2a"
echo "core_op x2b $&x2b"
echo "core_op vcn $&vcn"
echo "core_op vcp $&vcp"
echo "core_op taila $&taila"
echo "core_op lp_current $&lp_current"
echo "core_op supply $&supply"
ac dec 40 10k 50meg
write core.raw i(vlp) i(vbp)

* ripple on vdd alone, for the supply term
alter @vdd[acmag] = 1
alter @vsrc[acmag] = 0
ac dec 20 1k 10meg
write core_supply.raw i(vlp)

* the core's lp output as the load on the output stage's input
alter @vdd[acmag] = 0
alter @vlp[acmag] = 1
ac dec 20 1k 10meg
write core_load.raw i(vlp)

* a second code, for the power of the bias current that sets w0
alterparam code=$CODE2
reset
ac dec 40 10k 50meg
write core_code2.raw i(vlp)

* powered down, at the first code
alterparam code=$CODE
alterparam enabled=0
reset
op
let supply_off = -i(vdd)
echo "core_op supply_off $&supply_off"

* wake-up from power-down, input at either extreme
alterparam side=1
reset
tran 5n 7u 0 5n
write core_wake_high.raw i(vlp) v(en)
alterparam side=-1
reset
tran 5n 7u 0 5n
write core_wake_low.raw i(vlp) v(en)
.endc
.end
