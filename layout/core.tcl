# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc core.tcl

# sizes from ip/core.sp
set mim_side 18.9
set mirror_n_w 7.7
set mirror_n_l 8.4
set io2_w 9.1
set mirror_p_w 16
set mirror_p_l 6
set casc_n_w 10
set casc_p_w 20
set casc_l 1
set clamp_w 1
set clamp_l 0.5
set bias_n1_w 1.89
set bias_n1_l 8.4
set bias_n2_w 2.45
set bias_p1_w 3.2
set bias_p1_l 6
set bias_p2_w 4.9

# fingers: two a mirror device, one instance each for the a b c d d c b a order
set mirror_fingers 2
set casc_n_nf 2
set casc_p_nf 4

# spacing rules in use
set gap_n 1.0
set gap_well 3.5
set row_gap 2.0
set track_pitch 0.8
set track_h 0.4
set stub_w 0.2
set column_w 0.4
set column_cap_w 1.2
set column_space 0.4
set mim_gap_x 2.6
set mim_gap_y 1.5
set lane_pitch 4.0
set lane_margin 1.6

set nfet sky130::sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130::sky130_fd_pr__pfet_g5v0d10v5

drc off
snap internal
load core -silent

proc um {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
  box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
  paint $layer
}

proc shift {dx dy} {
  set ex [expr {round($dx * 200)}]
  set ey [expr {round($dy * 200)}]
  if {$ex > 0} { move e $ex } elseif {$ex < 0} { move w [expr {-$ex}] }
  if {$ey > 0} { move n $ey } elseif {$ey < 0} { move s [expr {-$ey}] }
}

