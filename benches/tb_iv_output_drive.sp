tb_iv_output_drive: dc load limits of one output stage, and its distortion at 1 MHz with 2 and 8 pF held

.include $ROOT/benches/iv_output_fixture.inc

.control
save out inn fb vcm xdut.gate vsup#branch

* input currents for out at vcm and vcm +/- 0.5 V, from the measured transresistance
op
let out_zero = v(out)
set out_dc = $&out_zero
alter @iin[dc] = 5u
op
let rt = ($out_dc - v(out))/5u
let i_hi = ($out_dc - v(vcm) - 0.5)/rt
let i_lo = ($out_dc - v(vcm) + 0.5)/rt
let i_pk = 0.5/rt
set ilist = ( 0 $&i_hi $&i_lo )
set ipeak = $&i_pk

* largest dc load within 5 mV of the unloaded level, at each level, both ways.
* the sweeps step by 1 uA from 0, so a point's index is its load in uA, and a
* load beyond the 100 uA sweep reads as 100 uA
set srclist = ( )
set snklist = ( )
foreach iset $ilist
  alter @iin[dc] = $iset
  alter @iload[dc] = 0
  foreach way 1 -1
    if $way = 1
      dc iload 0 100u 1u
    else
      dc iload 0 -100u -1u
    end
    let shift = abs(v(out) - v(out)[0])
    let limit_ua = 100
    let found = 0
    let k = 0
    while k < length(shift)
      if found = 0
        if shift[k] > 5m
          let limit_ua = k - 1
          let found = 1
        end
      end
      let k = k + 1
    end
    if $way = 1
      set srclist = ( $srclist $&limit_ua )
    else
      set snklist = ( $snklist $&limit_ua )
    end
  end
end
let srcs = vector(3)
let snks = vector(3)
let k = 0
foreach value $srclist
  let srcs[k] = $value
  let k = k + 1
end
let k = 0
foreach value $snklist
  let snks[k] = $value
  let k = k + 1
end
let load_source_ua = vecmin(srcs)
let load_sink_ua = vecmin(snks)
echo "load_source_ua = $&load_source_ua"
echo "load_sink_ua = $&load_sink_ua"
alter @iload[dc] = 0

alter @iin[dc] = 0

* 1 Vpp at the pin at 1 MHz, 2 pF and then 8 pF held, four periods to settle, four analysed.
* 0.5 ns maximum step. the replica's distortion is printed beside the pin's, because
* the shared gate limits both
alter @iin[sin] = [ 0 $ipeak 1meg ]
foreach held 2p 8p
  alter cload $held
  tran 0.5n 8u 0 0.5n
  linearize out fb
  let first = 8000
  let last = 15999
  let tw = time[first,last]
  let w0 = 2*pi*1e6
  foreach node out fb
    let vs = v($node)[first,last]
    let h1 = sqrt((2*mean(vs*cos(w0*tw)))^2 + (2*mean(vs*sin(w0*tw)))^2)
    let hsum = 0
    let k = 2
    while k < 10
      let hsum = hsum + (2*mean(vs*cos(k*w0*tw)))^2 + (2*mean(vs*sin(k*w0*tw)))^2
      let k = k + 1
    end
    let thd_node = 10*log10(hsum)-20*log10(h1)
    set thd_{$node}_$held = $&thd_node
    set pk_{$node}_$held = $&h1
  end
end
echo "thd_1mhz_dbc = $thd_out_2p"
echo "thd_1mhz_8p_dbc = $thd_out_8p"
echo "thd_1mhz_replica_dbc = $thd_fb_2p"
echo "thd_1mhz_8p_replica_dbc = $thd_fb_8p"
echo "out_pk_1mhz_v = $pk_out_2p"
echo "out_pk_1mhz_8p_v = $pk_out_8p"
alter cload 2p
.endc

.end
