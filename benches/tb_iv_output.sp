tb_iv_output: supply, output floor, transimpedance, distortion at 100 kHz, resistive loads and power-down of one output stage

.include $ROOT/benches/iv_output_fixture.inc

.control
save out inn fb vcm xdut.gate vsup#branch

* supply at rest, from the end of a transient
tran 10n 10u
meas tran supply_a avg i(vsup) from=8u to=10u
let supply_ua = -supply_a*1e6
let out_rest = v(out)[length(v(out))-1]
let inn_rest = v(inn)[length(v(inn))-1]
let offset_mv = 1000*(out_rest - v(vcm)[0])
let inn_mv = 1000*(inn_rest - v(vcm)[0])
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
echo "inn_mv = $&inn_mv"
if abs(offset_mv) > 50
  echo "tb_iv_output: output not at vcm at rest"
  quit 1
end

* output floor: input current that pulls out down until the follower's gate reaches 0.1 V
op
let inn_op_mv = 1000*(v(inn) - v(vcm))
if abs(inn_op_mv) > 50
  echo "tb_iv_output: operating point of the core off vcm"
  quit 1
end
dc iin 0 20u 0.1u
let out_low = v(vcm)[0] - 0.5
let out_floor = -1
let gate_lo = -1
meas dc out_floor find v(out) when v(xdut.gate)=0.1 fall=1
meas dc gate_lo find v(xdut.gate) when v(out)=$&out_low fall=1
if out_floor < 0
  echo "tb_iv_output: the gate never reached 0.1 V"
  quit 1
end
if gate_lo < 0
  echo "tb_iv_output: out never reached vcm - 0.5 V"
  quit 1
end
let out_floor_v = out_floor
let gate_lo_v = gate_lo
echo "out_floor_v = $&out_floor_v"
echo "gate_lo_v = $&gate_lo_v"

* input currents for out at vcm and vcm +/- 0.5 V, from the measured transresistance
alter @iin[dc] = 0
op
let out_zero = v(out)
set out_dc = $&out_zero
alter @iin[dc] = 5u
op
let rt = ($out_dc - v(out))/5u
let i_hi = ($out_dc - v(vcm) - 0.5)/rt
let i_lo = ($out_dc - v(vcm) + 0.5)/rt
set ilist = ( 0 $&i_hi $&i_lo )
let zt_kohm = rt/1e3
set zt_value = $&zt_kohm
set bwlist = ( )
set laglist = ( )
set peaklist = ( )

* transimpedance: bandwidth, peaking and phase lag at 1 MHz against 10 kHz
foreach iset $ilist
  alter @iin[dc] = $iset
  op
  ac dec 40 1k 1g
  let zt_db = db(v(out))
  let zt_ph = 180/pi*cph(-v(out))
  let zt_ref = zt_db[0]
  let bw = -1
  let ph_10k = 1e9
  let ph_1m = 1e9
  meas ac bw when zt_db=zt_ref-3 fall=1
  meas ac ph_10k find zt_ph at=10e3
  meas ac ph_1m find zt_ph at=1e6
  if bw < 0
    echo "tb_iv_output: no -3 dB point"
    quit 1
  end
  if ph_1m > 1e8
    echo "tb_iv_output: no phase at 1 MHz"
    quit 1
  end
  let lag = ph_10k - ph_1m
  let peak = vecmax(zt_db) - zt_ref
  let bw_m = bw/1e6
  set bwlist = ( $bwlist $&bw_m )
  set peaklist = ( $peaklist $&peak )
  set laglist = ( $laglist $&lag )
end
echo "zt_kohm = $zt_value"
echo "bw_mid_mhz = $bwlist[1]"
echo "zt_peak_mid_db = $peaklist[1]"
echo "lag_mid_deg = $laglist[1]"
echo "lag_hi_deg = $laglist[2]"
echo "lag_lo_deg = $laglist[3]"

* 100 kohm to vss, then to vdd: the pin's ripple over its last microsecond and
* its shift from the unloaded level, at each level
set ripplelist = ( )
set shiftlist = ( )
foreach iset $ilist
  alter @iin[dc] = $iset
  alter @iin[sin] = [ $iset 0 100k ]
  alter rlow 1e12
  alter rhigh 1e12
  tran 2n 3u 0 2n
  meas tran free_avg avg v(out) from=2u to=3u
  set free_v = $&free_avg
  foreach side low high
    alter rlow 1e12
    alter rhigh 1e12
    alter r$side 100k
    tran 2n 3u 0 2n
    meas tran out_max max v(out) from=2u to=3u
    meas tran out_min min v(out) from=2u to=3u
    meas tran out_avg avg v(out) from=2u to=3u
    let ripple = 1000*(out_max - out_min)
    let shift = 1000*abs(out_avg - $free_v)
    set ripplelist = ( $ripplelist $&ripple )
    set shiftlist = ( $shiftlist $&shift )
  end
end
alter rlow 1e12
alter rhigh 1e12
if $#shiftlist <> 6
  echo "tb_iv_output: resistive load runs incomplete"
  quit 1
end
let ripples = vector(6)
let shifts = vector(6)
let k = 0
foreach value $ripplelist
  let ripples[k] = $value
  let k = k + 1
end
let k = 0
foreach value $shiftlist
  let shifts[k] = $value
  let k = k + 1
end
let load_ripple_mv = vecmax(ripples)
let load_shift_mv = vecmax(shifts)
echo "load_ripple_mv = $&load_ripple_mv"
echo "load_shift_mv = $&load_shift_mv"
echo "shift_low_mid_mv = $shiftlist[1]"
echo "shift_high_mid_mv = $shiftlist[2]"
echo "shift_low_hi_mv = $shiftlist[3]"
echo "shift_high_hi_mv = $shiftlist[4]"
echo "shift_low_lo_mv = $shiftlist[5]"
echo "shift_high_lo_mv = $shiftlist[6]"

* 5 uA peak at 100 kHz (1 Vpp at out), five periods to settle, five analysed
alter @iin[dc] = 0
alter @iload[dc] = 0
alter @iin[sin] = [ 0 5u 100k ]
tran 5n 100u 0 5n
linearize out
let first = 10000
let last = 19999
let tw = time[first,last]
let vo = v(out)[first,last]
let w0 = 2*pi*100e3
let a1 = 2*mean(vo*cos(w0*tw))
let b1 = 2*mean(vo*sin(w0*tw))
let h1 = sqrt(a1^2 + b1^2)
let hsum = 0
let k = 2
while k < 10
  let ak = 2*mean(vo*cos(k*w0*tw))
  let bk = 2*mean(vo*sin(k*w0*tw))
  let hsum = hsum + ak^2 + bk^2
  let k = k + 1
end
let thd_dbc = 10*log10(hsum)-20*log10(h1)
let out_pk_v = h1
echo "thd_dbc = $&thd_dbc"
echo "out_pk_v = $&out_pk_v"

* power-down through bias_dac, as en does it in the filter
alter @ven[dc] = 0
alter @iin[sin] = [ 0 0 100k ]
tran 10n 10u
meas tran off_a avg i(vsup) from=8u to=10u
let off_na = -off_a*1e9
echo "off_na = $&off_na"
.endc

.end
