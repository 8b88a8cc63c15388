ivloop: loop gain of iv_output, broken between the replica follower and fb, tian injection

vsup vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0
vpdb pdb 0 {vdd}
ibias vdd ibias 5u
xdut vdd 0 vcm inn replica fb out ibias pd pdb iv_output

* adc sampling capacitor through its switch, or 100 fF of wiring alone
rsw out outs 500
cload outs 0 2p
* estimate of the summer output mirrors and wiring at inn
cinn inn 0 150f
iin 0 inn dc 0

* break: vt carries the voltage injection, it the current injection
vt fb replica dc 0 ac 1
it 0 replica dc 0 ac 0

.control
save out replica fb inn vcm vt#branch

* operating points: zero input, then out at vcm +/- 0.5 V from the measured transresistance
op
let out_zero = v(out)
set out_dc = $&out_zero
alter @iin[dc] = 5u
op
let rt = ($out_dc - v(out))/5u
let i_hi = ($out_dc - v(vcm) - 0.5)/rt
let i_lo = ($out_dc - v(vcm) + 0.5)/rt
set ilist = ( 0 $&i_hi $&i_lo )
set loadlist = ( 2p 100f )
set pmlist = ( )
set ugflist = ( )
set gmlist = ( )
set outlist = ( )
set failed = 0

foreach load $loadlist
  alter @cload[capacitance] = $load
  foreach iset $ilist
    alter @iin[dc] = $iset
    alter @vt[acmag] = 1
    alter @it[acmag] = 0
    op
    let out_op = v(out)
    set outlist = ( $outlist $&out_op )
    ac dec 40 10k 1g
    let tv = -v(replica)/v(fb)
    set vplot = $curplot
    alter @vt[acmag] = 0
    alter @it[acmag] = 1
    ac dec 40 10k 1g
    let ti = (1 + i(vt))/(-i(vt))
    let tl = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let tl_db = db(tl)
    let tl_ph = 180/pi*cph(tl)
    let ugf = -1
    let ph_x = 1e9
    meas ac ugf when tl_db=0 fall=1
    meas ac ph_x find tl_ph when tl_db=0 fall=1
    if ugf < 0
      set failed = 1
    end
    if ph_x > 1e8
      set failed = 1
    end
    let pm = 180 + ph_x
    let f180 = -1
    let ph_low = vecmin(tl_ph)
    if ph_low < -180
      meas ac f180 when tl_ph=-180 fall=1
    end
    let gm_x = -1000
    if f180 > 0
      meas ac gm_x find tl_db at=f180
    end
    let gain_margin = -gm_x
    set gmlist = ( $gmlist $&gain_margin )
    set pmlist = ( $pmlist $&pm )
    let ugf_mhz = ugf/1e6
    set ugflist = ( $ugflist $&ugf_mhz )
  end
end

if $failed = 1
  echo "ivloop: no loop crossover found"
  quit 1
end
if $#pmlist <> 6
  echo "ivloop: loop sweep incomplete"
  quit 1
end

* entries 1 to 3 carry the switched capacitor, 4 to 6 the wiring alone
let pms = vector(6)
let ugfs = vector(6)
let gms = vector(6)
let k = 0
foreach pm_value $pmlist
  let pms[k] = $pm_value
  let k = k + 1
end
let k = 0
foreach ugf_value $ugflist
  let ugfs[k] = $ugf_value
  let k = k + 1
end
let k = 0
foreach gm_value $gmlist
  let gms[k] = $gm_value
  let k = k + 1
end
let pm_switched = vecmin(pms[0,2])
let pm_alone = vecmin(pms[3,5])
let pm_min = vecmin(pms)
let gm_min = vecmin(gms)
let ugf_min = vecmin(ugfs)
echo "pm_deg = $&pm_min"
echo "pm_switched_deg = $&pm_switched"
echo "pm_alone_deg = $&pm_alone"
echo "pm_mid_deg = $pmlist[1]"
echo "pm_hi_deg = $pmlist[2]"
echo "pm_lo_deg = $pmlist[3]"
echo "gain_margin_db = $&gm_min"
echo "ugf_mhz = $&ugf_min"
echo "ugf_mid_mhz = $ugflist[1]"
echo "ugf_hi_mhz = $ugflist[2]"
echo "ugf_lo_mhz = $ugflist[3]"
echo "out_dc_v = $outlist[1]"
echo "out_hi_v = $outlist[2]"
echo "out_lo_v = $outlist[3]"
.endc

.end
