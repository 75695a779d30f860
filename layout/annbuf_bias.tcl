# annbuf_bias drawn with the kit's Magic generators, written to $LAYOUT_GDS (default build/layout/annbuf_bias.gds)

source [file join [file dirname [info script]] draw.tcl]

# Units, row by row from the bottom. A MOS unit is one generator device on shared diffusion:
#   mos NAME MODEL FINGER_WIDTH L COLUMNS GATES ?OPTIONS?
# with a net per source or drain column and per finger. Options: well NET (PMOS), dummies (the end
# fingers are dummies tied to their outer column), dummy_first or dummy_last (that end only). Resistors
# are `res NAME W L TOP BOTTOM`, MIMs `mim NAME SIDE NET`, and the kit cells `cells {INSTANCE CELL PIN NET ...}`.
#
# Every device keeps the schematic's finger width and count, because LVS compares only total widths and a
# narrower finger moves the threshold (check_fingers.py compares them).

proc alt {nf source drain} { alternate $nf $source $drain }
proc gate {nf net} { repeat $nf $net }

# Two rows back to back on one tie strip, the lower one drawn upside down
proc back_to_back {below above} {
    global rows flip
    set flip([llength $rows]) 1
    lappend rows $below $above
}

set rows {}

# Resistors side by side, and the one-shot's MIMs
lappend rows {
    {res R1 1 24.5 vdd rsrc}
    {res RC1 1 24.5 rc1 ca}
    {res RC2 1 24.5 rc1 rc2}
    {res RC3 1 24.5 rc3 rc2}
    {res RC4 1 24.5 rc3 rc4}
    {res RC5 1 24.5 rc5 rc4}
    {res RC6 1 24.5 rc5 vss}
    {res R2 2 39.5 nseg1 ncas}
    {res R3 2 39.5 nseg1 nseg2}
    {res R4 2 39.5 nseg3 nseg2}
    {res R5 2 39.5 nseg3 vss}
    {res RR1a 1 39 rr1_1 rca}
    {res RR1b 1 39 rr1_1 rr1_2}
    {res RR1c 1 39 rr1_3 rr1_2}
    {res RR1d 1 39 rr1_3 rr1}
    {res RR2a 1 39 rr2_1 rr1}
    {res RR2b 1 39 rr2_1 rr2_2}
    {res RR2c 1 39 rr2_3 rr2_2}
    {res RR2d 1 39 rr2_3 rr2}
    {res RR3a 1 39 rr3_1 rr2}
    {res RR3b 1 39 rr3_1 rr3_2}
    {res RR3c 1 39 rr3_3 rr3_2}
    {res RR3d 1 39 rr3_3 rr3}
    {res RR4a 1 39 rr4_1 rr3}
    {res RR4b 1 39 rr4_1 rr4_2}
    {res RR4c 1 39 rr4_3 rr4_2}
    {res RR4d 1 39 rr4_3 vss}
    {mim COT 12 timer}
    {mim COV 10 drive}
    {mim COW 10 drive_b}
    {mim COL 8 hold}
}

# Nets joined pad to pad between neighbouring resistors
set strapped {rc1 rc2 rc3 rc4 rc5 nseg2 nseg3 rr1_1 rr1_2 rr1_3 rr2_1 rr2_2 rr2_3 rr3_1 rr3_2 rr3_3 rr4_1 rr4_2 rr4_3}

# Constant-gm mirror, the start-up's long device and the DAC reference's resistor-set cascodes, back
# to back with the constant-gm core, start-up, cascode lines, the folding-node replica, the one-shot's
# bias and the range switches. MN1, MN2 and MNT are single fingers, so they sit side by side with a
# dummy at each end instead of interdigitated.
back_to_back [list \
    {mos MN1 sg13_lv_nmos 8 4 {vss vss nmid} {vss nbias} dummy_first} \
    {mos MN2 sg13_lv_nmos 8 4 {vss nbias} nbias} \
    {mos MNT sg13_lv_nmos 8 4 {ntail vss vss} {nbias vss} dummy_last} \
    {mos MK2 sg13_lv_nmos 0.5 8 {vss ncg} ncg} \
    [list mos MCD0 sg13_lv_nmos 1.15 2 [alt 5 ca vbp_dac] [gate 5 cb]] \
    [list mos MCD sg13_lv_nmos 1.15 2 [alt 11 ca csteer] [gate 11 cb]] \
] [list \
    {mos MN3 sg13_lv_nmos 8 0.5 {nmid pbias} ncg} \
    {mos MNC sg13_lv_nmos 8 0.5 {ntail vbp_tail} ncg} \
    {mos MU2 sg13_lv_nmos 4 0.5 {vss start} nbias} \
    {mos MU3 sg13_lv_nmos 0.5 0.5 {vss pbias} start} \
    [list mos MCR sg13_lv_nmos 6.4 0.5 [alt 4 ncas vbn_casc] [gate 4 vbn_casc]] \
    [list mos MQS sg13_lv_nmos 4 0.8 [alt 4 vss vbp_casc] {vbn_fold fold_sw fold_sw fold_sw}] \
    [list mos MCB sg13_lv_nmos 2 0.13 [alt 3 vss nseg1] [gate 3 speed]] \
    [list mos MRB sg13_lv_nmos 2 0.13 [alt 3 vss rr1] [gate 3 speed]] \
    {mos MRG sg13_lv_nmos 2 2 {vss rcb} rca} \
    {mos MRD sg13_lv_nmos 10 1 {rca vbp_ctat} rcb} \
    {mos MCG sg13_lv_nmos 2 2 {vss cb} ca} \
    {mos MOB2 sg13_lv_nmos 1 2 {vss bias_n} bias_n} \
    {mos MOB3 sg13_lv_nmos 1 2 {vss bias_p} bias_n} \
    {mos MOR sg13_lv_nmos 4 0.13 {vss timer} edge} \
    {mos MI2 sg13_lv_nmos 0.5 0.13 {vss speedb} speed} \
    {mos MS7 sg13_lv_nmos 4 0.13 {vbp_tail tail_sw} speed} \
    {mos MS3 sg13_lv_nmos 4 0.13 {vbn_fold fold_sw} speed} \
    {mos MS4 sg13_lv_nmos 0.5 0.13 {vss fold_sw} speedb} \
    {mos MSP1 sg13_lv_nmos 1 0.13 {psteer vbp_dac} speed} \
    {mos MSC1 sg13_lv_nmos 1 0.13 {csteer vbp_dac} speed} \
    {mos MXLN sg13_lv_nmos 8 0.13 {vbp_dac dac_copy} drive} \
    {mos MXPN sg13_lv_nmos 2 0.13 {vbp_dac dac_copy} speed} \
]

