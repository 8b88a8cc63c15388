musbiquad lp driving the adc's switched sampling capacitor
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

* input held at vcm + 0.5 v, then at vcm - 0.5 v
.param side=1
vsrc src 0 {vcm+0.5*side}
ven ensrc 0 {vdd}

* sample timing
* lp starts from its operating point, so 1.1 us before the first sample
* covers the 1 us in which the post checks that it is flat
.param tstart=1.1u period=2u treset=100n tgap=5n tedge=2n
vreset reset 0 pulse(0 1 {tstart} {tedge} {tedge} {treset} {period})
vtrack track 0 pulse(0 1 {tstart+treset+tgap} {tedge} {tedge} {period-treset-2*tgap-2*tedge} {period})

* adc input stage
.param cadc=2p
ssample lp sampled track 0 sampleswitch
sreset sampled 0 reset 0 resetswitch
csample sampled 0 {cadc}
.model sampleswitch sw vt=0.5 ron=500 roff=1e12
.model resetswitch sw vt=0.5 ron=5 roff=1e12

.save v(lp) v(sampled) v(track) v(vdd)
.control
* the fixture's clp stands for this same adc, so it is taken out to avoid
* loading lp twice. reset restores it, so it goes after every reset
alter clp 1e-18

* two samples at each extreme, the last track phase cut at 1 us. the
* pull-up's edge after the kick lasts a few ns: 0.5 ns is the largest
* maximum step at which the overshoot has converged, and 5 ns read it
* 55 mV low at ff_hot
tran 0.5n 4.205u 0 0.5n
write adc.raw v(lp) v(sampled) v(track) v(vdd)

alterparam side=-1
reset
alter clp 1e-18
tran 0.5n 4.205u 0 0.5n
write adc_low.raw v(lp) v(sampled) v(track) v(vdd)

* the first sample again at half the step, to show that the step has
* converged
alterparam side=1
reset
alter clp 1e-18
tran 0.25n 2.205u 0 0.25n
write adc_half.raw v(lp) v(sampled) v(track) v(vdd)

alterparam side=-1
reset
alter clp 1e-18
tran 0.25n 2.205u 0 0.25n
write adc_low_half.raw v(lp) v(sampled) v(track) v(vdd)
.endc
.end
