tb_iv_output: supply, output floor, transimpedance, thd and power-down of one output stage

vsup vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}
iref vdd ibias dc 5u
xdut vdd 0 vcm inn fb fb out ibias pd pdb iv_output

* adc sampling capacitor
cload out 0 2p
* estimate of the summer output mirrors and wiring at inn
cinn inn 0 150f
iin 0 inn dc 0 ac 1 sin(0 5u 100k)

.control
save out inn vcm vdd xdut.gate vsup#branch

* supply at rest, from the end of a transient
* the 5 uA bias current is subtracted, because bias_dac draws it
alter @iin[sin] = [ 0 0 100k ]
tran 10n 10u
meas tran supply_a avg i(vsup) from=8u to=10u
let supply_ua = -supply_a*1e6 - 5
let out_rest = v(out)[length(v(out))-1]
let offset_mv = 1000*(out_rest - v(vcm)[0])
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
if abs(offset_mv) > 50
  echo "tb_iv_output: output not at vcm at rest"
  quit 1
end

* output floor: input current that pulls out down until the follower's gate reaches 0.1 V
op
let vdd_now = v(vdd)
set vdd_value = $&vdd_now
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
set bwlist = ( )
set peaklist = ( )
set laglist = ( )
set zlist = ( )

* transimpedance: bandwidth, peaking and phase lag at 1 MHz against 10 kHz
foreach iset $ilist
  alter @iin[dc] = $iset
  op
  ac dec 40 1k 1g
  let zt_db = db(v(out))
  let zt_ph = 180/pi*cph(-v(out))
  let zt_ref = zt_db[0]
  let zt_k = mag(v(out)[0])/1e3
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
  set zlist = ( $zlist $&zt_k )
end

if $#laglist <> 3
  echo "tb_iv_output: transimpedance sweep incomplete"
  quit 1
end
let bws = vector(3)
let bws[0] = $bwlist[1]
let bws[1] = $bwlist[2]
let bws[2] = $bwlist[3]
let peaks = vector(3)
let peaks[0] = $peaklist[1]
let peaks[1] = $peaklist[2]
let peaks[2] = $peaklist[3]
let lags = vector(3)
let lags[0] = $laglist[1]
let lags[1] = $laglist[2]
let lags[2] = $laglist[3]
let bw_mhz = vecmin(bws)
let zt_peak_db = vecmax(peaks)
let lag_1m_deg = vecmax(lags)
echo "bw_mhz = $&bw_mhz"
echo "zt_kohm = $zlist[1]"
echo "zt_peak_db = $&zt_peak_db"
echo "lag_1m_deg = $&lag_1m_deg"
echo "lag_mid_deg = $laglist[1]"
echo "lag_hi_deg = $laglist[2]"
echo "lag_lo_deg = $laglist[3]"

* 5 uA peak at 100 kHz (1 Vpp at out), five periods to settle, five analysed
alter @iin[dc] = 0
alter @iin[sin] = [ 0 5u 100k ]
tran 5n 100u 0 5n
linearize out xdut.gate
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
let vgate_min_v = vecmin(v(xdut.gate)[first,last])
echo "thd_dbc = $&thd_dbc"
echo "out_pk_v = $&out_pk_v"
echo "vgate_min_v = $&vgate_min_v"

* power-down, bias current off with it
alter @vpd[dc] = $vdd_value
alter @vpdb[dc] = 0
alter @iref[dc] = 0
alter @iin[sin] = [ 0 0 100k ]
tran 10n 10u
meas tran off_a avg i(vsup) from=8u to=10u
let off_na = -off_a*1e9
echo "off_na = $&off_na"
.endc

.end
