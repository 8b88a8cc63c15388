* supplies, reference and common mode
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iref iref 0 5u

* tuning code, static
.param code=16
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}

* 1 kohm source on in and en, the bench drives src and ensrc
rin src in 1k
ren ensrc en 1k

xdut vdd 0 in vcm iref en code4 code3 code2 code1 code0 lp bp musbiquad

* adc sampling capacitors
clp lp 0 2p
cbp bp 0 2p
