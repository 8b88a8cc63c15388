.subckt vi_stage vdd vss in vcm outa outb taila tailb pdb

* input pair, bodies at sources
* w/l 30 keeps 8 uA in weak inversion (gm*r_s 18 to 33) while vgs stays high
* enough to leave 0.25 v of vds at ss, -40 c, 3.0 v and in = vcm + 0.5 v
xm1 da in taila taila sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2 db vcm tailb tailb sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* degeneration r_s, 18 units
xr1 taila rs1 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr4 rs3 rs4 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr5 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr6 rs5 rs6 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr7 rs6 rs7 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr8 rs7 rs8 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr9 rs8 rs9 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr10 rs9 rs10 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr11 rs10 rs11 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr12 rs11 rs12 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr13 rs12 rs13 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr14 rs13 rs14 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr15 rs14 rs15 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr16 rs15 rs16 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr17 rs16 rs17 vss sky130_fd_pr__res_high_po w=0.69 l=20
xr18 rs17 tailb vss sky130_fd_pr__res_high_po w=0.69 l=20

* folding diodes
* 90 um2 each: the 360 um2 first cut lagged 8.5 deg at 1 mhz. w/l 10 keeps
* vsg near vth, which sets the pair's headroom
xm3 da da vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm4 db db vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* copies
xm5 ca da vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm6 cb db vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* copy cascodes
* gates on tailb, which stays within 15 mv of vcm - vgs over the input range.
* this holds the copies' vds near the diodes' vsg without a bias branch.
xm7 outa tailb ca vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm8 outb tailb cb vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* power-down pull-ups on the diode gates
xm9 da pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 db pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isolated p-wells, one deep n-well on vdd
* each 60/2 device sits in a p-well of about 250 um2 and 64 um perimeter
dwella taila vdd pw2dn_junction area=250 pj=64
dwellb tailb vdd pw2dn_junction area=250 pj=64
ddeep vss vdd ps2dn_junction area=1000 pj=130

* well junctions
* the kit's pw2dn and ps2dn subcircuits (libs.tech/combined) carry rs = 900e-12 ohm, which
* the area divides into a series conductance near 1e11 siemens. the solver then loses the
* current balance at taila and tailb, and the filter's operating point moves (lp at 1.07 v).
* these cards are the kit's without rs, as its pw2dn_noresistor.
* cj and cjsw are typical at every corner: each reference to the kit's corner parameters
* draws a random number and would reshuffle the filter's mismatch samples.
.model pw2dn_junction d level=3 tlevc=1
+ cj=3.824e-16 mj=0.33982 pb=0.58758 cjsw=3.743e-16 mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 ik=2080 bv=16.38 ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110
.model ps2dn_junction d level=3 tlevc=1
+ cj=7.743e-17 mj=0.49 pb=0.5348 cjsw=8.1664e-16 mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-17 jsw=8.1115e-16 n=1.0791 ik=2080 bv=16.95 ibv=0.00106
+ eg=1.17 xti=1.0 tref=30 gap1=0.000473 gap2=1110

.ends vi_stage
