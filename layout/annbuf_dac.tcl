# annbuf_dac drawn with the kit's Magic generators, written to $LAYOUT_GDS (default build/layout/annbuf_dac.gds)

source [file join [file dirname [info script]] draw.tcl]

# Unit array, top row first: the group of each 0.5 um by 4 um unit (4 is the group of 16, h the half-LSB unit).
# Every cell has a partner of its own group mirrored through the centre, except unit0 and unith, which take
# two of the four centre cells, mirrored through the centre as well.
set plan {
    4 3 4 2 4 3 4 4
    3 4 2 0 1 4 3 4
    4 3 4 1 h 2 4 3
    4 4 3 4 2 4 3 4
}
set columns 8
set rows 4
array set group_size {4 16 3 8 2 4 1 2 0 1 h 1}

# A unit is 4.68 um across with its stripes, so 5.2 um leaves 0.52 um of field between diffusions. A
# steering pair needs 2.4 um up the column for its two gate stacks and its track.
set unit_pitch 5.2
set pair_pitch 2.4

# Heights

# Rows 0 and 2 have their gate contacts below and send their drains up, rows 1 and 3 the other way, so rows
# 0 and 1 share one channel of drain tracks and rows 2 and 3 the next. Each track lies at the height of its
# steering pair, so that it runs straight across.
set y_n 2.0
set y_p 5.5
set y_ntap_inv 7.5
set y_bus0 9.5
set y_join(foldl) 17.6
set y_ntap_bottom 19.5
set y_dummy_bottom 21.5
set y_row(0) 23.5
for {set k 0} {$k < 8} {incr k} { set y_slot($k) [expr {$y_row(0) + 1.0 + $k * $pair_pitch}] }
set y_row(1) [expr {$y_slot(7) + 1.0}]
set y_ntap_mid [expr {$y_row(1) + 1.5}]
set y_row(2) [expr {$y_row(1) + 3.0}]
for {set k 8} {$k < 16} {incr k} { set y_slot($k) [expr {$y_row(2) + 1.0 + ($k - 8) * $pair_pitch}] }
# the half-LSB pair sits above the right column, off the foldl trunk, because its other side is vss
set y_slot(16) [expr {$y_slot(15) + $pair_pitch}]
set y_row(3) [expr {$y_slot(15) + 1.0}]
set y_dummy_top [expr {$y_row(3) + 2.0}]
set y_ntap_top [expr {$y_dummy_top + 2.0}]
set y_join(foldr) [expr {$y_ntap_top + 1.2}]
set y_ring_top [expr {$y_ntap_top + 2.4}]

proc unit_x {c} { global unit_pitch columns; expr {($c - ($columns - 1) / 2.0) * $unit_pitch} }
proc faces_up {r} { expr {$r % 2 == 1} }

# The generator centres the diffusion 0.095 um away from the side with the gate contacts.
proc unit_y {r} { global y_row; expr {$y_row($r) + ([faces_up $r] ? -0.095 : 0.095)} }

# Widths

set x_left [expr {[unit_x -1] - 4.6}]
set x_right [expr {-$x_left}]
set x_jog [expr {[unit_x $columns] + 3.2}]
# metal4 gate lanes outside each column, the nearest clear of the far gate stacks
set lane_step 0.6
set lane_offset 2.3
set x_ring [expr {$x_right + $lane_offset + 9 * $lane_step + 1.8}]
set inverter_pitch 4.0

# Group centroids

array set members {}
set r [expr {$rows - 1}]
set c 0
foreach group $plan {
    lappend members($group) [list $c $r]
    if {[incr c] == $columns} { set c 0; incr r -1 }
}
set x_mid [expr {([unit_x 0] + [unit_x [expr {$columns - 1}]]) / 2.0}]
set y_mid [expr {([unit_y 0] + [unit_y [expr {$rows - 1}]]) / 2.0}]