# vias with their metal stretched along y for the directional enclosure rules
proc via1 {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
  rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
  rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

proc fixed_box {inst} {
  set bbox [cellname list property [instance list celldef $inst] FIXED_BBOX]
  return [lmap v $bbox {expr {$v / 200.0}}]
}

# device rows
# a slot is: name model w l nf drain gate source body gap
# slots run from the spine outward. half a is the mirror image of half b

# common-centroid order a b c d d c b a, one finger an instance
proc group {names models w l drains gates sources bodies} {
  set count [llength $names]
  set order {}
  for {set i 0} {$i < $count} {incr i} { lappend order $i }
  set slots {}
  foreach i [concat $order [lreverse $order]] finger [concat [lrepeat $count 0] [lrepeat $count 1]] {
    lappend slots [list [lindex $names $i]_$finger [lindex $models $i] [lindex $w $i] $l 1 \
      [lindex $drains $i] [lindex $gates $i] [lindex $sources $i] [lindex $bodies $i] {}]
  }
  return $slots
}

proc with_gaps {slots first next} {
  set out {}
  foreach slot $slots {
    lappend out [lreplace $slot end end [expr {[llength $out] ? $next : $first}]]
  }
  return $out
}

set nw [expr {$mirror_n_w / $mirror_fingers}]
set pw [expr {$mirror_p_w / $mirror_fingers}]
set io2_finger [expr {$io2_w / $mirror_fingers}]
set casc_n_finger [expr {$casc_n_w / $casc_n_nf}]
set casc_p_finger [expr {$casc_p_w / $casc_p_nf}]

# nmos mirrors on x1: diode, feedback copy, summer copy, bp output
set row_x1_a [with_gaps [group {int1a_md int1a_mf halfa_mio2 mbpa} {n n n n} [list $nw $nw $io2_finger $nw] \
  $mirror_n_l {x1a nf1a x1a nbpa} {x1a x1a x1a x1a} {vss vss vss vss} {vss vss vss vss}] 1.0 $gap_n]
set row_x1_b [with_gaps [group {int1b_md int1b_mf halfb_mio2 dummy_x1b} {n n n n} [list $nw $nw $io2_finger $nw] \
  $mirror_n_l {x1b nf1b x1b vss} {x1b x1b x1b vss} {vss vss vss vss} {vss vss vss vss}] 1.0 $gap_n]

# nmos mirrors on x2: diode, feedback copy, summer copy, lp output
set row_x2_a [with_gaps [group {int2a_md int2a_mf halfa_mio1 mlpa} {n n n n} [list $nw $nw $nw $nw] \
  $mirror_n_l {x2a nf2a x1a nlpa} {x2a x2a x2a x2a} {vss vss vss vss} {vss vss vss vss}] 1.0 $gap_n]
set row_x2_b [with_gaps [group {int2b_md int2b_mf halfb_mio1 dummy_x2b} {n n n n} [list $nw $nw $nw $nw] \
  $mirror_n_l {x2b nf2b x1b vss} {x2b x2b x2b vss} {vss vss vss vss} {vss vss vss vss}] 1.0 $gap_n]

# pmos mirrors on y1: diode, feedback copy, summer copy, bp output
set row_y1_a [with_gaps [group {int1a_mpd int1a_mpf halfa_mpo2 dummy_y1a} {p p p p} [list $pw $pw $pw $pw] \
  $mirror_p_l {y1a pf1a po2a vdd} {y1a y1a y1a vdd} {vdd vdd vdd vdd} {vdd vdd vdd vdd}] 1.0 0]
set row_y1_b [with_gaps [group {int1b_mpd int1b_mpf halfb_mpo2 mbpb} {p p p p} [list $pw $pw $pw $pw] \
  $mirror_p_l {y1b pf1b po2b bpi} {y1b y1b y1b y1b} {vdd vdd vdd vdd} {vdd vdd vdd vdd}] 1.0 0]

# pmos mirrors on y2: diode, feedback copy, lp output
set row_y2_a [with_gaps [group {int2a_mpd int2a_mpf dummy_y2a} {p p p} [list $pw $pw $pw] \
  $mirror_p_l {y2a pf2a vdd} {y2a y2a vdd} {vdd vdd vdd} {vdd vdd vdd}] 1.0 0]
set row_y2_b [with_gaps [group {int2b_mpd int2b_mpf mlpb} {p p p} [list $pw $pw $pw] \
  $mirror_p_l {y2b pf2b lpi} {y2b y2b y2b} {vdd vdd vdd} {vdd vdd vdd}] 1.0 0]

# nmos cascodes, clamps and the nmos bias replica
set row_nc_a [list \
  [list int1a_mfc n $casc_n_finger $casc_l $casc_n_nf y1a vcn nf1a vss 1.0] \
  [list int2a_mfc n $casc_n_finger $casc_l $casc_n_nf y2a vcn nf2a vss $gap_n] \
  [list mbpac n $casc_n_finger $casc_l $casc_n_nf bpi vcn nbpa vss $gap_n] \
  [list mlpac n $casc_n_finger $casc_l $casc_n_nf lpi vcn nlpa vss $gap_n] \
  [list int1a_mcx n $clamp_w $clamp_l 1 x1a pd vss vss $gap_n] \
  [list int2a_mcx n $clamp_w $clamp_l 1 x2a pd vss vss $gap_n]]
set row_nc_b [list \
  [list int1b_mfc n $casc_n_finger $casc_l $casc_n_nf y1b vcn nf1b vss 1.0] \
  [list int2b_mfc n $casc_n_finger $casc_l $casc_n_nf y2b vcn nf2b vss $gap_n] \
  [list bias_mn2 n $bias_n2_w $casc_l 1 vcn vcn rn vss $gap_n] \
  [list bias_mn1 n $bias_n1_w $bias_n1_l 1 rn rn vss vss $gap_n] \
  [list int1b_mcx n $clamp_w $clamp_l 1 x1b pd vss vss $gap_n] \
  [list int2b_mcx n $clamp_w $clamp_l 1 x2b pd vss vss $gap_n] \
  [list bias_mcn n $clamp_w $clamp_l 1 vcn pd vss vss $gap_n]]

# pmos cascodes, each in its own well with the body at its source
set row_pc_a [list \
  [list int1a_mpfc p $casc_p_finger $casc_l $casc_p_nf x1a vcp pf1a pf1a $gap_well] \
  [list int2a_mpfc p $casc_p_finger $casc_l $casc_p_nf x2a vcp pf2a pf2a $gap_well] \
  [list halfa_mpo2c p $casc_p_finger $casc_l $casc_p_nf x2a vcp po2a po2a $gap_well] \
  [list int1a_mcy p $clamp_w $clamp_l 1 y1a pdb vdd vdd $gap_well] \
  [list int2a_mcy p $clamp_w $clamp_l 1 y2a pdb vdd vdd 0]]
set row_pc_b [list \
  [list int1b_mpfc p $casc_p_finger $casc_l $casc_p_nf x1b vcp pf1b pf1b $gap_well] \
  [list int2b_mpfc p $casc_p_finger $casc_l $casc_p_nf x2b vcp pf2b pf2b $gap_well] \
  [list halfb_mpo2c p $casc_p_finger $casc_l $casc_p_nf x2b vcp po2b po2b $gap_well] \
  [list int1b_mcy p $clamp_w $clamp_l 1 y1b pdb vdd vdd $gap_well] \
  [list int2b_mcy p $clamp_w $clamp_l 1 y2b pdb vdd vdd 0] \
  [list bias_mcp p $clamp_w $clamp_l 1 vcp pdb vdd vdd 0] \
  [list bias_mp1 p $bias_p1_w $bias_p1_l 1 rp rp vdd vdd $gap_well] \
  [list bias_mp2 p $bias_p2_w $casc_l 1 vcp vcp rp rp $gap_well]]

# rows from the bottom up, the mim array above the last
set rows [list \
  [list p $row_y2_a $row_y2_b] \
  [list p $row_y1_a $row_y1_b] \
  [list p $row_pc_a $row_pc_b] \
  [list n $row_nc_a $row_nc_b] \
  [list n $row_x2_a $row_x2_b] \
  [list n $row_x1_a $row_x1_b]]

# spine columns, one a net, with the capacitor nets and vss in the middle
set columns {pd pdb vcn lpi nlpa nbpa y1a y2a nf1a nf2a pf1a pf2a po2a rn \
             vss x1a x2a x2b x1b \
             vdd vcp bpi y1b y2b nf1b nf2b pf1b pf2b po2b rp}
set cap_nets {x1a x2a x2b x1b}
set span 0
foreach net $columns {
  set width [expr {$net in $cap_nets ? $column_cap_w : $column_w}]
  set column_width($net) $width
  set column_center($net) [expr {$span + $width / 2.0}]
  set span [expr {$span + $width + $column_space}]
}
set span [expr {$span - $column_space}]
foreach net $columns {
  set column_center($net) [expr {$column_center($net) - $span / 2.0}]
}
set spine_half [expr {$span / 2.0 + 1.5}]

# place one row, collecting its terminals as {x y net} in stubs; returns its top
proc place_row {slots side y} {
  global nfet pfet spine_half stubs
  set cursor [expr {$side > 0 ? $spine_half : -$spine_half}]
  set flip [expr {$side < 0}]
  set top $y
  foreach slot $slots {
    lassign $slot name model w l nf drain gate source body gap
    set generator [expr {$model eq "n" ? $nfet : $pfet}]
    set ring [expr {$flip ? "viagr" : "viagl"}]
    box values 0 0 0 0
    magic::gencell $generator $name w $w l $l nf $nf topc 0 botc 1 $ring 100
    lassign [fixed_box $name] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set height [expr {$by1 - $by0}]
    set x0 [expr {$side > 0 ? $cursor + $gap : $cursor - $gap - $width}]
    select cell $name
    shift $x0 $y
    set cursor [expr {$side > 0 ? $x0 + $width : $x0}]
    set top [expr {max($top, $y + $height)}]

    # terminals, mirrored in half a
    set center [expr {$x0 + $width / 2.0}]
    set pitch [expr {$l + 0.29}]
    set strip_y [expr {$y + $height / 2.0 + 0.16}]
    for {set k 0} {$k <= $nf} {incr k} {
      set dx [expr {($k - $nf / 2.0) * $pitch}]
      set sx [expr {$flip ? $center - $dx : $center + $dx}]
      set net [expr {$k % 2 ? $drain : $source}]
      via1 $sx $strip_y
      lappend stubs [list $sx $strip_y $net]
    }

    # gate pads joined below the ring
    set bar_y [expr {$y - 0.45}]
    set gate_xs {}
    for {set k 0} {$k < $nf} {incr k} {
      set dx [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
      set gx [expr {$flip ? $center - $dx : $center + $dx}]
      lappend gate_xs $gx
      rect metal1 [expr {$gx - 0.13}] [expr {$bar_y - 0.13}] [expr {$gx + 0.13}] [expr {$y + 0.75}]
    }
    set gx0 [tcl::mathfunc::min {*}$gate_xs]
    set gx1 [tcl::mathfunc::max {*}$gate_xs]
    rect metal1 [expr {$gx0 - 0.13}] [expr {$bar_y - 0.13}] [expr {$gx1 + 0.13}] [expr {$bar_y + 0.13}]
    set gx [lindex $gate_xs 0]
    via1 $gx $bar_y
    lappend stubs [list $gx $bar_y $gate]

    # body from the ring's metal 1 side
    set rx [expr {$flip ? $x0 + $width : $x0}]
    set ry [expr {$y + $height / 2.0}]
    via1 $rx $ry
    lappend stubs [list $rx $ry $body]
  }
  return $top
}

# rows, each with its channel of metal 3 tracks below
set y 0
set previous ""
foreach row $rows {
  lassign $row type slots_a slots_b
  set nets {}
  foreach slot [concat $slots_a $slots_b] {
    lassign $slot name model w l nf drain gate source body
    foreach net [list $drain $gate $source $body] {
      if {$net ni $nets} { lappend nets $net }
    }
  }
  set nets [lsort -command {apply {{a b} {
    global columns
    expr {[lsearch $columns $a] - [lsearch $columns $b]}}}} $nets]
  if {$previous ne "" && $previous ne $type} { set y [expr {$y + $row_gap}] }
  set row_y [expr {$y + 1.2 + [llength $nets] * $track_pitch}]
  set track 0
  foreach net $nets {
    set track_y($net) [expr {$row_y - 1.2 - $track * $track_pitch}]
    incr track
  }

  set stubs {}
  set top [place_row $slots_a -1 $row_y]
  set top [expr {max($top, [place_row $slots_b 1 $row_y])}]

  # stubs down to the tracks
  foreach net $nets { set reach($net) [list $column_center($net) $column_center($net)] }
  foreach stub $stubs {
    lassign $stub sx sy net
    set ty $track_y($net)
    rect metal2 [expr {$sx - $stub_w / 2}] [expr {$ty - 0.1}] [expr {$sx + $stub_w / 2}] $sy
    via2 $sx $ty
    lassign $reach($net) lo hi
    set reach($net) [list [expr {min($lo, $sx)}] [expr {max($hi, $sx)}]]
  }
  foreach net $nets {
    lassign $reach($net) lo hi
    set ty $track_y($net)
    rect metal3 [expr {$lo - 0.3}] [expr {$ty - $track_h / 2}] [expr {$hi + 0.3}] [expr {$ty + $track_h / 2}]
    set cx $column_center($net)
    via3 $cx $ty
    lappend track_ys($net) $ty
  }
  set previous $type
  set y [expr {$top + $row_gap}]
}
set devices_top $y

# mim array: 4 x 6 units in a ring of dummies, split by the spine
# c1 and c2 of both halves share one centroid, and half b mirrors half a
set plan {
  {x2a x1a x2b x2a x1b x2b}
  {x2b x1b x2a x2b x1a x2a}
  {x2a x1a x2b x2a x1b x2b}
  {x2b x1b x2a x2b x1a x2a}
}
set inner_rows [llength $plan]
set inner_columns [llength [lindex $plan 0]]

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim_probe w $mim_side l $mim_side
select cell mim_probe
lassign [lmap v [select bbox] {expr {$v / 200.0}}] mx0 my0 mx1 my1
lassign [fixed_box mim_probe] fx0 fy0 fx1 fy1
delete
set unit_w [expr {$mx1 - $mx0}]
set unit_h [expr {$my1 - $my0}]
set pitch_x [expr {$unit_w + $mim_gap_x}]
set plate_dx [expr {($fx1 - $fx0) / 2.0}]
set plate_dy [expr {($fy1 - $fy0) / 2.0}]

set left_edge [expr {$column_center(vss) - $column_width(vss) / 2 - 1.0}]
set right_edge [expr {$column_center(x1b) + $column_width(x1b) / 2 + $mim_gap_x}]
set half_columns [expr {$inner_columns / 2 + 1}]
set total_rows [expr {$inner_rows + 2}]

# each inner row's lanes run in the gap above it, clear of the plates
set lane_gap [expr {2 * $lane_margin + ([llength $cap_nets] - 1) * $lane_pitch}]
set unit_y(0) [expr {$devices_top + 3.0}]
for {set r 1} {$r < $total_rows} {incr r} {
  set below [expr {$r - 1}]
  set gap [expr {$below >= 1 && $below <= $inner_rows ? $lane_gap : $mim_gap_y}]
  set unit_y($r) [expr {$unit_y($below) + $unit_h + $gap}]
}
set array_y $unit_y(0)
set array_top [expr {$unit_y([expr {$total_rows - 1}]) + $unit_h}]

set strip_xs {}
set array_x0 0
set array_x1 0
for {set r 0} {$r < $total_rows} {incr r} {
  for {set c 0} {$c < 2 * $half_columns} {incr c} {
    if {$c < $half_columns} {
      set ux [expr {$left_edge - ($half_columns - $c) * $pitch_x + $mim_gap_x}]
    } else {
      set ux [expr {$right_edge + ($c - $half_columns) * $pitch_x}]
    }
    set uy $unit_y($r)
    set name mim_${r}_$c
    box values [um $ux]um [um $uy]um [um $ux]um [um $uy]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $mim_side l $mim_side
    set plate_x [expr {$ux + $plate_dx}]
    set plate_y [expr {$uy + $plate_dy}]
    set strip_x1 [expr {$ux + $unit_w - 0.02}]
    if {$r == 0} {
      lappend strip_xs $strip_x1
      set array_x0 [expr {min($array_x0, $ux)}]
      set array_x1 [expr {max($array_x1, $ux + $unit_w)}]
    }
    set inner [expr {$r > 0 && $r <= $inner_rows && $c > 0 && $c < 2 * $half_columns - 1}]
    if {!$inner} {
      # dummy: top plate tied to its own bottom plate
      rect metal4 $plate_x [expr {$plate_y - 1.0}] $strip_x1 [expr {$plate_y + 1.0}]
      continue
    }

    # the plate is all via3, so its via4 sits on a tab in the gap to the left,
    # raised into the lane gap above the row
    set net [lindex $plan [expr {$r - 1}] [expr {$c - 1}]]
    set lane_y [expr {$uy + $unit_h + $lane_margin + [lsearch $cap_nets $net] * $lane_pitch}]
    set tab_x [expr {$ux - $mim_gap_x + 1.1}]
    rect metal4 [expr {$tab_x - 0.6}] [expr {$plate_y - 0.6}] [expr {$ux + 0.6}] [expr {$plate_y + 0.6}]
    rect metal4 [expr {$tab_x - 0.6}] [expr {$plate_y - 0.6}] [expr {$tab_x + 0.6}] [expr {$lane_y + 0.6}]
    via4 $tab_x $lane_y
  }
}

# metal 5 lanes, dropped onto the spine
set lane_x0 [expr {$left_edge - ($half_columns - 1) * $pitch_x - 0.8}]
set lane_x1 [expr {$right_edge + ($half_columns - 2) * $pitch_x + 0.8}]
for {set r 1} {$r <= $inner_rows} {incr r} {
  foreach net $cap_nets {
    set lane_y [expr {$unit_y($r) + $unit_h + $lane_margin + [lsearch $cap_nets $net] * $lane_pitch}]
    rect metal5 $lane_x0 [expr {$lane_y - 0.8}] $lane_x1 [expr {$lane_y + 0.8}]
    via4 $column_center($net) $lane_y
    set column_top($net) [expr {$lane_y + 0.6}]
  }
}

# bottom plates: strips joined down each column, then above the array and below half a
foreach sx $strip_xs {
  rect metal4 [expr {$sx - 0.48}] $array_y [expr {$sx}] $array_top
}
rect metal4 $array_x0 [expr {$array_top - 0.5}] $array_x1 [expr {$array_top + 1.0}]
set vss_right [expr {$column_center(vss) + $column_width(vss) / 2}]
rect metal4 $array_x0 [expr {$array_y - 1.0}] $vss_right [expr {$array_y + 0.5}]
set column_top(vss) $array_y

# spine
foreach net $columns {
  if {![info exists track_ys($net)]} { continue }
  set lo [tcl::mathfunc::min {*}$track_ys($net)]
  set hi [tcl::mathfunc::max {*}$track_ys($net)]
  if {[info exists column_top($net)]} { set hi $column_top($net) }
  set cx $column_center($net)
  set half [expr {$column_width($net) / 2}]
  rect metal4 [expr {$cx - $half}] [expr {$lo - 0.5}] [expr {$cx + $half}] [expr {$hi + 0.2}]
  set column_bottom($net) [expr {$lo - 0.5}]
}

# ports on the spine, in the schematic's order
set index 0
foreach port {vdd vss pd pdb vcn vcp x1a x2a x1b x2b lpi bpi} {
  set cx $column_center($port)
  set cy [expr {$column_bottom($port) + 0.3}]
  rect metal4 [expr {$cx - 0.2}] [expr {$cy - 0.2}] [expr {$cx + 0.2}] [expr {$cy + 0.2}]
  label $port c metal4
  port make [incr index]
}

select top cell
file mkdir ../build/layout
cd ../build/layout
writeall force

drc style drc(full)
drc euclidean on
drc check
drc catchup
puts "core: [drc list count total] magic drc errors"
if {[info exists env(CORE_DRC_WHY)]} {
  foreach {why boxes} [drc listall why] {
    set b [lindex $boxes 0]
    puts "why [llength $boxes] $why :: [lmap v $b {expr {$v / 200.0}}]"
  }
}
quit -noprompt