# DAC reference sinks, folded in two rows as the schematic's MDS0 to MDS3
back_to_back [list \
    [list mos MDS0 sg13_lv_nmos 0.96 13.7 [alt 5 vbp_dac vss] [gate 5 nbias]] \
    [list mos MDS3 sg13_lv_nmos 0.96 13.7 [alt 3 vss psteer] [gate 3 nbias]] \
] [list \
    [list mos MDS1 sg13_lv_nmos 0.96 13.7 [alt 4 vss psteer] [gate 4 nbias]] \
    [list mos MDS2 sg13_lv_nmos 0.96 13.7 [alt 4 vss psteer] [gate 4 nbias]] \
]

# Keepers: 60 um long, so that they hold the copies' gates without loading the lines. Two to a row
# between the lines they hold and the copies.
back_to_back {
    {mos MSK sg13_lv_nmos 0.15 60 {nbias sink_gate} vdd}
    {mos MFK sg13_lv_nmos 0.15 60 {vbn_fold fold_gate} vdd}
} {
    {mos MNK sg13_lv_nmos 0.15 60 {vbn_casc ncasc_gate} vdd}
    {mos MQK sg13_lv_nmos 0.15 60 {vbp_casc casc_gate} vdd}
}

# The NMOS side of the line copies, with the fold line's MBC and MBF beside their copies, and the
# one-shot's drivers at the far end from the lines' lanes
lappend rows [list \
    {mos MTN sg13_lv_nmos 1 0.13 {vbp_tail tail_copy} drive} \
    [list mos MNCD sg13_lv_nmos 8 0.5 [alt 2 tail_cascode tail_copy] [gate 2 cascode_gate]] \
    {mos MTH sg13_lv_nmos 4 0.13 {tail_sink tail_cascode} hold} \
    [list mos MNTD sg13_lv_nmos 8 4 [alt 2 vss tail_sink] [gate 2 sink_gate]] \
    {mos MFH sg13_lv_nmos 4 0.13 {fold_copy fold_top} hold} \
    {mos MFN sg13_lv_nmos 2 0.13 {vbn_fold fold_copy} drive} \
    {mos MBC sg13_lv_nmos 12.8 0.5 {nfold vbn_fold} vbn_casc} \
    [list mos MBCD sg13_lv_nmos 12.8 0.5 [alt 2 fold_sink fold_copy] [gate 2 ncasc_gate]] \
    [list mos MBFD sg13_lv_nmos 8.8 0.8 [alt 2 vss fold_sink] [gate 2 fold_gate]] \
    {mos MBF sg13_lv_nmos 8.8 0.8 {vss nfold} vbn_fold} \
    {mos MCN sg13_lv_nmos 1 0.13 {vbp_casc casc_copy} drive} \
    {mos MCH0 sg13_lv_nmos 1 0.13 {casc_sink0 casc_copy} hold} \
    [list mos MQSD0 sg13_lv_nmos 4 0.8 [alt 2 vss casc_sink0] [gate 2 fold_gate]] \
    {mos MCH1 sg13_lv_nmos 2 0.13 {casc_fast casc_copy} hold} \
    {mos MCF sg13_lv_nmos 2 0.13 {casc_sink casc_fast} speed} \
    [list mos MQSD1 sg13_lv_nmos 4 0.8 [alt 6 vss casc_sink] [gate 6 fold_gate]] \
    {mos MGN sg13_lv_nmos 1 0.13 {vbp_tail tail_gate} drive} \
    {mos MSN sg13_lv_nmos 1 0.13 {nbias sink_gate} drive} \
    {mos MKN sg13_lv_nmos 1 0.13 {ncg cascode_gate} drive} \
    {mos MFG sg13_lv_nmos 1 0.13 {vbn_fold fold_gate} drive} \
    {mos MNG sg13_lv_nmos 1 0.13 {vbn_casc ncasc_gate} drive} \
    {mos MQG sg13_lv_nmos 1 0.13 {vbp_casc casc_gate} drive} \
    {mos MVN sg13_lv_nmos 1 0.13 {drive_tail drive} run_b} \
    {mos MVS sg13_lv_nmos 1.5 2 {vss drive_tail} bias_n} \
    {mos MWN sg13_lv_nmos 1 0.13 {vss drive_b} run} \
    {mos MLN sg13_lv_nmos 1 0.13 {hold_tail hold} released} \
    {mos MLS sg13_lv_nmos 1 2 {vss hold_tail} bias_n} \
]

