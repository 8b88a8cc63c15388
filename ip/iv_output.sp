.subckt iv_output vdd vss vcm inn fb out ibias pd pdb

* bias from ibias, 1 uA units
* ratios are set by unit count, because ratios by width mirrored about 25 % low here
xbias1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias2 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias3 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias4 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias5 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdio pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, weak inversion
* inn drives the diode side so that the second stage inverts the right way
xin1 mirror_a inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin2 mirror_b vcm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos loads and mirrors
xlda1 mirror_a mirror_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldb1 mirror_b mirror_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpa1 first mirror_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb1 sink mirror_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos mirror sets the first stage output at the second stage vgs
* 8/1 units keep xcs near weak inversion, for more gm at the gate node pole
xska1 sink sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xskb1 first sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, 4 uA, same current density as xska
* weak inversion keeps xcs saturated with its drain down near 0.1 V
xcs gate first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcl1 gate pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl2 gate pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl3 gate pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl4 gate pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation
* 0.72 pf sets the ota gain-bandwidth near 5 mhz, which sets the phase lag at 1 mhz.
* at 0.8 pf the stage's pole bent the filter's response past the second-order fit,
* and at 0.65 pf the phase margin fell to 45 deg at ff, 85 c.
* 60 kohm puts the zero in the left half plane. 70 kohm flattened the loop gain
* above crossover and left 5 dB of gain margin at ss, -40 C
xrz1 first zero_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrz2 zero_1 zero_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrz3 zero_2 zero_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrz4 zero_3 zero_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrz5 zero_4 zero_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrz6 zero_5 zero vss sky130_fd_pr__res_high_po w=0.69 l=20
xcc zero gate sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* follower and its 10 uA source
* at out = vcm - 0.5 V it carries 15 uA in weak inversion, so its gate stays
* above 0.1 V down to out = 1.17 V at ss, -40 C. wider gains little, because
* vth sets most of vsg, and its gate capacitance costs gain margin
xfol vss gate out out sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58
xsrc1 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc2 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc3 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc4 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc5 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc6 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc7 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc8 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc9 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc10 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
xofff first pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp pbias pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffg gate pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends iv_output
