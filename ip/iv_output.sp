.subckt iv_output vdd vss vcm inn replica fb out ibias pd pdb

* bias from ibias, 1 uA units
* ratios are set by unit count, because ratios by width mirrored about 25 % low here
xbias1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias2 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias3 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias4 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias5 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a quarter unit by length, for 2.25 uA in the tail
xtail3 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdio pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one-stage ota, weak-inversion pair
* the inn side pulls the gate down through the nmos mirror, so the loop
* needs no second stage. l = 4 mirrors keep its gain near 50 dB, which holds
* the stage's own thd near -60 dBc
xin1 mirror_a inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin2 mirror_b vcm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlda mirror_a mirror_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldb mirror_b mirror_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpa sink mirror_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb gate mirror_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xska sink sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xskb gate sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole at the gate
* 0.5 pf straight to vss keeps the output follower's kick to about a seventh on the
* gate. 0.24 pf through 30 kohm adds a zero near the pole of r_o with the
* core's capacitance at inn, for 50 deg or more at every corner
xcg gate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrg1 gate rg1 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg3 rg2 cgz vss sky130_fd_pr__res_high_po w=0.69 l=20
xcgz cgz vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* replica follower, which alone closes the loop through r_o
* a flipped follower holds its current at 0.5 uA whatever r_o draws, so its
* vsg matches the output follower's, whose load is only capacitive.
* the 7.5 uA pull-up covers the 5.6 uA that r_o takes at vcm + 0.5 V with
* low resistors, plus the replica. with 7 uA the sink under it cut off after
* a kick at ss, -40 C with low passives, and lp took 340 ns to settle
xrep x gate replica replica sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrb x ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm replica x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp1 replica pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp2 replica pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp3 replica pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp4 replica pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp5 replica pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp6 replica pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp7 replica pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp8 replica pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output follower, eleven times the replica at eleven times its current
* the adc's kick lands here, outside the loop, so the ota does not wind up.
* 5.5 uA puts its pole with 2 pF near 12 mhz. narrower gives less kick on
* the gate, but lifts the output floor past 1.2 V at ss, -40 C
xfol sense gate out out sky130_fd_pr__pfet_g5v0d10v5 w=110 l=0.5 ad=15.95 as=15.95 pd=111 ps=111
xsrc1 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc2 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc3 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc4 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc5 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc6 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up switched on while the output follower starves
* short compares a third of the follower's current with 0.33 uA. the diode
* pair caps its swing at two nmos vgs, so that it turns the pull-up off
* within nanoseconds once the follower conducts again
xsense sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy short sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthr short pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc1 short short zmid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc2 zmid zmid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzi pullg short vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* an inverter rather than a pbias source, because pullg's 3.3 V swing coupled
* into pbias and left a 60 ns tail on every pmos source
xzp pullg short vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu out pullg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the kick itself pulls pullg down before the comparator has moved
xcff pullg out sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* feedback resistor, 10 units
xro1 fb ro1 vss sky130_fd_pr__res_high_po w=0.69 l=20
xro2 ro1 ro2 vss sky130_fd_pr__res_high_po w=0.69 l=20
xro3 ro2 ro3 vss sky130_fd_pr__res_high_po w=0.69 l=20
xro4 ro3 ro4 vss sky130_fd_pr__res_high_po w=0.69 l=20
xro5 ro4 ro5 vss sky130_fd_pr__res_high_po w=0.69 l=20
xro6 ro5 ro6 vss sky130_fd_pr__res_high_po w=0.69 l=20
xro7 ro6 ro7 vss sky130_fd_pr__res_high_po w=0.69 l=20
xro8 ro7 ro8 vss sky130_fd_pr__res_high_po w=0.69 l=20
xro9 ro8 ro9 vss sky130_fd_pr__res_high_po w=0.69 l=20
xro10 ro9 inn vss sky130_fd_pr__res_high_po w=0.69 l=20

* power-down
* xoffb assumes the bias_dac source is off in power-down, or its 5 uA flows to vss
xoffb ibias pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp pbias pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffg gate pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffx x pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs short pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffu pullg pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends iv_output