# Beta multiplier's PMOS in common centroid: MP1 halved either side of MP2 (1 to 4), which sits in a
# well of its own on rsrc. Then the line generators and the one-shot's kit cells.
lappend rows [list \
    {mos MP1a sg13_lv_pmos 6.4 0.5 {vdd vdd pbias vdd vdd} {vdd pbias pbias vdd} dummies} \
    [list mos MP2 sg13_lv_pmos 6.4 0.5 [concat rsrc [alt 16 rsrc nbias] rsrc] [concat rsrc [gate 16 pbias] rsrc] dummies well rsrc] \
    {mos MP1b sg13_lv_pmos 6.4 0.5 {vdd vdd pbias vdd vdd} {vdd pbias pbias vdd} dummies} \
    {mos MK1 sg13_lv_pmos 6.4 0.5 {vdd ncg} pbias} \
    {mos MBT sg13_lv_pmos 12.8 0.5 {vdd vdd vbp_tail vdd vbn_fold} {vdd vbp_tail vbp_tail vbp_tail} dummy_first} \
    [list mos MCS sg13_lv_pmos 2.4 0.5 [alt 8 vdd vbn_casc] [concat [gate 2 vbp_tail] [gate 6 tail_sw]]] \
    {mos MRI sg13_lv_pmos 1.6 0.5 {vdd rcb} pbias} \
    {mos MRC sg13_lv_pmos 8 1 {vbp_ctat vdd vbn_casc vdd} {vbp_ctat vbp_ctat vbp_ctat}} \
    {mos MQT sg13_lv_pmos 1 1 {vdd pcas} vbp_casc} \
    {mos MQR sg13_lv_pmos 6.4 0.5 {pcas vbp_casc} vbp_casc} \
    {mos MCI sg13_lv_pmos 1.6 0.5 {vdd cb} pbias} \
    {mos MOB1 sg13_lv_pmos 1.28 0.5 {vdd bias_n} pbias} \
    {mos MOB4 sg13_lv_pmos 1 1 {vdd bias_p} bias_p} \
    {mos MOC sg13_lv_pmos 1 1 {vdd timer} bias_p} \
    {cells {OD1 sg13g2_dlygate4sd3_1 {A speed X speed_delayed}
            OD2 sg13g2_dlygate4sd3_1 {A speed_delayed X speed_late}
            OX sg13g2_xor2_1 {A speed B speed_late X edge}
            OI1 sg13g2_inv_1 {A timer Y run}
            OI2 sg13g2_inv_1 {A run Y run_b}
            OI4 sg13g2_inv_1 {A drive Y released}}} \
]

# Switches of the DAC reference's copy (the two 16 um NMOS first, beside the PMOS one of the same
# height), the PMOS side of the line copies and the one-shot, and the start-up's long device
lappend rows [list \
    {mos MSP2 sg13_lv_nmos 16 0.13 {psteer dac_copy} speedb} \
    {mos MSC2 sg13_lv_nmos 16 0.13 {csteer dac_copy} speedb} \
    {mos MH sg13_lv_pmos 4.6 1 {vdd vbp_dac} vbp_dac} \
    [list mos MXH sg13_lv_pmos 5.105 1 [alt 2 copy_src dac_copy] [gate 2 dac_copy]] \
    {mos MXS sg13_lv_pmos 16 0.13 {vdd copy_src} speed} \
    {mos MXLP sg13_lv_pmos 8 0.13 {vbp_dac dac_copy} drive_b} \
    {mos MXPP sg13_lv_pmos 2 0.13 {vbp_dac dac_copy} speedb} \
    {mos MI1 sg13_lv_pmos 1 0.13 {vdd speedb} speed} \
    {mos MS1 sg13_lv_pmos 8 0.13 {vbp_tail tail_sw} speedb} \
    {mos MS2 sg13_lv_pmos 0.5 0.13 {vdd tail_sw} speed} \
    [list mos MBTD sg13_lv_pmos 12.8 0.5 [alt 4 vdd tail_copy] [gate 4 tail_gate]] \
    {mos MTP sg13_lv_pmos 4 0.13 {tail_copy vbp_tail} drive_b} \
    [list mos MPFD sg13_lv_pmos 12.8 0.5 [alt 2 vdd fold_top] [gate 2 tail_gate]] \
    [list mos MQTD sg13_lv_pmos 1 1 [alt 2 vdd casc_top] [gate 2 casc_gate]] \
    [list mos MQRD sg13_lv_pmos 6.4 0.5 [alt 2 casc_top casc_copy] [gate 2 casc_gate]] \
    {mos MCP sg13_lv_pmos 1 0.13 {casc_copy vbp_casc} drive_b} \
    {mos MGP sg13_lv_pmos 2 0.13 {tail_gate vbp_tail} drive_b} \
    {mos MKG sg13_lv_pmos 1 0.13 {cascode_gate ncg} drive_b} \
    {mos MQP sg13_lv_pmos 1 0.13 {casc_gate vbp_casc} drive_b} \
    {mos MVP sg13_lv_pmos 2 0.13 {vdd drive} run_b} \
    {mos MWS sg13_lv_pmos 1.5 1 {vdd drive_b_tail} bias_p} \
    {mos MWP sg13_lv_pmos 2 0.13 {drive_b_tail drive_b} run} \
    {mos MLP sg13_lv_pmos 1 0.13 {vdd hold} released} \
    {mos MU1 sg13_lv_pmos 0.3 20 {vdd start} vss} \
]

# DAC reference diodes and their copy for the range change, each halved and crossed over two rows.
# MXD keeps the schematic's 35 fingers, each rounded to 0.51 um (17.85 um in all against 17.76 um).
back_to_back [list \
    [list mos MDa sg13_lv_pmos 0.5 4 [alt 8 vdd vbp_dac] [gate 8 vbp_dac]] \
    [list mos MXDa sg13_lv_pmos 0.51 4 [alt 18 copy_src dac_copy] [gate 18 dac_copy]] \
] [list \
    [list mos MXDb sg13_lv_pmos 0.51 4 [alt 17 copy_src dac_copy] [gate 17 dac_copy]] \
    [list mos MDb sg13_lv_pmos 0.5 4 [alt 8 vdd vbp_dac] [gate 8 vbp_dac]] \
]

# Keepers of the PMOS copies' gates
lappend rows {
    {mos MGK sg13_lv_pmos 0.15 60 {tail_gate vbp_tail} vss}
    {mos MKK sg13_lv_pmos 0.15 60 {cascode_gate ncg} vss}
}

# Geometry

set gap 0.9
set well_gap 4.5
set track_pitch 0.6
set lane_clear 0.6
set m4 0.26

