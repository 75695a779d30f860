# annbuf_fbsw drawn with the kit's Magic generators, written to $LAYOUT_GDS (default build/layout/annbuf_fbsw.gds)

# Device sizes as in the schematic: finger width (um), length (um), fingers
array set size {
    MFBN  {2 0.13 8}
    MFBP  {1 0.13 2}
    MTRN  {1 0.13 2}
    MTRP  {1 0.13 1}
    MINVN {0.5 0.13 1}
    MINVP {1 0.13 1}
}

source [file join [file dirname [info script]] draw.tcl]

foreach name [array names size] {
    lassign $size($name) fw($name) len($name) ng($name)
}
set step [finger_pitch 0.13]

# Rows: NMOS with their bottoms on y_nmos and gate contacts below, PMOS with their tops on y_pmos and gate
# contacts above. Every source and drain stripe runs into the channel between the rows.
set y_ptap 0.5
set y_nmos 2.0
set y_pmos 10.0
set y_ntap 11.4
array set track [list vss 4.6 outer 5.2 inm 5.8 open_n 6.4 vdd 7.0]

proc nrow {name x cols gates} {
    global fw len y_nmos
    sided_block $name sg13_lv_nmos $fw($name) $len($name) $cols $gates $x [expr {$y_nmos + $fw($name) / 2.0}] bottom
}
proc prow {name x cols gates} {
    global fw len y_pmos
    sided_block $name sg13_lv_pmos $fw($name) $len($name) $cols $gates $x [expr {$y_pmos - $fw($name) / 2.0}] top
}

begin_cell annbuf_fbsw

# Feedback gate on the left, open inverter in the middle, input gate on the right. The two gates are drawn
# alike: inm on the inner columns, the PMOS over the NMOS and shifted towards the inverter, so
# that every PMOS column lies over an NMOS column of the same net and their stripes meet on one track.
nrow MFBN 0 [alternate $ng(MFBN) out inm] [repeat $ng(MFBN) open_n]
prow MFBP [colx MFBN 5] [alternate $ng(MFBP) out inm] [repeat $ng(MFBP) open]

set x_inv 3.4
nrow MINVN $x_inv {open_n vss} {open}
prow MINVP $x_inv {open_n vdd} {open}

set x_trn 5.5
nrow MTRN $x_trn [alternate $ng(MTRN) in inm] [repeat $ng(MTRN) open]
prow MTRP [expr {$x_trn - $step / 2.0}] {in inm} {open_n}

# Metal4 lanes
set x_open 2.6
set x_supply [expr {$x_inv + 0.9}]
set x_left [expr {[colx MFBN 0] - 0.9}]
set x_right [expr {[colx MTRN 2] + 0.9}]

# Wells and ties
set x1 [expr {$x_left - 0.8}]
set x2 [expr {$x_right + 0.8}]
tie p $x1 [expr {$y_ptap - 0.5}] $x2 [expr {$y_ptap + 0.5}]
rect nwell [expr {$x1 - 0.3}] [expr {$track(vdd) + 0.6}] [expr {$x2 + 0.3}] [expr {$y_ntap + 0.8}]
tie n $x1 [expr {$y_ntap - 0.5}] $x2 [expr {$y_ntap + 0.5}]

# Sources and drains
reach MFBN out $track(outer)
reach MFBP out $track(outer)
reach MFBN inm $track(inm) [colx MTRN 1]
reach MFBP inm $track(inm)
reach MTRN in $track(outer)
reach MTRP in $track(outer)
reach MTRN inm $track(inm)
reach MTRP inm $track(inm)

reach MINVN open_n $track(open_n) $x_left $x_right
reach MINVP open_n $track(open_n)
reach MINVN vss $track(vss) $x_supply
reach MINVP vdd $track(vdd) $x_supply
jump $x_supply $track(vss) $y_ptap
stack $x_supply $y_ptap 1 3
jump $x_supply $track(vdd) $y_ntap
stack $x_supply $y_ntap 1 3

# Gates: open joins both gate buses through the lane left of the inverter, open_n reaches the outer
# devices from the inverter's track
set y_open_n [sidebus MFBN open_n bottom $x_left]
set y_open [sidebus MTRN open bottom $x_open]
sidebus MINVN open bottom $x_open
set y_open_top [sidebus MFBP open top $x_open [fingx MINVP 0]]
sidebus MINVP open top
set y_open_n_top [sidebus MTRP open_n top $x_right]

jump $x_open $y_open $y_open_top
jump $x_left $y_open_n $track(open_n)
jump $x_right $track(open_n) $y_open_n_top

# Ports
label_port vdd metal1 $x1 $y_ntap
label_port vss metal1 $x1 $y_ptap
label_port open metal4 $x_open $track(inm)
label_port out metal3 [colx MFBN 0] $track(outer)
label_port in metal3 [colx MTRN 2] $track(outer)
label_port inm metal3 [colx MFBN 1] $track(inm)

finish_cell