# A single unit can't sit on the centre of an even array, so unit0 and unith are allowed one of the four
# centre cells each (half a pitch across, half the middle row spacing up) and must balance each other.
set single_x [expr {$unit_pitch / 2.0 + 0.01}]
set single_y [expr {([unit_y 2] - [unit_y 1]) / 2.0 + 0.01}]
proc centroid {cells} {
    set sx 0
    set sy 0
    foreach cell $cells {
        lassign $cell c r
        set sx [expr {$sx + [unit_x $c]}]
        set sy [expr {$sy + [unit_y $r]}]
    }
    list [expr {$sx / [llength $cells]}] [expr {$sy / [llength $cells]}]
}
foreach group [array names members] {
    if {[llength $members($group)] != $group_size($group)} {
        error "group $group has [llength $members($group)] units in the plan, not $group_size($group)"
    }
    lassign [centroid $members($group)] gx gy
    set tx [expr {$group_size($group) > 1 ? 0.01 : $single_x}]
    set ty [expr {$group_size($group) > 1 ? 0.01 : $single_y}]
    if {abs($gx - $x_mid) > $tx || abs($gy - $y_mid) > $ty} {
        error [format "group %s has its centroid %.3f um across and %.3f um up from the centre" $group \
            [expr {$gx - $x_mid}] [expr {$gy - $y_mid}]]
    }
}
lassign [centroid [concat $members(0) $members(h)]] gx gy
if {abs($gx - $x_mid) > 0.01 || abs($gy - $y_mid) > 0.01} { error "unit0 and unith do not balance about the centre" }

# Unit nets, steering pairs and the slot of each pair: 4 r + c on the left, 4 r + c - 4 on the right

set index(4) 15
set index(3) 7
set index(2) 3
set index(1) 1
set r [expr {$rows - 1}]
set c 0
foreach group $plan {
    if {$group eq "h"} {
        set net unith
    } elseif {$group eq "0"} {
        set net unit0
    } else {
        set net "unit$group\[$index($group)\]"
        incr index($group) -1
    }
    set side [expr {$c < $columns / 2 ? "left" : "right"}]
    set slot [expr {4 * $r + ($c % 4)}]
    set unit($c,$r) [dict create net $net group $group side $side slot $slot]
    if {[incr c] == $columns} { set c 0; incr r -1 }
}

begin_cell annbuf_dac

# Units and their ring of dummies

# Gate contacts on one side only, so the drain stripes can leave on metal2 from the other.
proc unit_block {name c r} {
    global y_row
    set extra [expr {[faces_up $r] ? {topc 1 botc 0 viagate 100} : {topc 0 botc 1 viagate 100}}]
    block $name sg13_lv_pmos 0.5 4 {vdd d} {g} [unit_x $c] $y_row($r) $extra
    # the source stripe alone is below the metal2 minimum area
    set xs [expr {[unit_x $c] - 2.19}]
    set y_end [expr {$y_row($r) + ([faces_up $r] ? -0.65 : 0.65)}]
    rect metal2 [expr {$xs - 0.1}] $y_row($r) [expr {$xs + 0.1}] $y_end
}

# Source track and gate bus of a unit row, from its centre line
proc row_vdd {r} { global y_row; expr {$y_row($r) + ([faces_up $r] ? -0.12 : 0.12)} }
proc row_gate {r} { global y_row; expr {$y_row($r) + ([faces_up $r] ? 0.375 : -0.375)} }

# A dummy has gate, source and drain joined on metal2, so LVS drops it.
proc dummy_unit {name x y contacts_up} {
    set extra [expr {$contacts_up ? {topc 1 botc 0 viagate 100} : {topc 0 botc 1 viagate 100}}]
    block $name sg13_lv_pmos 0.5 4 {vdd vdd} {vdd} $x $y $extra
    if {$contacts_up} {
        rect metal2 [expr {$x - 2.29}] [expr {$y - 0.315}] [expr {$x + 2.29}] [expr {$y + 0.52}]
    } else {
        rect metal2 [expr {$x - 2.29}] [expr {$y - 0.52}] [expr {$x + 2.29}] [expr {$y + 0.315}]
    }
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} { unit_block U${c}_$r $c $r }
    dummy_unit D_${r}_left [unit_x -1] $y_row($r) [faces_up $r]
    dummy_unit D_${r}_right [unit_x $columns] $y_row($r) [faces_up $r]
}
for {set c -1} {$c <= $columns} {incr c} {
    set i [expr {$c + 1}]
    dummy_unit DB$i [unit_x $c] $y_dummy_bottom 0
    dummy_unit DT$i [unit_x $c] $y_dummy_top 1
}

