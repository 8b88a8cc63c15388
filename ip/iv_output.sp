.subckt iv_output vdd vss vcm inn replica fb out ibias pd pdb sense drive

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
* needs no second stage. a strong-inversion pair slewed faster but lost
* 10 dB of thd at ss, -40 C, where the gate swings down to 0.2 V
xin1 mirror_a inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin2 mirror_b vcm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlda mirror_a mirror_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldb mirror_b mirror_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpa sink mirror_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb gate mirror_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xska sink sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xskb gate sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole at the gate, with a zero through 90 kohm near the pole of r_o
* and the core's output capacitance at inn. the pin follower's gate-bulk
* capacitance (about 140 fF while the adc's kick cuts it off) then moves the
* gate by a seventh of the kick
xcg gate vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xrg1 gate rg1 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg3 rg2 rg3 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg4 rg3 rg4 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg5 rg4 rg5 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg6 rg5 rg6 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg7 rg6 rg7 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg8 rg7 rg8 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrg9 rg8 cgz vss sky130_fd_pr__res_high_po w=0.69 l=20
xcgz cgz vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* replica follower, which alone closes the loop through r_o
* a flipped follower holds its current at 0.5 uA whatever r_o draws, so its
* vsg matches the pin's follower, whose current the driver below holds too.
* the 7.5 uA pull-up covers the 5.6 uA that r_o takes at vcm + 0.5 V with
* low resistors, plus the replica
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

* pin driver: follower held at 5 uA by a class-ab shunt loop
* ten times the replica at ten times its current, so lp sits at the replica's level.
* 5 uA puts the pin's pole with 10 pF near 1.5 MHz, against 0.9 MHz at 3 uA
xfol cas gate out out sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* cascode with its gate at vss, so the follower's drain stays near 0.8 V while
* drive moves with the load. without it the follower's vsg followed its drain
* (dibl at l = 0.5) and 100 kohm to vdd shifted lp by 5.1 mV at ff_hot
xcas sense vss cas out sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* the follower's drain current is compared with 7 uA less the 2 uA that the
* class-ab control takes from pull, so any difference moves drive
xsk1 drive ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk2 drive ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk3 drive ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk4 drive ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk5 drive ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk6 drive ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsk7 drive ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA, for a pole at pull above the loop's crossover
xsrc1 pull pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc2 pull pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* floating class-ab control between the shunt gates. pull follows drive by the
* ratio of their transconductances, so xfn is narrower than its stack copy to keep
* that ratio, and the loop's gain, down at ss, -40 C, where xfn takes most of the 2 uA
xfn pull stackn drive vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xfp drive stackp pull vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* shunts, 0.5 uA and 5.3 uA at rest. the pull-up carries the follower's current as
* well, and its width gives the milliamperes that recharge the adc's capacitor.
* the wide sink keeps drive low, for the follower's cascode at ss, -40 C
xmn out drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmp out pull vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* while the pull-up carries more than about 20 uA, its copy's current above
* 1 uA feeds drive, so that the sink stops discharging the rc at drive while
* the adc's kick cuts the follower off. without it, and with xfn at 2/1, the
* 2 pF adc window at vcm + 0.5 V was 180 ns at tt against 106 ns
xbl bleed pull vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbth bleed ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd bleed bleed drive vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the adc's kick pulls pull down through this capacitor before drive has moved.
* larger recovers an 8 pF adc sooner but injects more of the pin's swing into pull
xcpull pull out sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* dominant pole of the shunt loop at drive, resistive above 1.3 MHz.
* 6 pF keeps 45 deg or more with 10 pF held (45.3 at ss, -40 C). a miller capacitor to the pin
* instead takes its current from the follower on every swing
xrz1 drive rz1 vss sky130_fd_pr__res_high_po w=0.69 l=20
xrz2 rz1 cz vss sky130_fd_pr__res_high_po w=0.69 l=20
xcz cz vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* class-ab bias, two diode stacks of 0.5 uA
* each stack is a copy of its shunt and of its floating device, which sets
* the shunts' rest currents through the width ratios 36/27 and 60/1.05 and the
* floating devices' shares of the 2 uA at pull
xnfeed stackn pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2 stackn stackn stackn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1 stackn1 stackn1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xpfeed stackp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2 stackp stackp stackp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1 stackp1 stackp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=0.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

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
xoffn drive pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffu pull pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the stacks float once their feeds are off, and a floating stackp left xfp on
* between xoffu and xoffn (297 nA at ss, -40 C)
xoffsp stackp pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffsn stackn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends iv_output
