musbiquad supply rejection, vdd to lp at code 16
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 dc {vcm}
* en is tied to the supply, so it carries the same ripple
ven ensrc vdd 0

.control
op
let lp_offset_mv = 1000*(v(lp)-v(vcm))
echo "lp_offset_mv = $&lp_offset_mv"

alter @vdd[acmag] = 1
ac dec 20 1k 2meg
let rejection = -db(v(lp))
meas ac at_1k find rejection at=1k
meas ac at_100k find rejection at=100k
meas ac at_1meg find rejection at=1meg
let psrr_db = min(min(at_1k, at_100k), at_1meg)
echo "psrr_1k_db = $&at_1k"
echo "psrr_100k_db = $&at_100k"
echo "psrr_1meg_db = $&at_1meg"
echo "psrr_db = $&psrr_db"
.endc
.end