# source tracks on metal3, 0.2 um wide to clear the gate bus
foreach {y} [list [expr {$y_dummy_bottom + 0.12}] [expr {$y_dummy_top - 0.12}]] {
    hwire m3 $y [expr {[unit_x -1] - 0.3}] [expr {[unit_x $columns] + 0.3}] 0.2
    for {set c -1} {$c <= $columns} {incr c} { via 2 [unit_x $c] $y }
}
for {set r 0} {$r < $rows} {incr r} {
    set y [row_vdd $r]
    hwire m3 $y [expr {[unit_x -1] - 0.3}] [expr {[unit_x $columns] + 0.3}] 0.2
    via 2 [unit_x -1] $y
    via 2 [unit_x $columns] $y
    for {set c 0} {$c < $columns} {incr c} { via 2 [expr {[unit_x $c] - 2.19}] $y }

    set y [row_gate $r]
    hwire m3 $y [unit_x 0] [unit_x [expr {$columns - 1}]]
    for {set c 0} {$c < $columns} {incr c} { via 2 [unit_x $c] $y }
}
jump 0 [row_gate 0] [row_gate 1] [row_gate 2] [row_gate 3]

# Steering pairs

# Two fingers of 0.15 um on shared diffusion, cols {foldl unit foldr}. The kit's generator widens the
# diffusion at the contacts for so narrow a finger, so the pitch is 0.57 um and not finger_pitch's. Both
# gates are contacted above, which leaves room below for the stripes' metal1 to reach its minimum area.
# The gates leave on metal1 to via stacks on the lanes' side, the near finger's 1.1 um out and the far
# one's 1.65 um out and higher. The unit's stripe takes a via to its metal3 track, and the outer stripes
# join the foldl and foldr trunks that run up the column on metal2.
proc steer_pair {name cols gates x0 y0 side} {
    global pair
    block $name sg13_lv_pmos 0.15 0.13 $cols $gates $x0 [expr {$y0 + 0.135}] {viagate 0 topc 1 botc 0}
    foreach dx {-0.57 0 0.57} {
        rect metal1 [expr {$x0 + $dx - 0.15}] [expr {$y0 - 0.4}] [expr {$x0 + $dx + 0.15}] $y0
    }
    rect metal2 [expr {$x0 - 0.1}] [expr {$y0 - 0.6}] [expr {$x0 + 0.1}] $y0
    via 2 $x0 $y0

    set near [expr {$x0 + $side * 0.285}]
    set far [expr {$x0 - $side * 0.285}]
    set x_near [expr {$x0 + $side * 1.1}]
    set x_far [expr {$x0 + $side * 1.65}]
    set y_near [expr {$y0 + 0.75}]
    set y_far [expr {$y0 + 1.4}]
    rect metal1 [expr {$near - 0.13}] [expr {$y0 + 0.29}] [expr {$near + 0.13}] [expr {$y_near + 0.1}]
    hwire metal1 $y_near $near $x_near 0.2
    rect metal1 [expr {$far - 0.13}] [expr {$y0 + 0.29}] [expr {$far + 0.13}] [expr {$y_far + 0.1}]
    hwire metal1 $y_far $far $x_far 0.2
    stack $x_near $y_near 1 3
    stack $x_far $y_far 1 3

    set near_gate [lindex $gates [expr {$side < 0 ? 0 : 1}]]
    set far_gate [lindex $gates [expr {$side < 0 ? 1 : 0}]]
    lappend pair($side) [list $near_gate $x_near $y_near] [list $far_gate $x_far $y_far]
}

