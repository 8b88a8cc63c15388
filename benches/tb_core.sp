tb_core
.include ip/core.sp

* supplies, core powered down
vsupply vdd 0 {vdd}
vpd pd 0 {vdd}
vpdb pdb 0 0

* outputs held at the common mode
vlp lpi 0 {vcm}
vbp bpi 0 {vcm}

* capacitor nodes at vss, where the clamps hold them
vx1a x1a 0 dc 0 ac 0
vx2a x2a 0 dc 0 ac 0
vx1b x1b 0 dc 0 ac 0
vx2b x2b 0 dc 0 ac 0

xdut vdd 0 pd pdb vcn vcp x1a x2a x1b x2b lpi bpi core

.save i(vx1a) i(vx2a) i(vx1b) i(vx2b)

.control

* each node in turn, c = im(i) / (2 pi f) at 1 mhz
* the four runs land in plots ac1 to ac4, read back from const
alter @vx1a[acmag] = 1
ac lin 1 1meg 1meg
alter @vx1a[acmag] = 0
alter @vx2a[acmag] = 1
ac lin 1 1meg 1meg
alter @vx2a[acmag] = 0
alter @vx1b[acmag] = 1
ac lin 1 1meg 1meg
alter @vx1b[acmag] = 0
alter @vx2b[acmag] = 1
ac lin 1 1meg 1meg

setplot const
let omega = 2 * pi * 1e6
let c1a_pf = -imag(ac1.vx1a#branch) / omega * 1e12
let c2a_pf = -imag(ac2.vx2a#branch) / omega * 1e12
let c1b_pf = -imag(ac3.vx1b#branch) / omega * 1e12
let c2b_pf = -imag(ac4.vx2b#branch) / omega * 1e12

let c2_c1_ratio_a = c2a_pf / c1a_pf
let c2_c1_ratio_b = c2b_pf / c1b_pf
let c1_match_pct = (c1a_pf / c1b_pf - 1) * 100
let c2_match_pct = (c2a_pf / c2b_pf - 1) * 100
print c1a_pf c2a_pf c1b_pf c2b_pf c2_c1_ratio_a c2_c1_ratio_b c1_match_pct c2_match_pct

.endc

.end
