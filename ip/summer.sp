* one half's loop copies: io3 = ii - io2 - io1 is summed on x1, and io2 is
* handed on to x2; copies match the integrator devices they mirror
.subckt summer_half vdd vss vcn vcp x1 y1 x2
* -io2 into x1, drain at x1 like its diode, so no cascode; 4% wider than
* the diode to take back the excess phase of the pmos mirrors (q 0.75 to 0.71)
xmio2 x1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.7 l=6 ad=1.65 as=1.65 pd=12.0 ps=12.0
* -io1 into x1, x1 and x2 both sit at one nmos vgs
xmio1 x1 x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=6 ad=1.6 as=1.6 pd=11.6 ps=11.6
* +io2 into x2 from the int1 pmos mirror, cascoded like its feedback copy
xmpo2 po2 y1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmpo2c x2 vcp po2 po2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends summer_half

* output mirrors: half a's nmos copies sink and half b's pmos copies source, so
* each output node carries the difference of the halves with no dc
.subckt summer vdd vss vcn vcp x1a y1a x2a y2a x1b y1b x2b y2b lpi bpi
xhalfa vdd vss vcn vcp x1a y1a x2a summer_half
xhalfb vdd vss vcn vcp x1b y1b x2b summer_half

* lp = io1 of a less io1 of b
xmlpa nlpa x2a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=6 ad=1.6 as=1.6 pd=11.6 ps=11.6
xmlpac lpi vcn nlpa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* not cascoded: at ss_cold the pmos cascode level sits below vcm
xmlpb lpi y2b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6

* bp = io2 of a less io2 of b
xmbpa nbpa x1a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=6 ad=1.6 as=1.6 pd=11.6 ps=11.6
xmbpac bpi vcn nbpa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmbpb bpi y1b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6

* wiring to the output stages, estimated until the core is drawn
cwlp lpi vss 50f
cwbp bpi vss 50f
.ends summer