# The two halves of a channel sit a little further apart than the tracks, because the landings of drops
# from both sides may meet at one x (M4.b).
set half_gap 0.3

proc pitch_of {w l} { expr {$l + ($w < 0.3 ? 0.44 : 0.38)} }

# kit cell pins: x and y of a via in the pin's metal1, from the LEF
array set cell_width {sg13g2_dlygate4sd3_1 4.32 sg13g2_xor2_1 3.84 sg13g2_inv_1 1.44}
array set pin_at {
    sg13g2_dlygate4sd3_1,A {0.6 1.745} sg13g2_dlygate4sd3_1,X {3.91 2.6}
    sg13g2_xor2_1,A {0.51 1.69} sg13g2_xor2_1,B {2.21 1.69} sg13g2_xor2_1,X {3.58 2.6}
    sg13g2_inv_1,A {0.47 1.685} sg13g2_inv_1,Y {0.97 2.6}
}

# Unit width to the left and right of its centre, and its height above the row's base
proc unit_extent {unit} {
    lassign $unit kind name
    switch $kind {
        mos {
            lassign $unit kind name model w l cols
            set half [expr {([llength $cols] - 1) * [pitch_of $w $l] / 2.0}]
            return [list [expr {$half + 1.4}] [expr {$half + 0.7}] [expr {max($w, 0.3) + 2.4}]]
        }
        res {
            lassign $unit kind name w l
            return [list [expr {$w / 2.0 + 0.5}] [expr {$w / 2.0 + 0.5}] [expr {$l + 1.3}]]
        }
        mim {
            set side [lindex $unit 2]
            return [list [expr {$side / 2.0 + 0.8}] [expr {$side / 2.0 + 0.8}] [expr {$side + 4.9}]]
        }
        cells {
            global cell_width
            set width 0
            foreach {inst cell pins} [lindex $unit 1] { set width [expr {$width + $cell_width($cell)}] }
            return [list 1.6 [expr {$width + 0.4}] 7.5]
        }
    }
}

# The record of each unit's pins: items of "row net x dy dir ?flex?" with dy above the row's base, and
# flex on a device's terminals, which may drop either way
set terms {}

# The well a unit sits in: vss for NMOS, vdd or its own net for PMOS, none for the passive units
proc well_of {unit} {
    lassign $unit kind name model
    if {$kind ne "mos"} { return none }
    if {$model eq "sg13_lv_nmos"} { return vss }
    set options [lrange $unit 8 end]
    set at [lsearch $options well]
    return [expr {$at >= 0 ? [lindex $options [expr {$at + 1}]] : "vdd"}]
}

# Pass 1: x of every unit, and the height of each row. A change of well, or between devices and
# passive units, leaves a well gap.
set nrows [llength $rows]
set row_right 0
for {set r 0} {$r < $nrows} {incr r} {
    set x 0.0
    set last_well ""
    set height($r) 0
    set depth($r) 0.3
    set placed {}
    foreach unit [lindex $rows $r] {
        lassign [unit_extent $unit] left right high
        set well [well_of $unit]
        if {$well ne "none"} { set depth($r) 2.2 }
        if {$last_well ne "" && $well ne $last_well} { set x [expr {$x + $well_gap}] }
        set last_well $well
        set xc [expr {$x + $left}]
        lappend placed [list $unit $xc $well [expr {$x}] [expr {$xc + $right}]]
        set x [expr {$xc + $right + $gap}]
        set height($r) [expr {max($height($r), $high)}]
    }
    set placement($r) $placed
    set row_right [expr {max($row_right, $x)}]
}

# Terminals of each unit, relative to the row's base (dir up: to the channel above; down: below)
proc mos_terms {unit xc r} {
    global terms
    lassign $unit kind name model w l cols gates
    set options [lrange $unit 8 end]
    set p [pitch_of $w $l]
    set nf [expr {[llength $cols] - 1}]
    set y [expr {$w < 0.3 ? 0.25 : $w / 2.0 + 0.095}]
    set yt [expr {$y + $w / 2.0 - 0.095}]
    set yg [expr {$yt + ($w < 0.3 ? 0.225 : 0.22)}]
    set yu [expr {$yg + 0.55}]
    set ygs [expr {$yu + 0.75}]
    set yd -0.45
    set colx {}
    for {set j 0} {$j <= $nf} {incr j} { lappend colx [expr {$xc + ($j - $nf / 2.0) * $p}] }
    set fingx {}
    for {set i 0} {$i < $nf} {incr i} { lappend fingx [expr {$xc + ($i - ($nf - 1) / 2.0) * $p}] }
    set rail [expr {$model eq "sg13_lv_nmos" ? "vss" : ([lsearch $options well] >= 0 ? [lindex $options [expr {[lsearch $options well] + 1}]] : "vdd")}]
    set nets {}
    foreach net $cols { if {$net ne $rail && [lsearch $nets $net] < 0} { lappend nets $net } }
    if {[lsearch $cols $rail] < 0} { set rail "" }
    lassign $nets up down mid
    if {[llength $nets] > 3} { error "$name has more than three source and drain nets" }
    set dummies {}
    if {[lsearch $options dummies] >= 0 || [lsearch $options dummy_first] >= 0} { lappend dummies 0 }
    if {[lsearch $options dummies] >= 0 || [lsearch $options dummy_last] >= 0} { lappend dummies [expr {$nf - 1}] }
    set runs {}
    set first [expr {[lsearch $dummies 0] >= 0 ? 1 : 0}]
    set end [expr {[lsearch $dummies [expr {$nf - 1}]] >= 0 ? $nf - 1 : $nf}]
    for {set i $first} {$i < $end} {incr i} {
        set net [lindex $gates $i]
        if {[llength $runs] && [lindex $runs end 0] eq $net && [lindex $runs end 2] == $i - 1} {
            lset runs end 2 $i
        } else {
            lappend runs [list $net $i $i]
        }
    }
    set d [dict create name $name model $model w $w l $l nf $nf y $y yt $yt yg $yg yu $yu ygs $ygs yd $yd \
        colx $colx fingx $fingx cols $cols gates $gates rail $rail up $up down $down mid $mid runs $runs dummies $dummies]
    if {$up ne ""} { lappend terms [list $r $up [expr {[lindex $colx 0] - 0.55}] $yu up flex] }
    if {$down ne ""} { lappend terms [list $r $down [expr {[lindex $colx end] + 0.55}] $yd down flex] }
    if {$mid ne ""} { lappend terms [list $r $mid [expr {[lindex $colx 0] - 1.25}] [expr {$y - 0.095}] up flex] }
    foreach run $runs {
        lassign $run net i j
        lappend terms [list $r $net [lindex $fingx [expr {($i + $j) / 2}]] $ygs up flex]
    }
    return $d
}

