bias_dac alone, I_B over every code and the copies at code 16

* the code bits follow one swept source, so a single dc sweep covers every code
vcount count 0 16
bcode4 code4 0 v = {vdd}*(floor((v(count)+0.5)/16) - 2*floor((v(count)+0.5)/32))
bcode3 code3 0 v = {vdd}*(floor((v(count)+0.5)/8) - 2*floor((v(count)+0.5)/16))
bcode2 code2 0 v = {vdd}*(floor((v(count)+0.5)/4) - 2*floor((v(count)+0.5)/8))
bcode1 code1 0 v = {vdd}*(floor((v(count)+0.5)/2) - 2*floor((v(count)+0.5)/4))
bcode0 code0 0 v = {vdd}*(floor(v(count)+0.5) - 2*floor((v(count)+0.5)/2))

vsupply vdd 0 {vdd}
iref iref 0 5u
ven en 0 {vdd}

xdut vdd 0 iref en code4 code3 code2 code1 code0 pd pdb ibx1a ibx1b ibx2a ibx2b
+ itx1a itx1b taila tailb icasn icasp iolp iobp bias_dac

* output pins held near their levels in the filter at code 16
vibx1a ibx1a 0 1.3
vibx1b ibx1b 0 1.3
vitx1a itx1a 0 1.3
vitx1b itx1b 0 1.3
vibx2a ibx2a 0 1.25
vibx2b ibx2b 0 1.25
vtaila taila 0 0.9
vtailb tailb 0 0.9
vicasn icasn 0 2.5
vicasp icasp 0 0.4
violp iolp 0 1.0
viobp iobp 0 1.0

.control
* sourced pins read positive, sunk pins negative
dc vcount 0 31 1
let ib = -i(vibx2a)
if length(ib) ne 32
  echo "error: the code sweep stopped short"
  quit 1
end
let steps = ib[1,31] - ib[0,30]
let ib16_ua = 1e6*ib[16]
let ib0_ua = 1e6*ib[0]
let ib31_ua = 1e6*ib[31]
let step_min_na = 1e9*vecmin(steps)
let step_max_na = 1e9*vecmax(steps)
echo "ib16_ua = $&ib16_ua"
echo "ib0_ua = $&ib0_ua"
echo "ib31_ua = $&ib31_ua"
echo "step_min_na = $&step_min_na"
echo "step_max_na = $&step_max_na"

* ibx1 sources twice what ibx2 sinks, at mid and top code
let ratio = i(vibx1a)/(2*ib) - 1
let ratio16_err_pct = 100*ratio[16]
let ratio31_err_pct = 100*ratio[31]
echo "ratio16_err_pct = $&ratio16_err_pct"
echo "ratio31_err_pct = $&ratio31_err_pct"

* own current, less iref and what the sourced pins deliver
let sourced = i(vibx1a) + i(vibx1b) + i(vicasn) + i(violp) + i(viobp)
let own = -i(vsupply) - 5e-6 - sourced
let own_ua = 1e6*own[16]
echo "own_ua = $&own_ua"

* split between the halves, which reaches lp through R_O
let split = i(vibx1a) - i(vibx1b)
let ibx1_split_na = 1e9*split[16]
let split = i(vibx2a) - i(vibx2b)
let ibx2_split_na = 1e9*split[16]
let split = i(vitx1a) - i(vitx1b)
let itx1_split_na = 1e9*split[16]
let split = i(vtaila) - i(vtailb)
let tail_split_na = 1e9*split[16]
echo "ibx1_split_na = $&ibx1_split_na"
echo "ibx2_split_na = $&ibx2_split_na"
echo "itx1_split_na = $&itx1_split_na"
echo "tail_split_na = $&tail_split_na"

* tail current lost when taila falls to 0.4 v, as at ss, -40 c with in = vcm - 0.5 v
dc vtaila 0.4 0.9 0.5
let tail = -i(vtaila)
if length(tail) ne 2
  echo "error: the tail sweep stopped short"
  quit 1
end
let tail_drop_pct = 100*(1 - tail[0]/tail[1])
echo "tail_drop_pct = $&tail_drop_pct"
.endc
.end
