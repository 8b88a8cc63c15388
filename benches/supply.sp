musbiquad supply current, active then powered down
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 {vcm}
ven ensrc 0 pwl(0 {vdd} 30u {vdd} 30.005u 0)

.save i(vdd)
.control
tran 10n 90u 0 10n

* the reference current is the bench's, so it is taken off
meas tran ivdd_active avg i(vdd) from=20u to=30u
meas tran ivdd_off avg i(vdd) from=70u to=90u
let active_ua = 1e6*(-ivdd_active-5u)
let off_na = 1e9*(-ivdd_off-5u)
echo "active_ua = $&active_ua"
echo "off_na = $&off_na"
.endc
.end