for {set r 0} {$r < $nrows} {incr r} {
    set segments($r) {}
    set drawn($r) {}
    set last_well ""
    foreach item $placement($r) {
        lassign $item unit xc well xl xr
        if {[lindex $unit 0] ne "mos"} { set last_well "" }
        switch [lindex $unit 0] {
            mos {
                lappend drawn($r) [list mos [mos_terms $unit $xc $r] $well $xl $xr]
                if {$last_well eq $well} {
                    lset segments($r) end 2 $xr
                } else {
                    lappend segments($r) [list $well $xl $xr]
                }
                set last_well $well
            }
            res {
                lassign $unit kind name w l top bottom
                lappend drawn($r) [list res $name $w $l $top $bottom $xc]
            }
            mim {
                lassign $unit kind name side net
                lappend drawn($r) [list mim $name $side $net $xc]
                lappend terms [list $r $net $xc [expr {$side + 3.7}] up]
                lappend terms [list $r vss $xc 0.5 down]
            }
            cells {
                set x0 [expr {$xc}]
                lappend drawn($r) [list cells [lindex $unit 1] $x0]
                foreach {inst cell pins} [lindex $unit 1] {
                    foreach {pin net} $pins {
                        lassign $pin_at($cell,$pin) px py
                        lappend terms [list $r $net [expr {$x0 + $px}] [expr {1.8 + $py}] up]
                    }
                    set x0 [expr {$x0 + $cell_width($cell)}]
                }
                lappend terms [list $r vdd [expr {$xc - 0.9}] 5.58 up]
                lappend terms [list $r vss [expr {$xc - 0.9}] 1.8 down]
            }
        }
    }
    foreach segment $segments($r) {
        lassign $segment net xl xr
        lappend terms [list $r $net [expr {$xl - 0.8}] -1.4 down]
    }
}

# Resistor pads: neighbours on a strapped net are joined directly, every other pad is a terminal
for {set r 0} {$r < $nrows} {incr r} {
    set previous {}
    foreach item $drawn($r) {
        if {[lindex $item 0] ne "res"} { continue }
        lassign $item kind name w l top bottom xc
        foreach net [list $top $bottom] dy [list [expr {0.3 + $l + 0.48}] 0.3] dir {up down} {
            if {[lsearch $strapped $net] < 0} { lappend terms [list $r $net $xc $dy $dir] }
        }
    }
}

# The one-shot's logic nets switch while the lines are settling after a range change, and a few fF from
# them onto a line, or onto a copy while it is joined to its line, shows at the output (0.1 mV at
# 250 ns). Their tracks and lanes are therefore kept apart from the other nets', and furthest from the
# lines and copies.
set noisy {timer run run_b edge speed_delayed speed_late drive drive_b drive_tail drive_b_tail released hold hold_tail}
set lines {vbp_tail vbn_fold vbn_casc vbp_casc vbp_dac tail_copy fold_copy casc_copy dac_copy}

# The copies' inner nodes swing to the rails when hold releases the copies, late in the settling, and
# a few fF from them onto rcb or rsrc still shows at the output at the fast corner. While the one-shot
# runs they are joined to the lines, so the one-shot's nets must stay off them as well. They get a
# group of their own, apart from every other.
set inner {tail_sink tail_cascode fold_top fold_sink casc_sink0 casc_fast casc_sink casc_top}

# The generators' own nodes feed every line, and at the fast corner a one-shot lane beside vbp_ctat still
# held the output out of its band until the copies were released. Their lanes keep the lines' distance
# from the one-shot's.
set references {vbp_ctat cb ncg nbias pbias rcb rsrc rca ncas pcas start}

# group of a net: 0 plain, 1 loud, 2 line or copy, 3 inner node of a copy, 4 reference
proc group_of {net} {
    global noisy lines inner references
    if {[lsearch $noisy $net] >= 0} { return 1 }
    if {[lsearch $lines $net] >= 0} { return 2 }
    if {[lsearch $inner $net] >= 0} { return 3 }
    if {[lsearch $references $net] >= 0} { return 4 }
    return 0
}

# A device's terminals may drop to either channel, because metal4 clears everything in the row. Each
# net goes with its fixed terminals in the row (ties, passive units), or else to the side with fewer
# nets so far. In a row that holds both, the one-shot's nets go up and the lines and inner nodes down,
# so that a switch's gate drop (above the device) never runs beside its line drop.
for {set r 0} {$r < $nrows} {incr r} {
    set flexible {}
    foreach term $terms {
        lassign $term row net x dy dir flex
        if {$row != $r} { continue }
        if {$flex eq ""} {
            set fixed($r,$net,$dir) 1
        } elseif {[lsearch $flexible $net] < 0} {
            lappend flexible $net
        }
    }
    set groups {}
    foreach net $flexible { lappend groups [group_of $net] }
    set mixed [expr {[lsearch $groups 1] >= 0 && [lsearch $groups 2] >= 0}]
    set count(up) 0
    set count(down) 0
    foreach net $flexible {
        set has_up [info exists fixed($r,$net,up)]
        set has_down [info exists fixed($r,$net,down)]
        if {$has_up && !$has_down} {
            set heading($r,$net) up
        } elseif {$has_down && !$has_up} {
            set heading($r,$net) down
        } elseif {$mixed && [group_of $net] == 1} {
            set heading($r,$net) up
        } elseif {$mixed && [group_of $net] in {2 3}} {
            set heading($r,$net) down
        } else {
            set heading($r,$net) [expr {$count(up) <= $count(down) ? "up" : "down"}]
        }
        incr count($heading($r,$net))
    }
}

