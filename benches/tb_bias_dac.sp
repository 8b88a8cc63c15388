tb_bias_dac
.include ip/bias_dac.sp

.param code=16
.param enable=1
.param c4={floor(code/16)}
.param c3={floor(code/8)-2*floor(code/16)}
.param c2={floor(code/4)-2*floor(code/8)}
.param c1={floor(code/2)-2*floor(code/4)}
.param c0={code-2*floor(code/2)}

* gear, because trapezoidal ringing shows up in the held pins' currents
.options method=gear

vsup vdd 0 {vdd}
iiref iref 0 5u
ven enin 0 dc {enable*vdd} pulse(0 {vdd} 1u 5n 5n 1 2)
ren enin en 1k
vcode4 code4 0 {c4*vdd}
vcode3 code3 0 {c3*vdd}
vcode2 code2 0 {c2*vdd}
vcode1 code1 0 {c1*vdd}
vcode0 code0 0 {c0*vdd}

xdut vdd 0 iref en code4 code3 code2 code1 code0 pd pdb ibx1a ibx1b ibx2a ibx2b
+ itx1a itx1b taila tailb icasn icasp iolp iobp bias_dac

cpd pd 0 1p
cpdb pdb 0 1p

* output pins held at use voltages
vibx1a ibx1a 0 1.15
vibx1b ibx1b 0 1.15
vibx2a ibx2a 0 1.15
vibx2b ibx2b 0 1.15
vitx1a itx1a 0 1.15
vitx1b itx1b 0 1.15
vtaila taila 0 0.8
vtailb tailb 0 0.8
vicasn icasn 0 2.1
vicasp icasp 0 1.0
violp iolp 0 0.9
viobp iobp 0 0.9

.save i(vsup) i(vibx1a) i(vibx1b) i(vibx2a) i(vibx2b) i(vitx1a) i(vitx1b) i(vtaila) i(vtailb)
+ i(vicasn) i(vicasp) i(violp) i(viobp)

.control
* sourced pins read positive, sunk pins negative
set sourcing = ( vibx1a vibx1b vicasn violp viobp )
set sinking = ( vibx2a vibx2b vitx1a vitx1b vtaila vtailb vicasp )

* code 16, enabled
op
let ibx1a = i(vibx1a)
let ibx1b = i(vibx1b)
let ibx2a = -i(vibx2a)
let ibx2b = -i(vibx2b)
let err_a = abs(ibx1a/(2*ibx2a) - 1)
let err_b = abs(ibx1b/(2*ibx2b) - 1)
let err_x1 = abs(ibx1b/ibx1a - 1)
let err_x2 = abs(ibx2b/ibx2a - 1)
let ratio_err_pct = 100*max(max(err_a, err_b), max(err_x1, err_x2))
let ib16_ua = 1e6*ibx2a
let it_ua = -1e6*i(vtaila)
let it_err_pct = 100*max(abs(i(vitx1a)/i(vtaila) - 1), abs(i(vitx1b)/i(vtailb) - 1))
let icas_ua = 1e6*i(vicasn)
let icasp_ua = -1e6*i(vicasp)
let io_ua = 1e6*i(violp)
let sourced = i(vibx1a) + i(vibx1b) + i(vicasn) + i(violp) + i(viobp)
let own_ua = 1e6*(-i(vsup) - 5e-6 - sourced)
let supply_ua = -1e6*i(vsup)
echo "ib16_ua = $&ib16_ua"
echo "ratio_err_pct = $&ratio_err_pct"
echo "it_ua = $&it_ua"
echo "it_err_pct = $&it_err_pct"
echo "icas_ua = $&icas_ua"
echo "icasp_ua = $&icasp_ua"
echo "io_ua = $&io_ua"
echo "own_ua = $&own_ua"
echo "supply_ua = $&supply_ua"

* settled currents for the wake check
set finals = ( )
foreach out $sourcing $sinking
  let settled = i($out)
  set finals = ( $finals "$&settled" )
end

* output resistance, each pin moved 0.1 v either way
set rout = 1e12
foreach out vibx1a vibx2a vitx1a
  alter $out dc = 1.25
  op
  let ihigh = i($out)
  set ihigh = "$&ihigh"
  alter $out dc = 1.05
  op
  let r = abs(0.2/($ihigh - i($out)))/1e6
  let rmin = min($rout, r)
  set rout = "$&rmin"
  alter $out dc = 1.15
end
echo "rout_mohm = $rout"

* code sweep
set mono = 1
set previous = -1
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $step
  reset
  op
  let ib = -1e6*i(vibx2a)
  if ib <= $previous
    set mono = 0
  end
  set previous = "$&ib"
  if $step = 0
    echo "ib0_ua = $&ib"
  end
  if $step = 31
    echo "ib31_ua = $&ib"
  end
end
echo "mono = $mono"

* wake from power-down at code 16, en rises at 1 us
alterparam code = 16
reset
tran 2n 3u 0 2n
let late = 0
let k = 1
foreach out $sourcing $sinking
  set settled = $finals[$&k]
  let k = k + 1
  let outside = abs(i($out)/$settled - 1) gt 0.01
  let last = vecmax(time*outside)
  let late = max(late, last)
end
let settle_us = 1e6*(late - 1e-6)
echo "settle_us = $&settle_us"

* power-down current
alterparam enable = 0
reset
op
let off_na = 1e9*(-i(vsup) - 5e-6)
echo "off_na = $&off_na"
.endc
.end
