# annbuf_slicer drawn with the kit's Magic generators, written to $LAYOUT_GDS (default build/layout/annbuf_slicer.gds)

# Device sizes as in the schematic: finger width (um), length (um), fingers
array set size {
    M1 {1 0.13 1}
    M2 {0.15 1 1}
    M3 {1 0.13 1}
    M4 {1 0.13 1}
    M5 {0.15 0.13 1}
    M6 {0.3 0.13 1}
    M7 {0.6 0.13 1}
    M8 {0.3 0.13 1}
    M9 {0.6 0.13 1}
}

source [file join [file dirname [info script]] draw.tcl]

foreach name [array names size] {
    lassign $size($name) fw($name) len($name) ng($name)
}

# Rows as in annbuf_fbsw: NMOS bottoms on y_nmos with gate contacts below, PMOS tops on y_pmos with gate
# contacts above, every source and drain stripe into the channel between them. Nets of the NMOS alone take
# the lower tracks and nets of the PMOS alone the upper ones.
set y_ptap 0.5
set y_nmos 2.0
set y_pmos 9.8
set y_ntap 11.2
set y 3.6
foreach net {vss foot trim cmp first trimn head vdd} {
    set track($net) $y
    set y [expr {$y + 0.6}]
}

proc nrow {name x cols gate} {
    global fw len y_nmos
    set half [expr {max($fw($name), 0.3) / 2.0}]
    sided_block $name sg13_lv_nmos $fw($name) $len($name) $cols $gate $x [expr {$y_nmos + $half}] bottom
}
proc prow {name x cols gate {extra {}}} {
    global fw len y_pmos
    set half [expr {max($fw($name), 0.3) / 2.0}]
    sided_block $name sg13_lv_pmos $fw($name) $len($name) $cols $gate $x [expr {$y_pmos - $half}] top $extra
}

begin_cell annbuf_slicer

# Columns of devices from the left: header over footer, sensing pair, output inverter, pull-up, trim inverter.
# Each PMOS column over an NMOS column carries the same net or a supply.
set x_a 0
set x_b 2.6
set x_d 5.2
set x_c 7.2
set x_e 9.2
prow M3 $x_a {vdd head} trimn
nrow M4 $x_a {vss foot} trim
# The generator's gate contact spans the whole 1 um length and comes within 0.18 um of the contact heads of
# a 0.15 um channel, so it is drawn over half the length.
prow M2 $x_b {head first} out {polycov 50}
nrow M1 $x_b {foot first} out
prow M7 $x_d {vdd cmp} first
nrow M6 $x_d {vss cmp} first
prow M5 $x_c {vdd first} trim
prow M9 $x_e {vdd trimn} trim
nrow M8 $x_e {vss trimn} trim

# Metal4 lanes between the columns
set lane_supply [expr {$x_a - 1.2}]
set lane_trim [expr {$x_a + 1.2}]
set lane_out [expr {$x_b + 1.4}]
set lane_first [expr {$x_d + 1.0}]
set lane_trim_right [expr {$x_c + 1.0}]

# Wells and ties
set x1 [expr {$lane_supply - 0.8}]
set x2 [expr {$x_e + 1.4}]
tie p $x1 [expr {$y_ptap - 0.5}] $x2 [expr {$y_ptap + 0.5}]
rect nwell [expr {$x1 - 0.3}] [expr {$track(vdd) + 0.6}] [expr {$x2 + 0.3}] [expr {$y_ntap + 0.8}]
tie n $x1 [expr {$y_ntap - 0.5}] $x2 [expr {$y_ntap + 0.5}]

# Sources and drains
foreach name {M4 M6 M8} { reach $name vss $track(vss) $lane_supply }
foreach name {M3 M7 M5 M9} { reach $name vdd $track(vdd) $lane_supply }
foreach name {M4 M1} { reach $name foot $track(foot) [colx M1 0] [colx M4 1] }
foreach name {M3 M2} { reach $name head $track(head) [colx M2 0] [colx M3 1] }
foreach name {M1 M2 M5} { reach $name first $track(first) $lane_first }
foreach name {M7 M6} { reach $name cmp $track(cmp) }
foreach name {M9 M8} { reach $name trimn $track(trimn) $lane_trim }
hwire m3 $track(trim) $lane_trim $lane_trim_right

jump $lane_supply $track(vss) $y_ptap
stack $lane_supply $y_ptap 1 3
jump $lane_supply $track(vdd) $y_ntap
stack $lane_supply $y_ntap 1 3

# Gates
set y_low [sidebus M4 trim bottom $lane_trim]
set y_high [sidebus M3 trimn top $lane_trim]
jump $lane_trim $y_low $track(trim)
jump $lane_trim $track(trimn) $y_high

jump $lane_out [sidebus M1 out bottom $lane_out] [sidebus M2 out top $lane_out]
jump $lane_first [sidebus M6 first bottom $lane_first] $track(first) [sidebus M7 first top $lane_first]

sidebus M5 trim top $x_e
set y_trim_high [sidebus M9 trim top]
jump $lane_trim_right [sidebus M8 trim bottom $lane_trim_right] $track(trim) $y_trim_high

# Ports
label_port vdd metal1 $x1 $y_ntap
label_port vss metal1 $x1 $y_ptap
label_port trim metal4 $lane_trim_right $track(foot)
label_port out metal4 $lane_out $track(trim)
label_port cmp metal3 [colx M6 1] $track(cmp)

finish_cell
