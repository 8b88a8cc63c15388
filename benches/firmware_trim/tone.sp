musbiquad firmware trim, one code from power-up with a tone on in
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

* code, adc capacitance, en edge and the adc's switch controls, from the
* procedure's schedule
.include schedule.inc

* tone from the firmware, which knows its phase: zero at time zero, held at
* the trough from hold on
bsrc src 0 v = {vcm} + {amplitude}*(time < {hold} ? sin(2*pi*{tone}*time) : -1)

* adc: multiplexer switches onto one capacitor, reset to 0 v before each track phase
slp lp sampled tracklp 0 sampleswitch
sin in sampled trackin 0 sampleswitch
sreset sampled 0 reset 0 resetswitch
csample sampled 0 {cadc}
.model sampleswitch sw vt=0.5 ron=500 roff=1e12
.model resetswitch sw vt=0.5 ron=5 roff=1e12

.save v(lp) v(in) v(sampled) v(tracklp) v(trackin) v(vdd)
.control
* the fixture's clp stands for this same adc, so it is taken out to avoid loading lp twice
alter clp 1e-18
tran 2n $STOP 0 $STEP
write tone.raw v(lp) v(in) v(sampled) v(tracklp) v(trackin) v(vdd)
.endc
.end