set pair(-1) {}
set pair(1) {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set net [dict get $unit($c,$r) net]
        set group [dict get $unit($c,$r) group]
        set slot [dict get $unit($c,$r) slot]
        set left [expr {[dict get $unit($c,$r) side] eq "left"}]
        set xd [expr {[unit_x $c] + 2.19}]
        set y $y_slot($slot)

        # drain stripe to its track
        if {[faces_up $r]} {
            vwire m2 $xd [expr {$y_row($r) - 0.2}] [expr {$y - 0.05}] 0.2
        } else {
            vwire m2 $xd [expr {$y_row($r) + 0.2}] [expr {$y + 0.05}] 0.2
        }
        via 2 $xd $y

        if {$group eq "h"} {
            # to the pair above the right column, by a metal4 jog beside the array
            hwire m3 $y $xd $x_jog
            jump $x_jog $y $y_slot(16)
            hwire m3 $y_slot(16) $x_jog $x_right
            steer_pair SH {vss unith foldr} {trim trim_n} $x_right $y_slot(16) 1
        } elseif {$left} {
            hwire m3 $y $x_left $xd
            steer_pair S${c}_$r [list foldl $net foldr] [list code${group}_n code$group] $x_left $y -1
        } else {
            hwire m3 $y $xd $x_right
            steer_pair S${c}_$r [list foldl $net foldr] [list code${group}_n code$group] $x_right $y 1
        }
    }
}

# foldl and foldr: a metal2 trunk up each column, joined across by a metal3 line, foldl's below the array
# and foldr's above it, so that the two lines don't run side by side. foldl takes the outer trunk on the
# left and the inner one on the right, foldr the other two, so both nets have the same length on the same
# layers.
foreach {net dx} {foldl -0.57 foldr 0.57} {
    set xl [expr {$x_left + $dx}]
    set xr [expr {$x_right + $dx}]
    set y $y_join($net)
    if {$net eq "foldl"} {
        vwire m2 $xl [expr {$y - 0.05}] $y_slot(15) 0.2
        vwire m2 $xr [expr {$y - 0.05}] $y_slot(15) 0.2
    } else {
        vwire m2 $xl $y_slot(0) [expr {$y + 0.05}] 0.2
        vwire m2 $xr $y_slot(0) [expr {$y + 0.05}] 0.2
    }
    via 2 $xl $y
    via 2 $xr $y
    hwire m3 $y $xl $xr
}

# the half-LSB pair's dump side goes up to the substrate ring
set x_dump [expr {$x_right - 0.57}]
vwire m2 $x_dump $y_slot(16) $y_ring_top 0.2
stack $x_dump $y_ring_top 1 2

# Code inverters, below the array

# Minimum devices: the largest load is 16 switch gates. The gate leaves on metal1 beside the drain landing.
proc inverter_device {name model w x y flip} {
    lassign [single_finger $name $model $w 0.13 $x $y $flip] xd yd xs ys
    set up [expr {$flip ? -1 : 1}]
    set yp [expr {$y + $up * ($w / 2.0 + 0.22)}]
    set xg [expr {$x - 0.9}]
    rect metal1 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] [expr {$yd + $up * 0.1}]
    hwire metal1 $yd $xg $x 0.2
    stack $xg $yd 1 3
    # stripes and the unused gate pad lengthened to the metal1 minimum area
    rect metal1 [expr {$xd - 0.5}] [expr {$y - 0.105}] $xd [expr {$y + 0.105}]
    rect metal1 $xs [expr {$y - 0.105}] [expr {$xs + 0.5}] [expr {$y + 0.105}]
    set yu [expr {$y - $up * ($w / 2.0 + 0.22)}]
    rect metal1 [expr {$x - 0.2}] $yu [expr {$x + 0.2}] [expr {$yu - $up * 0.35}]
    return [list $xd $yd $xs $ys $xg $yd]
}

# the code lines, one metal3 line each under the array
set lines {code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n trim trim_n}
set i 0
foreach net $lines {
    set y_bus($net) [expr {$y_bus0 + $i * 0.6}]
    set bus_x($net) {}
    incr i
}

set i 0
foreach {input output} {code0 code0_n code1 code1_n code2 code2_n code3 code3_n code4 code4_n trim trim_n} {
    set x [expr {($i - 2.5) * $inverter_pitch}]
    lassign [inverter_device IN$i sg13_lv_nmos 0.3 $x $y_n 0] xdn ydn xsn ysn xgn ygn
    lassign [inverter_device IP$i sg13_lv_pmos 0.6 $x $y_p 1] xdp ydp xsp ysp xgp ygp
    vwire m3 $xdn $ydn $ydp
    vwire m3 $xgn $ygn $ygp
    set y_wire [expr {($ydn + $ydp) / 2.0}]
    jump $xgn $y_wire $y_bus($input)
    jump $xdn $y_wire $y_bus($output)
    lappend bus_x($input) $xgn
    lappend bus_x($output) $xdn
    set x_input($input) $xgn
    vwire m3 $xsn $ysn 0
    stack $xsn 0 1 3
    vwire m3 $xsp $ysp $y_ntap_inv
    stack $xsp $y_ntap_inv 1 3
    incr i
}

