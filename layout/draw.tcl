# Drawing procedures shared by the leaf cells' Magic scripts (annbuf_ota.tcl, annbuf_bias.tcl, annbuf_dac.tcl,
# annbuf_fbsw.tcl, annbuf_slicer.tcl). A script sets `top` to its cell's name and sources this file; every
# generator device is renamed ${top}_NAME. Lengths are in um.

# Metal3 track pitch over a device, and the default space between rows; a script may set its own after sourcing.
set pitch 0.6
set channel 4.0

# Start the top cell
proc begin_cell {name} {
    global top
    set top $name
    cellname rename (UNNAMED) $name
    load $name
}

# Write the GDS to $LAYOUT_GDS, or to build/layout/TOP.gds, and leave Magic
proc finish_cell {} {
    global top env
    select top cell
    box 0 0 0 0
    gds write [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/$top.gds"}]
    quit -noprompt
}

# Drawing helpers

proc um {v} { return "[format %.3f [expr {round($v * 200.0) / 200.0}]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# One cut of via n, metal n to n+1. The metals around it come from the wires.
proc via {n x y} { square via$n $x $y 0.2 }

# Vias from metal `from` up to metal `to`, on pads of the minimum area
proc stack {x y from to} {
    for {set n $from} {$n <= $to} {incr n} {
        rect metal$n [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# Metal4 jump at x joining the metal3 wires at each y
proc jump {x args} {
    vwire m4 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args { via 3 $x $y }
}

proc label_port {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Substrate tie (type p) or n-well tie (type n) filling the box, its metal1 past the contacts along the strip
proc tie {type x1 y1 x2 y2} {
    rect ${type}sd $x1 $y1 $x2 $y2
    rect ${type}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    set along [expr {abs($x2 - $x1) > abs($y2 - $y1) ? "x" : "y"}]
    set dx [expr {$along eq "x" ? 0.02 : 0.07}]
    set dy [expr {$along eq "y" ? 0.02 : 0.07}]
    rect metal1 [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
}

# Devices

proc finger_pitch {l} { return [expr {$l + 0.38}] }
proc half_width {nf l} { return [expr {$nf * [finger_pitch $l] / 2.0 + 0.15}] }

# One generator device, its fingers on shared diffusion. cols holds the net of each source or drain
# column from the left and gates the net of each finger; the wiring is drawn later.
proc block {name model w l cols gates x y {extra {}}} {
    global blk top
    set nf [expr {[llength $cols] - 1}]
    box 0 0 0 0
    magic::gencell sg13g2::$model gen w $w l $l nf $nf guard 0 doports 0 {*}$extra
    set def [instance list celldef gen]
    select cell gen
    delete
    cellname rename $def ${top}_$name
    box 0 0 0 0
    getcell ${top}_$name child 0 0 parent [um $x] [um $y]
    identify $name
    set blk($name) [dict create x $x y $y w $w l $l nf $nf cols $cols gates $gates]
    # The generator's metal2 gate pads are below the minimum area, so each is lengthened outwards.
    if {[lsearch $extra viagate] < 0} {
        for {set i 0} {$i < $nf} {incr i} {
            set xf [fingx $name $i]
            foreach side {top bottom} sign {1 -1} {
                set yp [pady $name $side]
                rect metal2 [expr {$xf - 0.14}] $yp [expr {$xf + 0.14}] [expr {$yp + $sign * 0.42}]
            }
        }
    }
}

proc get {b key} { global blk; return [dict get $blk($b) $key] }
proc colx {b j} { expr {[get $b x] + ($j - [get $b nf] / 2.0) * [finger_pitch [get $b l]]} }
proc fingx {b i} { expr {[get $b x] + ($i - ([get $b nf] - 1) / 2.0) * [finger_pitch [get $b l]]} }
proc track {b k} { global pitch; expr {[get $b y] + $k * $pitch} }
proc pady {b side} { expr {[get $b y] + ($side eq "top" ? 1 : -1) * ([get $b w] / 2.0 + 0.22)} }

# Metal3 wire at y with a via on every item (column or finger) of net, stretched to any x given
proc netbus {b y items xof net xs} {
    set i 0
    foreach n [get $b $items] {
        if {$n eq $net} {
            via 2 [$xof $b $i] $y
            lappend xs [$xof $b $i]
        }
        incr i
    }
    minimum_wire $y $xs
    return $y
}

proc minimum_wire {y xs} {
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {$hi - $lo < 0.2} {
        set lo [expr {($lo + $hi) / 2.0 - 0.1}]
        set hi [expr {$lo + 0.2}]
    }
    hwire m3 $y $lo $hi
}

# Metal3 bus at track k, on the source and drain columns of net
proc sdbus {b net k args} { netbus $b [track $b $k] cols colx $net $args }

# Metal3 bus along the top or bottom gate pads, on the fingers of net
proc gatebus {b net side args} { netbus $b [pady $b $side] gates fingx $net $args }

# Single-finger device whose drain stripe runs on past the top pad and source stripe past the bottom
# one (flipped: the other way round), each to a metal3 landing. Returns the landings of drain and source.
proc single_finger {name model w l x y flip} {
    block $name $model $w $l {d s} {g} $x $y {viagate 0}
    set up [expr {$flip ? -1 : 1}]
    set xd [colx $name 0]
    set xs [colx $name 1]
    set reach [expr {$w / 2.0 + 0.6}]
    set yd [expr {$y + $up * $reach}]
    set ys [expr {$y - $up * $reach}]
    vwire m2 $xd $y [expr {$yd + $up * 0.1}] 0.2
    vwire m2 $xs $y [expr {$ys - $up * 0.1}] 0.2
    via 2 $xd $yd
    via 2 $xs $ys
    rect metal3 [expr {$xd - 0.15}] [expr {$yd - 0.25}] [expr {$xd + 0.15}] [expr {$yd + 0.25}]
    rect metal3 [expr {$xs - 0.15}] [expr {$ys - 0.25}] [expr {$xs + 0.15}] [expr {$ys + 0.25}]
    return [list $xd $yd $xs $ys]
}

# Single-finger switch of 0.13 um. Its gate pad is too close to the source and drain stripes for
# a via, so the gate leaves on metal1 to a via 0.9 um to the left.
# Returns the metal3 landings of drain, source and gate.
proc narrow_switch {name model w l x y flip} {
    lassign [single_finger $name $model $w $l $x $y $flip] xd yd xs ys
    set up [expr {$flip ? -1 : 1}]
    set yg [expr {$y + $up * ($w / 2.0 + 0.22)}]
    set xg [expr {$x - 0.9}]
    rect metal1 $xg [expr {$yg - 0.1}] $x [expr {$yg + 0.1}]
    stack $xg $yg 1 3
    # the unused pad alone is below the metal1 minimum area
    set yu [expr {$y - $up * ($w / 2.0 + 0.22)}]
    rect metal1 [expr {$x - 0.2}] $yu [expr {$x + 0.2}] [expr {$yu - $up * 0.35}]
    return [list $xd $yd $xs $ys $xg $yg]
}

# MIM capacitor of w by l centred at x y, top plate first as the kit's LVS wants. Magic's generator stops a
# cap_cmim at 30 um a side although the kit allows 5625 um2, so its limit is raised to the size asked for.
proc mim {name w l x y} {
    global top
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim gen w $w l $l wmax [expr {max($w, 30)}] lmax [expr {max($l, 30)}] doports 0
    set def [instance list celldef gen]
    select cell gen
    delete
    cellname rename $def ${top}_$name
    box 0 0 0 0
    getcell ${top}_$name child 0 0 parent [um $x] [um $y]
    identify $name
}

# Column and gate lists

proc fingers {size} { lindex $size 2 }
proc finger_width {size} { expr {double([lindex $size 0]) / [lindex $size 2]} }
proc length {size} { lindex $size 1 }

# Common-source pair of n fingers each, A B B A A B ...: drain columns alternate between A and B,
# so every inner drain column serves two fingers of one device
proc pair_cols {n drain_a source drain_b} {
    set cols {}
    for {set j 0} {$j <= 2 * $n} {incr j} {
        lappend cols [expr {$j % 2 ? $source : ($j % 4 ? $drain_b : $drain_a)}]
    }
    return $cols
}

proc pair_gates {cols drain_a gate_a gate_b} {
    set gates {}
    for {set i 0} {$i < [llength $cols] - 1} {incr i} {
        set a [expr {[lindex $cols $i] eq $drain_a || [lindex $cols [expr {$i + 1}]] eq $drain_a}]
        lappend gates [expr {$a ? $gate_a : $gate_b}]
    }
    return $gates
}

# Alternating source and drain columns, sources at both ends when the finger count is even
proc alternate {nf source drain} {
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} { lappend cols [expr {$j % 2 ? $drain : $source}] }
    return $cols
}

proc repeat {n item} { lrepeat $n {*}$item }

# Switch rows of 0.13 um (annbuf_fbsw, annbuf_slicer)

# Generator device with its gate contacts on one side only (top or bottom), so that every source and drain
# stripe can run on metal2 past the other side. The generator then moves the channel away from the contacts,
# so the channel is found in the cell and the cell moved to put it at y. Naming viagate keeps block from
# lengthening the pads on both sides.
proc sided_block {name model w l cols gates x y side {extra {}}} {
    global blk top
    set sign [expr {$side eq "top" ? 1 : -1}]
    set nf [expr {[llength $cols] - 1}]
    # A single finger's via gate pad lies within 0.21 um of its stripes below 1 um, so it gets a metal1 pad
    # and a via of its own further out.
    set via [expr {$nf > 1 ? 100 : 0}]
    block $name $model $w $l $cols $gates $x $y \
        [list topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] viagate $via {*}$extra]
    load ${top}_$name
    box values -20000 -20000 20000 20000
    select area [expr {[string match *pmos $model] ? "pmos" : "nmos"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $top
    set centre [expr {($y1 + $y2) / 2.0}]
    select cell $name
    move [expr {$centre > 0 ? "s" : "n"}] [um [expr {abs($centre)}]]
    select clear
    dict set blk($name) y $y
    # Under 0.3 um the generator draws the contact heads 0.3 um wide, and the finger pitch grows to l + 0.44 um.
    # The record takes that width for pady and the length of that pitch for colx and fingx.
    if {$w < 0.3} { dict set blk($name) l [expr {$l + 0.06}] }
    dict set blk($name) w [expr {max($w, 0.3)}]
    set yp [pady $name $side]
    for {set i 0} {$i < $nf} {incr i} {
        set xf [fingx $name $i]
        if {$via} {
            rect metal2 [expr {$xf - 0.14}] $yp [expr {$xf + 0.14}] [expr {$yp + $sign * 0.5}]
        } else {
            rect metal1 [expr {$xf - 0.13}] $yp [expr {$xf + 0.13}] [expr {$yp + $sign * 0.5}]
            rect metal2 [expr {$xf - 0.2}] [expr {$yp + $sign * 0.1}] [expr {$xf + 0.2}] [expr {$yp + $sign * 0.5}]
            via 1 $xf [expr {$yp + $sign * 0.3}]
        }
    }
    # the generator's metal1 gate pads of 0.13 um fingers sit closer than 0.18 um, so pads of one net are joined
    for {set i 0} {$i < $nf - 1} {incr i} {
        if {[lindex $gates $i] eq [lindex $gates [expr {$i + 1}]]} {
            rect metal1 [fingx $name $i] [expr {$yp - 0.105}] [fingx $name [expr {$i + 1}]] [expr {$yp + 0.105}]
        }
    }
    # narrow columns are below the metal1 minimum area, so their metal1 runs on past the channel
    if {$w < 0.6} {
        for {set j 0} {$j <= $nf} {incr j} {
            set xc [colx $name $j]
            rect metal1 [expr {$xc - 0.13}] $y [expr {$xc + 0.13}] [expr {$y - $sign * 0.45}]
        }
    }
}

# Metal3 bus over the lengthened gate pads of a sided_block, on the fingers of net
proc sidebus {b net side args} {
    set y [expr {[pady $b $side] + ($side eq "top" ? 0.3 : -0.3)}]
    netbus $b $y gates fingx $net $args
}

# Source and drain stripes of net run on metal2 from the device to a metal3 wire at y, stretched to any x given
proc reach {b net y args} {
    set y0 [get $b y]
    set past [expr {$y > $y0 ? 0.1 : -0.1}]
    set xs $args
    set j 0
    foreach n [get $b cols] {
        if {$n eq $net} {
            set x [colx $b $j]
            vwire m2 $x $y0 [expr {$y + $past}] 0.2
            via 2 $x $y
            lappend xs $x
        }
        incr j
    }
    minimum_wire $y $xs
    return $y
}
