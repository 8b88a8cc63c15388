* lossless current-mirror integrator: nmos diode on a grounded capacitor, its
* current copied through a pmos mirror back into the same node so the diode's
* conductance is cancelled and the node integrates what enters it
* the copy and the pmos mirror are cascoded so every copy sees its diode's vds
.subckt integrator vdd vss x y vcn vcp pd pdb
* diode and feedback copy, w/l 0.92 gives gm = 40 us at 10.2 ua (tt).
* strong inversion keeps the noise per signal current low, and 65 um2 of
* gate holds down their flicker noise, which leaves room for the thermal
* noise of the wider pmos mirror
xmd x x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.7 l=8.4 ad=2.23 as=2.23 pd=15.98 ps=15.98
xmf nf x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.7 l=8.4 ad=2.23 as=2.23 pd=15.98 ps=15.98
xmfc y vcn nf vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* pmos mirror
* 16/6 runs at gm/id near 4 (tt) and needs 1.67 v at code 30 at ss, 85 c,
* 3.0 v, where 8/8 needed 2.2 v and pushed both copies' cascodes out of
* saturation. its vth mismatch reaches lp 1:1 through r_o, and at 20/2 it set
* most of the output offset. the y node's pole adds gm_n*c_y/gm_p to each
* node's capacitance
xmpd y y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpf pf y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
* body at source to avoid the body effect eating the 0.4 v left at ss_cold
xmpfc x vcp pf pf sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* power-down clamps
xmcx x pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcy y pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends integrator

* cascode bias replicas, fed 2 ua from bias_dac on vcn and vcp: a fifth of
* the integrator current, so the cascodes hold the copies' drains at the
* diodes' own voltages
.subckt cascode_bias vdd vss vcn vcp pd pdb
xmn1 rn rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.89 l=8.4 ad=0.55 as=0.55 pd=4.36 ps=4.36
xmn2 vcn vcn rn vss sky130_fd_pr__nfet_g5v0d10v5 w=2.45 l=1 ad=0.71 as=0.71 pd=5.48 ps=5.48
xmp1 rp rp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=6 ad=0.93 as=0.93 pd=6.98 ps=6.98
xmp2 vcp vcp rp rp sky130_fd_pr__pfet_g5v0d10v5 w=4.9 l=1 ad=1.42 as=1.42 pd=10.4 ps=10.4

* power-down clamps
xmcn vcn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp vcp pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cascode_bias

* one half's loop copies: io3 = ii - io2 - io1 is summed on x1, and io2 is
* handed on to x2; copies match the integrator devices they mirror
.subckt summer_half vdd vss vcp x1 y1 x2
* -io2 into x1, drain at x1 like its diode, so no cascode. wider than the
* diode to take back the excess phase of the pmos mirrors, which raises q
xmio2 x1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9.1 l=8.4 ad=2.64 as=2.64 pd=18.78 ps=18.78
* -io1 into x1, x1 and x2 both sit at one nmos vgs
xmio1 x1 x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.7 l=8.4 ad=2.23 as=2.23 pd=15.98 ps=15.98
* +io2 into x2 from the int1 pmos mirror, cascoded like its feedback copy
xmpo2 po2 y1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo2c x2 vcp po2 po2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends summer_half

* balanced core: int1 and int2 of halves a and b, each half's summing copies,
* and the output mirrors. half a's nmos copies sink and half b's pmos copies
* source, so each output node carries the difference of the halves with no dc
* c1 = 4 units and c2 = 8 units of one mim unit, bottom plate on vss
.subckt core vdd vss pd pdb vcn vcp x1a x2a x1b x2b lpi bpi
xbias vdd vss vcn vcp pd pdb cascode_bias

xint1a vdd vss x1a y1a vcn vcp pd pdb integrator
xint2a vdd vss x2a y2a vcn vcp pd pdb integrator
xint1b vdd vss x1b y1b vcn vcp pd pdb integrator
xint2b vdd vss x2b y2b vcn vcp pd pdb integrator

xhalfa vdd vss vcp x1a y1a x2a summer_half
xhalfb vdd vss vcp x1b y1b x2b summer_half

* lp = io1 of a less io1 of b
xmlpa nlpa x2a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.7 l=8.4 ad=2.23 as=2.23 pd=15.98 ps=15.98
xmlpac lpi vcn nlpa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* not cascoded: at ss_cold the pmos cascode level sits below vcm
xmlpb lpi y2b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bp = io2 of a less io2 of b
xmbpa nbpa x1a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.7 l=8.4 ad=2.23 as=2.23 pd=15.98 ps=15.98
xmbpac bpi vcn nbpa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmbpb bpi y1b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mim units of 18.9 um, about 0.74 pf: the extracted array reads about 5 % above
* the schematic and its routes add 0.35 pf at each c1 node and 0.5 pf at each c2
* node, and f0 is centred on the extraction

* c1, half a
xc1a1 x1a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc1a2 x1a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc1a3 x1a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc1a4 x1a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

* c2, half a
xc2a1 x2a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2a2 x2a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2a3 x2a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2a4 x2a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2a5 x2a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2a6 x2a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2a7 x2a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2a8 x2a vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

* c1, half b
xc1b1 x1b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc1b2 x1b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc1b3 x1b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc1b4 x1b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9

* c2, half b
xc2b1 x2b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2b2 x2b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2b3 x2b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2b4 x2b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2b5 x2b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2b6 x2b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2b7 x2b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
xc2b8 x2b vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
.ends core
