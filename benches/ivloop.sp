ivloop: loop gains of iv_output, the transimpedance loop and the pin driver's shunt loop, tian injection

* the stage on its own supply, the filter at rest around it as in tb_iv_output
vsup vdd 0 {vdd}
vcore vddc 0 {vdd}
vvcm vcm 0 {vcm}
iref iref 0 5u
ven en 0 {vdd}
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
rin vcm in 1k
xbias vddc 0 iref en code4 code3 code2 code1 code0 pd pdb
+ x1a x1b x2a x2b x1a x1b taila tailb vcn vcp iblp ibbp bias_dac
xinput vddc 0 in vcm x1a x1b taila tailb pdb vi_stage
xcore vddc 0 pd pdb vcn vcp x1a x2a x1b x2b inn bpi core
xoutbp vddc 0 vcm bpi bpfb bpfb bp ibbp pd pdb bpdrive bpdrive iv_output
cbp bp 0 2p
xdut vdd 0 vcm inn replica fb out iblp pd pdb sense drive iv_output
cwpd pd 0 100f
cwpdb pdb 0 100f
cwtaila taila 0 20f
cwtailb tailb 0 20f
cwvcn vcn 0 50f
cwvcp vcp 0 50f

* held load on the pin, and the adc's capacitor through its switch
cload out 0 0.1p
rsw out outs 500
cadc outs 0 1e-18
iin 0 inn dc 0

* breaks: vt carries the voltage injection, it the current injection.
* loop 1 is the transimpedance loop, between the replica follower and fb;
* loop 2 the shunt loop, between the pin follower's drain and drive
vt1 fb replica dc 0 ac 0
it1 0 replica dc 0 ac 0
vt2 drive sense dc 0 ac 0
it2 0 sense dc 0 ac 0

.control
save out replica fb sense drive inn vcm vt1#branch vt2#branch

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
set pmlist = ( )
set ugflist = ( )
set failed = 0

* loads: 1 alone (0.1 pF), 2 held (10 pF), 3 switched (0.1 pF and the adc's 2 pF behind 500 ohm)
foreach loop 1 2
  foreach load 1 2 3
    if $load = 1
      alter cload 0.1p
      alter cadc 1e-18
    end
    if $load = 2
      alter cload 10p
      alter cadc 1e-18
    end
    if $load = 3
      alter cload 0.1p
      alter cadc 2p
    end
    foreach iset $ilist
      alter @iin[dc] = $iset
      alter @vt1[acmag] = 0
      alter @it1[acmag] = 0
      alter @vt2[acmag] = 0
      alter @it2[acmag] = 0
      if $loop = 1
        alter @vt1[acmag] = 1
        op
        ac dec 40 10k 2g
        let tv = -v(replica)/v(fb)
        set vplot = $curplot
        alter @vt1[acmag] = 0
        alter @it1[acmag] = 1
        ac dec 40 10k 2g
        let ti = (1 + i(vt1))/(-i(vt1))
      else
        alter @vt2[acmag] = 1
        op
        ac dec 40 10k 2g
        let tv = -v(sense)/v(drive)
        set vplot = $curplot
        alter @vt2[acmag] = 0
        alter @it2[acmag] = 1
        ac dec 40 10k 2g
        let ti = (1 + i(vt2))/(-i(vt2))
      end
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
      let ugf_mhz = ugf/1e6
      set pmlist = ( $pmlist $&pm )
      set ugflist = ( $ugflist $&ugf_mhz )
    end
  end
end

if $failed = 1
  echo "ivloop: no loop crossover found"
  quit 1
end
if $#pmlist <> 18
  echo "ivloop: loop sweep incomplete"
  quit 1
end

* entries by loop, then load (alone, held, switched), then level (vcm, +0.5 V, -0.5 V)
let pms = vector(18)
let ugfs = vector(18)
let k = 0
foreach value $pmlist
  let pms[k] = $value
  let k = k + 1
end
let k = 0
foreach value $ugflist
  let ugfs[k] = $value
  let k = k + 1
end
let pm_min = vecmin(pms)
let pm_alone = min(vecmin(pms[0,2]), vecmin(pms[9,11]))
let pm_held = min(vecmin(pms[3,5]), vecmin(pms[12,14]))
let pm_switched = min(vecmin(pms[6,8]), vecmin(pms[15,17]))
let pm_loop1 = vecmin(pms[0,8])
let pm_loop2 = vecmin(pms[9,17])
let pm_loop1_alone = vecmin(pms[0,2])
let pm_loop1_held = vecmin(pms[3,5])
let pm_loop1_switched = vecmin(pms[6,8])
let pm_loop2_alone = vecmin(pms[9,11])
let pm_loop2_held = vecmin(pms[12,14])
let pm_loop2_switched = vecmin(pms[15,17])
let ugf1_min = vecmin(ugfs[0,8])
let ugf1_max = vecmax(ugfs[0,8])
let ugf2_min = vecmin(ugfs[9,17])
let ugf2_max = vecmax(ugfs[9,17])
echo "pm_deg = $&pm_min"
echo "pm_alone_deg = $&pm_alone"
echo "pm_held_deg = $&pm_held"
echo "pm_switched_deg = $&pm_switched"
echo "pm_transimpedance_deg = $&pm_loop1"
echo "pm_driver_deg = $&pm_loop2"
echo "pm_transimpedance_alone_deg = $&pm_loop1_alone"
echo "pm_transimpedance_held_deg = $&pm_loop1_held"
echo "pm_transimpedance_switched_deg = $&pm_loop1_switched"
echo "pm_driver_alone_deg = $&pm_loop2_alone"
echo "pm_driver_held_deg = $&pm_loop2_held"
echo "pm_driver_switched_deg = $&pm_loop2_switched"
echo "ugf_transimpedance_min_mhz = $&ugf1_min"
echo "ugf_transimpedance_max_mhz = $&ugf1_max"
echo "ugf_driver_min_mhz = $&ugf2_min"
echo "ugf_driver_max_mhz = $&ugf2_max"
.endc

.end