# Gate lanes on metal4, one per code line on each side, outside the pair columns

foreach side {-1 1} {
    set x0 [expr {$side < 0 ? $x_left : $x_right}]
    set order [expr {$side < 0 ? {code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n}
                                : {code4 code4_n code3 code3_n code2 code2_n code1 code1_n trim trim_n}}]
    set i 0
    foreach net $order {
        set lane($net) [expr {$x0 + $side * ($lane_offset + $i * $lane_step)}]
        set lane_top($net) $y_bus($net)
        incr i
    }
    foreach gate $pair($side) {
        lassign $gate net xs y
        hwire m3 $y $xs $lane($net)
        via 3 $lane($net) $y
        set lane_top($net) [expr {max($lane_top($net), $y)}]
    }
    foreach net $order {
        vwire m4 $lane($net) $y_bus($net) $lane_top($net)
        via 3 $lane($net) $y_bus($net)
        lappend bus_x($net) $lane($net)
    }
}
foreach net $lines {
    hwire m3 $y_bus($net) [tcl::mathfunc::min {*}$bus_x($net)] [tcl::mathfunc::max {*}$bus_x($net)]
}

# Wells and ties

set x_well [expr {$x_right + 1.6}]
rect nwell [expr {-$x_well}] [expr {$y_ntap_bottom - 0.8}] $x_well [expr {$y_ntap_top + 0.8}]
foreach y [list $y_ntap_bottom $y_ntap_mid $y_ntap_top] {
    tie n [expr {-$x_well + 0.3}] [expr {$y - 0.5}] [expr {$x_well - 0.3}] [expr {$y + 0.5}]
}
set x_inv [expr {3 * $inverter_pitch + 1.8}]
rect nwell [expr {-$x_inv}] [expr {$y_p - 1.0}] $x_inv [expr {$y_ntap_inv + 0.8}]
tie n [expr {-$x_inv + 0.3}] [expr {$y_ntap_inv - 0.5}] [expr {$x_inv - 0.3}] [expr {$y_ntap_inv + 0.5}]

foreach {x1 y1 x2 y2} [list -$x_ring 0 $x_ring 0  -$x_ring $y_ring_top $x_ring $y_ring_top \
                            -$x_ring 0 -$x_ring $y_ring_top  $x_ring 0 $x_ring $y_ring_top] {
    tie p [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
}

# vdd: the row tracks and the n-well ties, joined on metal4 through the end dummies, and the inverters' tie
set vdd_rows {}
for {set r 0} {$r < $rows} {incr r} { lappend vdd_rows [row_vdd $r] }
foreach x [list [unit_x -1] [unit_x $columns]] {
    jump $x $y_ntap_bottom [expr {$y_dummy_bottom + 0.12}] {*}$vdd_rows $y_ntap_mid [expr {$y_dummy_top - 0.12}] $y_ntap_top
    foreach y [list $y_ntap_bottom $y_ntap_mid $y_ntap_top] { stack $x $y 1 3 }
}
set x_vdd_inv [expr {3 * $inverter_pitch + 1.0}]
foreach x [list -$x_vdd_inv $x_vdd_inv] {
    jump $x $y_ntap_inv $y_ntap_bottom
    stack $x $y_ntap_inv 1 3
    stack $x $y_ntap_bottom 1 3
}

# Ports

label_port vdd metal4 [unit_x -1] $y_ntap_mid
label_port vss metal1 -$x_ring [expr {$y_ring_top / 2.0}]
label_port vbp_dac metal4 0 $y_ntap_mid
foreach net {code4 code3 code2 code1 code0 trim} {
    label_port $net metal4 $x_input($net) [expr {$y_ntap_inv + 1.0}]
}
label_port foldl metal3 0 $y_join(foldl)
label_port foldr metal3 0 $y_join(foldr)

finish_cell
