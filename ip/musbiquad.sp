.subckt musbiquad vdd vss in vcm iref en code4 code3 code2 code1 code0 lp bp
xbias vdd vss iref en code4 code3 code2 code1 code0 pd pdb
+ x1a x1b x2a x2b x1a x1b taila tailb vcn vcp iblp ibbp bias_dac

xinput vdd vss in vcm x1a x1b taila tailb pdb vi_stage

xcore vdd vss pd pdb vcn vcp x1a x2a x1b x2b lpi bpi core

xoutlp vdd vss vcm lpi lpfb lpfb lp iblp pd pdb lpdrive lpdrive iv_output
xoutbp vdd vss vcm bpi bpfb bpfb bp ibbp pd pdb bpdrive bpdrive iv_output

* wiring between blocks, estimated
cwpd pd vss 100f
cwpdb pdb vss 100f
cwtaila taila vss 20f
cwtailb tailb vss 20f
cwvcn vcn vss 50f
cwvcp vcp vss 50f
.ends musbiquad
