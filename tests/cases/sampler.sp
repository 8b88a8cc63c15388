adc sampling of ideal tones for the firmware trim's sample reader
.param vdd=3.3 vcm=1.8
.include schedule.inc

vdd vdd 0 {vdd}
ren ensrc 0 1k

* tone on in through the fixture's 1 kohm, held at its trough from hold on
bsrc src 0 v = {vcm} + {amplitude}*(time < {hold} ? sin(2*pi*{tone}*time) : -1)
rin src in 1k

* lp as an ideal tone, a fifth of the input's amplitude, lagging by 60 deg,
* then held a quarter of the input's amplitude below vcm
blp lp 0 v = {vcm} + {amplitude}*(time < {hold} ? 0.2*sin(2*pi*{tone}*time - pi/3) : -0.25)

slp lp sampled tracklp 0 sampleswitch
sin in sampled trackin 0 sampleswitch
sreset sampled 0 reset 0 resetswitch
csample sampled 0 {cadc}
.model sampleswitch sw vt=0.5 ron=500 roff=1e12
.model resetswitch sw vt=0.5 ron=5 roff=1e12

.control
tran 2n $STOP 0 5n
write tone.raw v(lp) v(in) v(sampled) v(tracklp) v(trackin) v(vdd)
.endc
.end
