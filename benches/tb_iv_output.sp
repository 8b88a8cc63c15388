tb_iv_output: closed loop, supply, bandwidth, phase lag, thd, power-down
.include ip/iv_output.sp

vsup vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}
iref vdd ibias dc 5u
xdut vdd 0 vcm inn out out ibias pd pdb iv_output

* adc sampling capacitor
cload out 0 2p
* estimate of the summer output mirrors and wiring at inn
cinn inn 0 150f
iin 0 inn dc 0 ac 1 sin(0 5u 100k)

.control
save out vcm vdd xdut.gate vsup#branch

* supply, enabled, with the 5 uA reference
op
let iq_ua = -i(vsup)*1e6
let out_zero = v(out)
set out_dc = $&out_zero
let vdd_now = v(vdd)
set vdd_value = $&vdd_now
echo "iq_ua = $&iq_ua"

* input currents for out at vcm and vcm +/- 0.5 V, from the measured transresistance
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
echo "bw_mid_mhz = $bwlist[1]"

* 5 uA peak at 100 kHz, five periods to settle, five analysed
alter @iin[dc] = 0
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

* power-down, reference off with it
alter @vpd[dc] = $vdd_value
alter @vpdb[dc] = 0
alter @iref[dc] = 0
op
let off_na = -i(vsup)*1e9
echo "off_na = $&off_na"
option temp = 85
op
let off_hot_na = -i(vsup)*1e9
echo "off_hot_na = $&off_hot_na"
.endc

.end
