bias_dac pins: en and code levels that switch, and the reference in power-down

vsupply vdd 0 {vdd}
iref iref 0 5u
ven en 0 {vdd}
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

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
op
let supply_v = v(vdd)
set supply = $&supply_v

* en level where pd crosses half the supply
dc ven 0 $supply 0.01
let half = $supply/2
let en_switch = -1
meas dc en_switch when v(pd)=half fall=1
if en_switch < 0
  echo "error: pd never crossed half the supply"
  quit 1
end
let en_switch_v = en_switch
echo "en_switch_v = $&en_switch_v"

* code4 level where bit 4 delivers half of its current into ibx2a
dc vcode4 0 $supply 0.01
let ib = -i(vibx2a)
let ib_mid = (ib[0] + ib[length(ib)-1])/2
let code_switch = -1
meas dc code_switch when ib=ib_mid rise=1
if code_switch < 0
  echo "error: bit 4 never switched"
  quit 1
end
let ib_full = ib[0] + 0.99*(ib[length(ib)-1] - ib[0])
let code_full = -1
meas dc code_full when ib=ib_full rise=1
if code_full < 0
  echo "error: bit 4 never reached 99 % of its current"
  quit 1
end
let code_switch_v = code_switch
let code_full_v = code_full
let bit4_ua = 1e6*(ib[length(ib)-1] - ib[0])
echo "code_switch_v = $&code_switch_v"
echo "code_full_v = $&code_full_v"
echo "bit4_ua = $&bit4_ua"

* powered down: the reference diode keeps the bench's iref
alter ven dc = 0
op
let iref_off_v = v(iref)
let off_ua = 1e6*(-i(vsupply))
let own_off_na = 1e9*(-i(vsupply) - 5e-6)
echo "iref_off_v = $&iref_off_v"
echo "supply_off_ua = $&off_ua"
echo "own_off_na = $&own_off_na"
.endc
.end
