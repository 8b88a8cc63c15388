musbiquad lp driving the adc's switched sampling capacitor
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

* input held at vcm + 0.5 v, then at vcm - 0.5 v
.param side=1
vsrc src 0 {vcm+0.5*side}
ven ensrc 0 {vdd}

* sample timing
* 2 us enabled before the first sample, then four samples, each a reset phase and a track phase
.param tstart=2u period=4u treset=100n tgap=5n tedge=2n
vreset reset 0 pulse(0 1 {tstart} {tedge} {tedge} {treset} {period})
vtrack track 0 pulse(0 1 {tstart+treset+tgap} {tedge} {tedge} {period-treset-2*tgap-2*tedge} {period})

* adc input stage
ssample lp sampled track 0 sampleswitch
sreset sampled 0 reset 0 resetswitch
csample sampled 0 2p
.model sampleswitch sw vt=0.5 ron=500 roff=1e12
.model resetswitch sw vt=0.5 ron=5 roff=1e12

.save v(lp) v(sampled) v(track) v(vdd)
.control
* the fixture's clp stands for this same adc, so it is taken out to avoid loading lp twice
alter clp 1e-18
tran 2n 17.99u 0 5n
write adc.raw v(lp) v(sampled) v(track) v(vdd)

* reset restores clp, so it is taken out again
alterparam side=-1
reset
alter clp 1e-18
tran 2n 17.99u 0 5n
write adc_low.raw v(lp) v(sampled) v(track) v(vdd)
.endc
.end
