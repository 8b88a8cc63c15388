* the stage on its own supply, so that its current is read alone
vsup vdd 0 {vdd}
vcore vddc 0 {vdd}
vvcm vcm 0 {vcm}
iref iref 0 5u
ven en 0 {vdd}

* code 16, input at vcm through the 1 kohm source
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
rin vcm in 1k

* the filter at rest around the stage: the core's lp output loads inn and
* bias_dac feeds ibias, as in the top level
xbias vddc 0 iref en code4 code3 code2 code1 code0 pd pdb
+ x1a x1b x2a x2b x1a x1b taila tailb vcn vcp iblp ibbp bias_dac
xinput vddc 0 in vcm x1a x1b taila tailb pdb vi_stage
xcore vddc 0 pd pdb vcn vcp x1a x2a x1b x2b inn bpi core
xoutbp vddc 0 vcm bpi bpfb bpfb bp ibbp pd pdb bpdrive bpdrive iv_output
cbp bp 0 2p
xdut vdd 0 vcm inn fb fb out iblp pd pdb drive drive iv_output

* wiring between blocks, as in the top level
cwpd pd 0 100f
cwpdb pdb 0 100f
cwtaila taila 0 20f
cwtailb tailb 0 20f
cwvcn vcn 0 50f
cwvcp vcp 0 50f

* held load on the pin, and 100 kohm to either rail, open until switched in
cload out 0 2p
rlow out 0 1e12
rhigh out vdd 1e12
iin 0 inn dc 0 ac 1 sin(0 0 100k)
iload out 0 dc 0

* 1 tohm from every node to ground. without it every point of the dc sweeps
* through the core at rest falls back to gmin stepping at 3.0 v and 85 c, and
* the bench runs past its time-out; 1 pa/v moves no printed figure
.options rshunt=1e12
