musbiquad input stage with its bias, outputs held at the core's levels
.include $ROOT/benches/model/supplies.inc

ven en 0 {vdd}

vsrc src 0 dc {vcm}
rin src in 1k

xbias vdd 0 iref en code4 code3 code2 code1 code0 pd pdb
+ x1a x1b x2a x2b x1a x1b taila tailb vcn vcp iblp ibbp bias_dac
xinput vdd 0 in vcm x1a x1b taila tailb pdb vi_stage
xoutlp vdd 0 vcm lpload lpfb lpfb lpout iblp pd pdb lpdrive lpdrive iv_output
xoutbp vdd 0 vcm bpload bpfb bpfb bpout ibbp pd pdb bpdrive bpdrive iv_output
clpout lpout 0 2p
cbpout bpout 0 2p

* the core's nodes, held where the closed core sits
vx1a x1a 0 {vx1a}
vx1b x1b 0 {vx1b}
vx2a x2a 0 {vx2a}
vx2b x2b 0 {vx2b}
vvcn vcn 0 {vvcn}
vvcp vcp 0 {vvcp}

cwpd pd 0 100f
cwpdb pdb 0 100f
cwtaila taila 0 20f
cwtailb tailb 0 20f

.control
dc vsrc $INPUT_LOW $INPUT_HIGH 0.05
write input_dc.raw i(vx1a) i(vx1b)
.endc
.end
