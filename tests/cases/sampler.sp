adc sampling of ideal tones for the firmware trim's sample reader
.param vdd=3.3 vcm=1.8
.include schedule.inc

vdd vdd 0 {vdd}
ren ensrc 0 1k

* tone on in through the fixture's 1 kohm
vsrc src 0 sin({vcm} {amplitude} {tone} 0 0 0)
rin src in 1k

* lp as an ideal tone, a fifth of the input's amplitude, lagging by 60 deg
vlp lp 0 sin({vcm} {amplitude/5} {tone} 0 0 -60)

slp lp sampled tracklp 0 sampleswitch
sin in sampled trackin 0 sampleswitch
sreset sampled 0 reset 0 resetswitch
csample sampled 0 2p
.model sampleswitch sw vt=0.5 ron=500 roff=1e12
.model resetswitch sw vt=0.5 ron=5 roff=1e12

.control
tran 2n $STOP 0 5n
write tone.raw v(lp) v(in) v(sampled) v(tracklp) v(trackin) v(vdd)
.endc
.end