# A pair of rows back to back sends every terminal away from the shared strip: the row drawn upside
# down to the channel below, its partner to the channel above.
set turned {}
foreach term $terms {
    lassign $term r net x dy dir flex
    if {[info exists flip($r)]} {
        set dy [expr {-$dy}]
        set dir down
    } elseif {[info exists flip([expr {$r - 1}])]} {
        set dir up
    } elseif {$flex ne ""} {
        set dir $heading($r,$net)
    }
    lappend turned [list $r $net $x $dy $dir]
}
set terms $turned

# Channels: channel c lies below row c. Its lower tracks take the row below's nets, its upper tracks
# the row above's, so that the metal4 drops from the two sides never meet.
foreach term $terms {
    lassign $term r net x dy dir
    set key [expr {$dir eq "up" ? "[expr {$r + 1}],lower,$net" : "$r,upper,$net"}]
    lappend drops($key) $x
    lappend xs_of($net) $x
}
foreach key [array names drops] {
    lassign [split $key ,] c half net
    lappend tracks_of($net) $key
}

# Regions from the bottom: channel c is region 2c, row r region 2r + 1. A drop holds its x in its
# row and in the channel it runs to.
foreach term $terms {
    lassign $term r net x dy dir
    foreach g [list [expr {2 * $r + 1}] [expr {$dir eq "up" ? 2 * $r + 2 : 2 * $r}]] {
        lappend busy($g) $x
        lappend drop_at([group_of $net],$g) $x
    }
}

# Least distance from a lane of one group to a lane (apart) or drop (drop_apart) of another. A loud
# lane beside a line's lane over 90 um still gave 2.6 fF at 2 um.
array set apart {0,1 2.0 1,0 2.0 1,2 6.0 2,1 6.0 3,0 4.0 0,3 4.0 3,1 6.0 1,3 6.0 3,2 2.0 2,3 2.0
    4,1 6.0 1,4 6.0 4,3 4.0 3,4 4.0}
array set drop_apart {1,2 2.0 2,1 2.0 3,0 2.0 0,3 2.0 3,1 2.0 1,3 2.0 3,2 1.0 2,3 1.0 4,1 2.0 1,4 2.0 4,3 2.0 3,4 2.0}

# Lanes: a metal4 lane for every net on more than one track, at the free x nearest the middle of its
# drops. The lane must clear every other drop in the rows and channels it crosses by lane_clear, and
# the lanes and drops of the other groups as above. The lines' and references' lanes are placed first,
# then the plain and inner ones, and the loud ones last, so that they are the ones moved.
set lanes {}
set ports {vdd vss speed vbp_tail vbn_fold vbn_casc vbp_casc vbp_dac}
foreach pass {{2 4} 0 3 1} {
    foreach net [lsort [array names tracks_of]] {
        if {[lsearch $pass [group_of $net]] < 0} { continue }
        if {[llength $tracks_of($net)] > 1 || [lsearch $ports $net] >= 0} { lappend lanes $net }
    }
}
proc lane_free {x lo hi group} {
    global busy lane_clear lane_at drop_at apart drop_apart
    for {set g $lo} {$g <= $hi} {incr g} {
        if {[info exists busy($g)]} {
            foreach xo $busy($g) { if {abs($x - $xo) < $lane_clear} { return 0 } }
        }
        foreach other {0 1 2 3 4} {
            if {[info exists apart($group,$other)] && [info exists lane_at($other,$g)]} {
                foreach xo $lane_at($other,$g) { if {abs($x - $xo) < $apart($group,$other)} { return 0 } }
            }
            if {[info exists drop_apart($group,$other)] && [info exists drop_at($other,$g)]} {
                foreach xo $drop_at($other,$g) { if {abs($x - $xo) < $drop_apart($group,$other)} { return 0 } }
            }
        }
    }
    return 1
}
foreach net $lanes {
    set cs {}
    foreach key $tracks_of($net) { lappend cs [lindex [split $key ,] 0] }
    set lo [expr {2 * [tcl::mathfunc::min {*}$cs]}]
    set hi [expr {2 * [tcl::mathfunc::max {*}$cs]}]
    set xs [lsort -real $xs_of($net)]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    set group [group_of $net]
    for {set k 0} {1} {incr k} {
        set x [expr {$target + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.2}]
        if {[lane_free $x $lo $hi $group]} { break }
    }
    set lane_x($net) $x
    for {set g $lo} {$g <= $hi} {incr g} {
        lappend busy($g) $x
        lappend lane_at($group,$g) $x
    }
}

# Track spans run from the leftmost to the rightmost drop or lane. Spans that don't overlap share a
# height, so each half of a channel holds as many tracks as nets overlap at its busiest point.
foreach key [array names drops] {
    lassign [split $key ,] c half net
    set xs $drops($key)
    if {[info exists lane_x($net)]} { lappend xs $lane_x($net) }
    set span($key) [list [tcl::mathfunc::min {*}$xs] [expr {max([tcl::mathfunc::max {*}$xs], [tcl::mathfunc::min {*}$xs] + 0.4)}]]
    lappend spans($c,$half) [list $key {*}$span($key)]
}

