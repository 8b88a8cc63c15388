cascode bias of the core: vcp and its sink, and each cascoded copy's drain against its diode
.include $ROOT/ip/musbiquad.sp
.include $ROOT/benches/fixture.inc

vsrc src 0 dc {vcm}
ven ensrc 0 {vdd}

.control
op
let lp_offset_mv = 1000*(v(lp)-v(vcm))
let icasp_ua = 1e6*@m.xdut.xbias.xicasp.msky130_fd_pr__nfet_g5v0d10v5[id]
let vcp_v = v(xdut.vcp)
let vcn_v = v(xdut.vcn)
echo "lp_offset_mv = $&lp_offset_mv"
echo "icasp_ua = $&icasp_ua"
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"

* node names are those of the extracted core
* pmos copies and their diodes
let p1a = 1000*(v(xdut.xcore.xint1a_pf) - v(xdut.xcore.y1a))
let p2a = 1000*(v(xdut.xcore.xint2a_pf) - v(xdut.xcore.y2a))
let p1b = 1000*(v(xdut.xcore.xint1b_pf) - v(xdut.xcore.y1b))
let p2b = 1000*(v(xdut.xcore.xint2b_pf) - v(xdut.xcore.y2b))
let o2a = 1000*(v(xdut.xcore.xhalfa_po2) - v(xdut.xcore.y1a))
let o2b = 1000*(v(xdut.xcore.xhalfb_po2) - v(xdut.xcore.y1b))
* nmos copies and their diodes
let n1a = 1000*(v(xdut.xcore.xint1a_nf) - v(xdut.x1a))
let n2a = 1000*(v(xdut.xcore.xint2a_nf) - v(xdut.x2a))
let n1b = 1000*(v(xdut.xcore.xint1b_nf) - v(xdut.x1b))
let n2b = 1000*(v(xdut.xcore.xint2b_nf) - v(xdut.x2b))
echo "pf1a_mv = $&p1a"
echo "pf2a_mv = $&p2a"
echo "pf1b_mv = $&p1b"
echo "pf2b_mv = $&p2b"
echo "po2a_mv = $&o2a"
echo "po2b_mv = $&o2b"
echo "nf1a_mv = $&n1a"
echo "nf2a_mv = $&n2a"
echo "nf1b_mv = $&n1b"
echo "nf2b_mv = $&n2b"

let errors = vector(10)
let errors[0] = abs(p1a)
let errors[1] = abs(p2a)
let errors[2] = abs(p1b)
let errors[3] = abs(p2b)
let errors[4] = abs(o2a)
let errors[5] = abs(o2b)
let errors[6] = abs(n1a)
let errors[7] = abs(n2a)
let errors[8] = abs(n1b)
let errors[9] = abs(n2b)
let drain_error_mv = vecmax(errors)
let stack_v = v(vdd) - v(xdut.xcore.y1a) + v(xdut.x1a)
echo "drain_error_mv = $&drain_error_mv"
echo "diode_stack_v = $&stack_v"
.endc
.end