# Bands of tracks in each channel half, from the middle out: plain nets and lines, inner nodes, loud
# nets. The loud tracks thus take the outer side. An empty track separates each band from the next,
# and two separate the inner band, because one still left 2 fF from fold_top to csteer.
proc band_of {net} {
    switch [group_of $net] {
        1 { return loud }
        3 { return inner }
        default { return quiet }
    }
}
for {set c 0} {$c <= $nrows} {incr c} {
    foreach half {lower upper} {
        set used($c,$half) 0
        if {![info exists spans($c,$half)]} { continue }
        foreach band {quiet inner loud} {
            set ends {}
            foreach item [lsort -real -index 1 $spans($c,$half)] {
                lassign $item key lo hi
                if {[band_of [lindex [split $key ,] 2]] ne $band} { continue }
                set k 0
                while {$k < [llength $ends] && [lindex $ends $k] + 1.0 > $lo} { incr k }
                if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
                set slot($key) $k
            }
            set count($band) [llength $ends]
        }
        set order [expr {$half eq "lower" ? {loud inner quiet} : {quiet inner loud}}]
        set next 0
        set previous {}
        foreach band $order {
            if {!$count($band)} { continue }
            if {$previous ne ""} { incr next [expr {"inner" in [list $band $previous] ? 2 : 1}] }
            set previous $band
            set start($band) $next
            incr next $count($band)
        }
        foreach item $spans($c,$half) {
            set key [lindex $item 0]
            set slot($key) [expr {$start([band_of [lindex [split $key ,] 2]]) + $slot($key)}]
        }
        set used($c,$half) $next
    }
}

# Row bases and track heights from the bottom up
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    foreach key [array names slot "$c,*"] {
        lassign [split $key ,] c half net
        set k [expr {$half eq "lower" ? $slot($key) : $used($c,lower) + $slot($key)}]
        set track_y($key) [expr {$y + 0.6 + $k * $track_pitch + ($half eq "lower" ? 0 : $half_gap)}]
    }
    if {[info exists flip([expr {$c - 1}])]} {
        set base($c) [expr {$base([expr {$c - 1}]) + 2.8}]
        set y [expr {$base($c) + $height($c)}]
        continue
    }
    set y [expr {$y + 1.2 + $half_gap + ($used($c,lower) + $used($c,upper)) * $track_pitch}]
    if {[info exists flip($c)]} {
        set base($c) [expr {$y + $height($c)}]
        set y [expr {$base($c) + $depth($c)}]
    } elseif {$c < $nrows} {
        set base($c) [expr {$y + $depth($c)}]
        set y [expr {$base($c) + $height($c)}]
    }
}
set y_top $y

# Drawing

begin_cell annbuf_bias
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load annbuf_bias

proc generate {name model params x y {orient {}}} {
    global top
    box 0 0 0 0
    magic::gencell sg13g2::$model gen {*}$params
    set def [instance list celldef gen]
    select cell gen
    delete
    cellname rename $def ${top}_$name
    box 0 0 0 0
    getcell ${top}_$name {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# A via3 with metal4 past it at both ends, because a drop or a lane may end on it (M4.c1)
proc landing {x y} {
    via 3 $x $y
    rect metal4 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

proc draw_mos {d b s} {
    foreach key {name model w l nf y yt yg yu ygs yd colx fingx cols gates rail up down mid runs dummies} { set $key [dict get $d $key] }
    set y [expr {$b + $s * $y}]
    foreach key {yt yg yu ygs yd} { set $key [expr {$b + $s * [set $key]}] }
    set xc [expr {([lindex $colx 0] + [lindex $colx end]) / 2.0}]
    # On a finger under 0.3 um the gate contact runs the full length and comes within 0.15 um of the
    # column contacts (M1.b), so it is shortened to 90% of the gate.
    set cover [expr {$w < 0.3 ? 90 : 100}]
    generate $name $model [list w $w l $l nf $nf guard 0 doports 0 topc 1 botc 0 viagate 0 polycov $cover] $xc $y [expr {$s < 0 ? "v" : ""}]
    set ym [expr {$y - $s * 0.095}]
    set tie_top [expr {$b - $s * 0.9}]

    # sources and drains: up on metal2 above the gate, down on metal2 below, the rail on metal1 to the tie
    set ups {}
    set downs {}
    foreach net $cols x $colx {
        # the column's own metal is below the minimum area on narrow fingers
        rect metal2 [expr {$x - 0.1}] [expr {$ym - $s * 0.2}] [expr {$x + 0.1}] [expr {$ym + $s * 0.55}]
        if {$w < 0.6} { rect metal1 [expr {$x - 0.15}] [expr {$ym - $s * 0.3}] [expr {$x + 0.15}] [expr {$ym + $s * 0.1}] }
        if {$net eq $rail} {
            rect metal1 [expr {$x - 0.15}] [expr {$tie_top - $s * 0.2}] [expr {$x + 0.15}] $ym
        } elseif {$net eq $up} {
            rect metal2 [expr {$x - 0.1}] $ym [expr {$x + 0.1}] $yu
            lappend ups $x
        } elseif {$net eq $down} {
            rect metal2 [expr {$x - 0.1}] $yd [expr {$x + 0.1}] $ym
            lappend downs $x
        } else {
            via 2 $x $ym
            lappend mids $x
        }
    }
    if {[llength $ups]} {
        set xe [expr {[lindex $colx 0] - 0.55}]
        hwire metal2 $yu $xe [lindex $ups end]
        stack $xe $yu 2 4
    }
    if {[llength $downs]} {
        set xe [expr {[lindex $colx end] + 0.55}]
        hwire metal2 $yd [lindex $downs 0] $xe
        stack $xe $yd 2 4
    }
    if {[info exists mids]} {
        set xe [expr {[lindex $colx 0] - 1.25}]
        hwire m3 $ym $xe [lindex $mids end]
        stack $xe $ym 3 4
    }

    # gates: a metal1 bar along each run of fingers on one net, and a riser to a via stack above the up bus
    foreach run $runs {
        lassign $run net i j
        rect metal1 [lindex $fingx $i] [expr {$yg - 0.08}] [lindex $fingx $j] [expr {$yg + 0.08}]
        set xr [lindex $fingx [expr {($i + $j) / 2}]]
        rect metal1 [expr {$xr - 0.1}] $yg [expr {$xr + 0.1}] $ygs
        stack $xr $ygs 1 4
    }

    # dummy gates to their outer column
    foreach i $dummies {
        set j [expr {$i == 0 ? 0 : $nf}]
        set xf [lindex $fingx $i]
        set xo [lindex $colx $j]
        rect metal1 [expr {$xo - 0.15}] $ym [expr {$xo + 0.15}] [expr {$yg + $s * 0.08}]
        rect metal1 [expr {min($xo, $xf)}] [expr {$yg - 0.08}] [expr {max($xo, $xf)}] [expr {$yg + 0.08}]
    }
}

for {set r 0} {$r < $nrows} {incr r} {
    set b $base($r)
    set s [expr {[info exists flip($r)] ? -1 : 1}]
    foreach item $drawn($r) {
        switch [lindex $item 0] {
            mos { draw_mos [lindex $item 1] $b $s }
            res {
                lassign $item kind name w l top bottom xc
                set yc [expr {$b + 0.3 + 0.24 + $l / 2.0}]
                generate $name rppd [list w $w l $l bar 0 guard 0 doports 0] $xc $yc
                foreach net [list $top $bottom] yp [list [expr {$yc + $l / 2.0 + 0.24}] [expr {$yc - $l / 2.0 - 0.24}]] {
                    if {[lsearch $strapped $net] < 0} {
                        stack $xc $yp 2 4
                    } else {
                        lappend pads($net) [list $xc $yp]
                    }
                }
            }
            mim {
                lassign $item kind name side net xc
                set yc [expr {$b + 1.9 + $side / 2.0}]
                mim $name $side $side $xc $yc
                # top plate on TopMetal1 out past the bottom plate, bottom plate on a Metal5 tab
                set yo [expr {$b + $side + 3.7}]
                stack $xc $yo 4 5
                square via5 $xc $yo 0.62
                rect metal6 [expr {$xc - 0.82}] $yc [expr {$xc + 0.82}] [expr {$yo + 0.82}]
                set yb [expr {$b + 0.5}]
                rect metal5 [expr {$xc - 0.5}] [expr {$yb - 0.25}] [expr {$xc + 0.5}] $yc
                stack $xc $yb 4 5
            }
            cells {
                lassign $item kind list x0
                set xs $x0
                set yr [expr {$b + 1.8}]
                foreach {inst cell pins} $list {
                    box 0 0 0 0
                    getcell $cell child 0 0 parent [um $xs] [um $yr]
                    identify $inst
                    foreach {pin net} $pins {
                        lassign $pin_at($cell,$pin) px py
                        set xp [expr {$xs + $px}]
                        set yp [expr {$yr + $py}]
                        via 1 $xp $yp
                        rect metal2 [expr {$xp - 0.1}] [expr {$yp - 0.36}] [expr {$xp + 0.1}] [expr {$yp + 0.36}]
                        via 2 $xp $yp
                        rect metal3 [expr {$xp - 0.1}] [expr {$yp - 0.36}] [expr {$xp + 0.1}] [expr {$yp + 0.36}]
                        landing $xp $yp
                    }
                    set xs [expr {$xs + $cell_width($cell)}]
                }
                # The kit cells carry their own well and substrate ties under the rails. The rails are
                # brought out to the left for their via stacks.
                rect metal1 [expr {$x0 - 1.2}] [expr {$yr - 0.22}] $x0 [expr {$yr + 0.22}]
                rect metal1 [expr {$x0 - 1.2}] [expr {$yr + 3.56}] $x0 [expr {$yr + 4.0}]
                stack [expr {$x0 - 0.9}] [expr {$yr + 3.78}] 1 4
                stack [expr {$x0 - 0.9}] $yr 1 4
            }
        }
    }

    # ties beside each row on the side away from its gates, in an n-well for PMOS
    foreach segment $segments($r) {
        lassign $segment net xl xr
        if {$net ne "vss"} {
            set high 0
            foreach item $drawn($r) {
                if {[lindex $item 0] eq "mos" && [lindex $item 3] >= $xl && [lindex $item 4] <= $xr} {
                    set high [expr {max($high, [dict get [lindex $item 1] w])}]
                }
            }
            rect nwell [expr {$xl - 1.7}] [expr {$b - $s * 2.2}] [expr {$xr + 0.6}] [expr {$b + $s * ($high + 0.5)}]
        }
        set y1 [expr {min($b - $s * 1.9, $b - $s * 0.9)}]
        tie [expr {$net eq "vss" ? "p" : "n"}] [expr {$xl - 1.4}] $y1 [expr {$xr + 0.3}] [expr {$y1 + 1.0}]
        stack [expr {$xl - 0.8}] [expr {$b - $s * 1.4}] 1 4
    }
}

# straps between resistor pads
foreach net [array names pads] {
    lassign $pads($net) a b
    lassign $a x1 y1
    lassign $b x2 y2
    rect metal2 $x1 [expr {$y1 - 0.185}] $x2 [expr {$y1 + 0.185}]
}

# Metal4 drops from every terminal to its track, and the tracks
foreach term $terms {
    lassign $term r net x dy dir
    set yt [expr {$base($r) + $dy}]
    set key [expr {$dir eq "up" ? "[expr {$r + 1}],lower,$net" : "$r,upper,$net"}]
    vwire m4 $x $yt $track_y($key) $m4
    landing $x $track_y($key)
}
foreach key [array names span] {
    lassign [split $key ,] c half net
    if {[info exists lane_x($net)]} { landing $lane_x($net) $track_y($key) }
    hwire m3 $track_y($key) {*}$span($key)
}

# Lanes
foreach net $lanes {
    set ys {}
    foreach key $tracks_of($net) { lappend ys $track_y($key) }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [expr {max([tcl::mathfunc::max {*}$ys], $lo + 0.6)}]
    vwire m4 $lane_x($net) $lo $hi $m4
}

# Ports
foreach net $ports {
    set key [lindex $tracks_of($net) 0]
    label_port $net metal4 $lane_x($net) $track_y($key)
}

finish_cell
