# annbuf_ota drawn with the kit's Magic generators, written to $LAYOUT_GDS (default build/layout/annbuf_ota.gds)

# Device sizes as in the schematic: total width (um), length (um), fingers
array set size {
    tail    {64 0.5 8}
    pair    {128 0.5 16}
    fold    {40 0.8 4}
    ncasc   {64 0.5 8}
    mirror  {16 0.5 2}
    pcasc   {32 0.5 4}
    btail   {18 0.5 2}
    bpair   {48 0.5 6}
    bmirror {8 2 1}
    bcap    {130 1 26}
    MI1     {1 0.13 1}
    MI2     {0.5 0.13 1}
    MS1     {8 0.13 1}
    MS2     {0.5 0.13 1}
    MS3     {4 0.13 1}
    MS4     {0.5 0.13 1}
    MS7     {4 0.13 1}
}
set cap_side 40

# Space between rows of devices, from gate bus to gate bus, and the metal3 track pitch over a device
source [file join [file dirname [info script]] draw.tcl]

set channel 4.0
set pitch 0.6


# Finger width, length and count of each group

foreach group [array names size] {
    set fw($group) [finger_width $size($group)]
    set len($group) [length $size($group)]
    set ng($group) [fingers $size($group)]
}

# The arrangements below need fingers in these multiples: pair units of an even count in A B B A
# twice over, two fingers per drain column, the booster pair halved over two rows
foreach {group multiple} {pair 8 tail 2 fold 2 bpair 2} {
    if {$ng($group) % $multiple} { error "$group needs a multiple of $multiple fingers" }
}

# Row heights and positions

proc row_half {args} {
    global fw
    set h 0
    foreach g $args { set h [expr {max($h, $fw($g) / 2.0 + 0.37)}] }
    return $h
}

set half_m [row_half mirror pcasc]
set half_c [row_half ncasc bmirror]
set half_f [row_half fold]
set half_p [row_half pair bpair]
set half_t [row_half tail btail]
set half_bc [row_half bcap]

# the output capacitor sits under the amplifier, between the substrate ring and the lower n-well tie
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set y_cap [expr {1.5 + $cap_half}]
set y_ntap_bottom [expr {$y_cap + $cap_half + 1.7}]
set y_m [expr {$y_ntap_bottom + 2.0 + $half_m}]
set y_c [expr {$y_m + $half_m + $channel + $half_c}]
set y_ptap [expr {$y_c + $half_c + $channel / 2.0}]
set y_f [expr {$y_c + $half_c + $channel + $half_f}]
set y_p2 [expr {$y_f + $half_f + $channel + $half_p}]
set y_ntap_tail [expr {$y_p2 + $half_p + $channel / 2.0}]
set y_p1 [expr {$y_p2 + 2 * $half_p + $channel}]
set y_t [expr {$y_p1 + $half_p + $channel + $half_t}]
set y_ntap_mid [expr {$y_t + $half_t + $channel / 2.0}]
set y_bc [expr {$y_t + $half_t + $channel + $half_bc}]
set y_ntap_top [expr {$y_bc + $half_bc + 2.0}]
set y_ring_top [expr {$y_ntap_top + 1.8}]

set half_fold [half_width [expr {8 * $ng(fold)}] $len(fold)]
set x_ring_left [expr {-$half_fold - 5.4}]

# metal4 lanes left of the core, inside out
set lane_tail_sw [expr {-$half_fold - 0.8}]
set lane_vbp_tail [expr {$lane_tail_sw - 0.8}]
set lane_fold_sw [expr {$lane_tail_sw - 1.6}]
set lane_vbn_fold [expr {$lane_tail_sw - 2.4}]
set lane_vdd [expr {$lane_tail_sw - 3.2}]

begin_cell annbuf_ota

# Tail legs: MT0 on vbp_tail, MT1..MT3 on tail_sw, two fingers per drain column
set order {}
for {set i 0} {$i < $ng(tail) / 2} {incr i} { lappend order {*}[expr {$i % 2 ? {0 3 2 1} : {1 2 3 0}}] }
set cols [list vdd]
set gates {}
foreach leg $order {
    lappend cols tail vdd
    lappend gates {*}[repeat 2 [expr {$leg ? "tail_sw" : "vbp_tail"}]]
}
block MT sg13_lv_pmos $fw(tail) $len(tail) $cols $gates 0 $y_t

# Booster tail legs beside them, MBT0's fingers second from the left
set nbt [expr {4 * $ng(btail)}]
set gates [concat [repeat $ng(btail) tail_sw] [repeat $ng(btail) vbp_tail] [repeat [expr {2 * $ng(btail)}] tail_sw]]
set x_mbt [expr {[half_width [expr {2 * [llength $order]}] $len(tail)] + 1.5 + [half_width $nbt $len(btail)]}]
block MBT sg13_lv_pmos $fw(btail) $len(btail) [alternate $nbt vdd btail] $gates $x_mbt $y_t

# Booster's tail capacitor in a row of its own above, centred on the tail row: gate on btail, source,
# drain and well on vdd
set x_mbc [expr {([colx MT 0] + $x_mbt + [half_width $nbt $len(btail)]) / 2.0}]
block MBC sg13_lv_pmos $fw(bcap) $len(bcap) [repeat [expr {$ng(bcap) + 1}] vdd] [repeat $ng(bcap) btail] $x_mbc $y_bc

# Input pair in two rows, A B B A over B A A B, a dummy at each end tied to tail
proc pair_row {name units y} {
    global fw len ng
    set per_unit [expr {$ng(pair) / 4}]
    set cols {tail tail}
    set gates {tail}
    foreach unit $units {
        set drain [expr {$unit eq "A" ? "foldl" : "foldr"}]
        set gate [expr {$unit eq "A" ? "inp" : "inm"}]
        for {set i 0} {$i < $per_unit / 2} {incr i} { lappend cols $drain tail }
        lappend gates {*}[repeat $per_unit $gate]
    }
    lappend cols tail
    lappend gates tail
    block $name sg13_lv_pmos $fw(pair) $len(pair) $cols $gates 0 $y
    # dummy gates to tail on metal2, past the ends of their stripes
    set top [expr {$y + $fw(pair) / 2.0}]
    foreach {finger left} [list 0 0 [expr {[llength $gates] - 1}] [expr {[llength $gates] - 1}]] {
        rect metal2 [expr {[colx $name $left] - 0.1}] [expr {$top - 0.23}] [expr {[colx $name [expr {$left + 1}]] + 0.1}] [expr {$top - 0.03}]
        set xf [fingx $name $finger]
        rect metal2 [expr {$xf - 0.14}] [expr {$top - 0.23}] [expr {$xf + 0.14}] [pady $name top]
    }
}
pair_row P1 {A B B A} $y_p1
pair_row P2 {B A A B} $y_p2

# Booster pair beside them in two rows, A B B A over B A A B, in a vdd well 1.8 um from the pair's
set hw_pair [half_width [get P1 nf] $len(pair)]
set hw_bp [half_width $ng(bpair) $len(bpair)]
set x_island [expr {$hw_pair + 0.36 + 1.85 + 0.41}]
set x_bp [expr {$x_island + $hw_bp}]
set cols [pair_cols [expr {$ng(bpair) / 2}] bmir btail boost]
block BP1 sg13_lv_pmos $fw(bpair) $len(bpair) $cols [pair_gates $cols bmir foldl foldr] $x_bp $y_p1
set cols [pair_cols [expr {$ng(bpair) / 2}] boost btail bmir]
block BP2 sg13_lv_pmos $fw(bpair) $len(bpair) $cols [pair_gates $cols bmir foldl foldr] $x_bp $y_p2

# Folding sources, interdigitated: each left and right pair in common centroid
set forward {}
for {set k 0} {$k < 4} {incr k} { lappend forward L$k R$k }
set order {}
for {set i 0} {$i < $ng(fold) / 2} {incr i} { lappend order {*}[expr {$i % 2 ? [lreverse $forward] : $forward}] }
set cols [list vss]
set gates {}
foreach source $order {
    lappend cols [expr {[string index $source 0] eq "L" ? "foldl" : "foldr"}] vss
    lappend gates {*}[repeat 2 [expr {[string index $source 1] ? "fold_sw" : "vbn_fold"}]]
}
block MF sg13_lv_nmos $fw(fold) $len(fold) $cols $gates 0 $y_f

# NMOS cascodes, and the booster's NMOS mirror
set x_casc [expr {[half_width $ng(ncasc) $len(ncasc)] + 5.3}]
block MCL sg13_lv_nmos $fw(ncasc) $len(ncasc) [alternate $ng(ncasc) foldl mirg] [repeat $ng(ncasc) vbn_casc] [expr {-$x_casc}] $y_c
block MCR sg13_lv_nmos $fw(ncasc) $len(ncasc) [alternate $ng(ncasc) foldr out] [repeat $ng(ncasc) casc] $x_casc $y_c
set cols [pair_cols $ng(bmirror) bmir vss boost]
set x_mbn [expr {$x_casc + [half_width $ng(ncasc) $len(ncasc)] + 1.5 + [half_width [expr {[llength $cols] - 1}] $len(bmirror)]}]
block MBN sg13_lv_nmos $fw(bmirror) $len(bmirror) $cols [repeat [expr {[llength $cols] - 1}] bmir] $x_mbn $y_c

# PMOS mirror A B B A between its cascodes
set cols [pair_cols $ng(mirror) srcl vdd srcr]
block MM sg13_lv_pmos $fw(mirror) $len(mirror) $cols [repeat [expr {[llength $cols] - 1}] mirg] 0 $y_m
block MQL sg13_lv_pmos $fw(pcasc) $len(pcasc) [alternate $ng(pcasc) srcl mirg] [repeat $ng(pcasc) vbp_casc] [expr {-$x_casc}] $y_m
block MQR sg13_lv_pmos $fw(pcasc) $len(pcasc) [alternate $ng(pcasc) srcr out] [repeat $ng(pcasc) vbp_casc] $x_casc $y_m

# Output capacitor. Magic's generator stops a cap_cmim at 30 um a side although the kit allows
# 5625 um2, so its limit is raised to the schematic's size.
mim C1 $cap_side $cap_side 0 $y_cap

# Speed switches left of the input pair: PMOS above (flipped), NMOS below
set x0 [expr {-$half_fold + 1.0}]
foreach {name model dx line} {
    MS2 sg13_lv_pmos 0 1  MI1 sg13_lv_pmos 2.0 1  MS1 sg13_lv_pmos 6.8 1
    MS7 sg13_lv_nmos 0 2  MI2 sg13_lv_nmos 2.0 2  MS3 sg13_lv_nmos 3.8 2  MS4 sg13_lv_nmos 5.6 2
} {
    set upper($name) [expr {$line == 1}]
    set y [expr {$upper($name) ? $y_p1 : $y_p2}]
    set land($name) [narrow_switch $name $model $fw($name) $len($name) [expr {$x0 + $dx}] $y $upper($name)]
}

# Wells and ties

set x_left_end [expr {$lane_vdd - 0.3}]
set hw_m_right [expr {$x_casc + [half_width $ng(pcasc) $len(pcasc)]}]
set hw_t_right [expr {max($x_mbt + [half_width $nbt $len(btail)], $x_mbc + [half_width $ng(bcap) $len(bcap)])}]

rect nwell [expr {$x_left_end - 0.3}] [expr {$y_ntap_bottom - 0.8}] [expr {$hw_m_right + 0.5}] [expr {$y_m + $fw(pcasc) / 2.0 + 0.5}]
tie n $x_left_end [expr {$y_ntap_bottom - 0.5}] [expr {$hw_m_right + 0.2}] [expr {$y_ntap_bottom + 0.5}]

rect nwell [expr {$x_left_end - 0.3}] [expr {$y_t - $fw(tail) / 2.0 - 0.5}] [expr {$hw_t_right + 0.5}] [expr {$y_ntap_top + 0.8}]
tie n $x_left_end [expr {$y_ntap_top - 0.5}] [expr {$hw_t_right + 0.2}] [expr {$y_ntap_top + 0.5}]
# The capacitor row moved the top tie more than LU.a's 20 um from the booster's legs, so a second tie
# runs between the two rows.
tie n $x_left_end [expr {$y_ntap_mid - 0.5}] [expr {$hw_t_right + 0.2}] [expr {$y_ntap_mid + 0.5}]

# the PMOS switches share the upper well, with a tie of their own
set x_line1_left [expr {$x0 - 0.9}]
set x_line1_right [expr {[get MS1 x] + 0.8}]
rect nwell $x_line1_left [expr {$y_p1 - $fw(MS1) / 2.0 - 0.5}] $x_line1_right [expr {$y_t - $fw(tail) / 2.0}]
set y_ntap_line1 [expr {$y_p1 + $fw(MS1) / 2.0 + 3.0}]
tie n [expr {$x_line1_left + 0.3}] [expr {$y_ntap_line1 - 0.5}] [expr {$x_line1_right - 0.3}] [expr {$y_ntap_line1 + 0.5}]

# the booster pair's well joins the upper one
set x_island_right [expr {$x_bp + $hw_bp + 0.41}]
rect nwell [expr {$x_island - 0.41}] [expr {$y_p2 - $fw(bpair) / 2.0 - 0.41}] $x_island_right [expr {$y_t - $fw(tail) / 2.0}]
tie n [expr {$x_island - 0.1}] [expr {$y_ntap_tail - 0.5}] [expr {$x_island_right - 0.34}] [expr {$y_ntap_tail + 0.5}]

# the input pair sits in a well of its own on tail
rect nwell [expr {-$hw_pair - 0.36}] [expr {$y_p2 - $fw(pair) / 2.0 - 0.36}] [expr {$hw_pair + 0.36}] [expr {$y_p1 + $fw(pair) / 2.0 + 0.36}]
tie n [expr {-$hw_pair + 0.6}] [expr {$y_ntap_tail - 0.5}] [expr {$hw_pair - 0.6}] [expr {$y_ntap_tail + 0.5}]

# substrate ring, and a strip between the NMOS rows
set mbn_right [expr {$x_mbn + [half_width [get MBN nf] $len(bmirror)]}]
set x_ring_right [expr {max($hw_t_right + 0.5, $x_island_right, $hw_m_right + 0.5, $mbn_right, $half_fold, $cap_half) + 1.5}]
foreach {x1 y1 x2 y2} [list $x_ring_left 0 $x_ring_right 0  $x_ring_left $y_ring_top $x_ring_right $y_ring_top \
                            $x_ring_left 0 $x_ring_left $y_ring_top  $x_ring_right 0 $x_ring_right $y_ring_top] {
    tie p [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
}
tie p $x_ring_left [expr {$y_ptap - 0.5}] $x_ring_right [expr {$y_ptap + 0.5}]

# Tail and input pair

set y [sdbus MT tail -4]
jump 0 [sdbus P2 tail -4] [sdbus P1 tail -4] $y
stack 0 $y_ntap_tail 1 4

set x_fl [expr {-$x_casc + [half_width $ng(ncasc) $len(ncasc)] - 0.75}]
set x_fr [expr {-$x_fl}]
set x_inp [expr {$x_fl / 2.0}]
set x_inm [expr {-$x_inp}]
jump $x_inp [gatebus P1 inp top $x_inp] [gatebus P2 inp top $x_inp]
jump $x_inm [gatebus P1 inm bottom $x_inm] [gatebus P2 inm bottom $x_inm]

# Folding nodes, down to the cascodes and across to the booster's gates

set y_above [expr {$y_p1 + $half_p + 1.0}]
set y_below [expr {$y_p2 - $half_p - 1.0}]
jump $x_fl $y_above [sdbus P1 foldl -2 $x_fl] [sdbus P2 foldl -2 $x_fl] [sdbus MF foldl 1] [sdbus MCL foldl -3 $x_fl]
jump $x_fr $y_below [sdbus P1 foldr 2 $x_fr] [sdbus P2 foldr 2 $x_fr] [sdbus MF foldr 3] [sdbus MCR foldr -3 $x_fr]

# to the booster's gates over the gap between the two wells, along the channels above and below the pair
set x_gl [expr {$hw_pair + 0.96}]
set x_gr [expr {$x_gl + 0.8}]
hwire m3 $y_above $x_fl $x_gl
hwire m3 $y_below $x_fr $x_gr
jump $x_gl $y_above [gatebus BP1 foldl top $x_gl] [gatebus BP2 foldl top $x_gl]
jump $x_gr $y_below [gatebus BP1 foldr bottom $x_gr] [gatebus BP2 foldr bottom $x_gr]

gatebus MF fold_sw top $lane_fold_sw
gatebus MF vbn_fold bottom $lane_vbn_fold
set y [sdbus MF vss -3 $x_mbn]
foreach x [list [expr {-$x_casc - 2.8}] 0 $x_mbn] {
    jump $x $y $y_ptap
    stack $x $y_ptap 1 3
}

# Cascodes, mirror and output

set x_mirg [expr {-$x_casc - 1.0}]
set x_out [expr {$x_casc + 1.0}]
sdbus MQL srcl -3
sdbus MM srcl -3 [expr {-$x_casc}]
sdbus MM srcr -2
sdbus MQR srcr -2 0
set y_vdd_m [sdbus MM vdd 0 $lane_vdd]
jump $x_mirg [sdbus MQL mirg 2 $x_mirg] [gatebus MM mirg top $x_mirg] [sdbus MCL mirg 3 $x_mirg]
gatebus MQL vbp_casc bottom
set y_vbp_casc [gatebus MQR vbp_casc bottom [expr {-$x_casc}]]
set y_vbn_casc [gatebus MCL vbn_casc top]

set y_out_m [sdbus MQR out 3 $x_out]
set y_o [sdbus MCR out 3 $x_out]
jump $x_out $y_out_m $y_o

# top plate on TopMetal1 up to the output track of the PMOS cascode
stack $x_out $y_out_m 4 5
square via5 $x_out $y_out_m 0.62
rect metal6 [expr {$x_out - 0.82}] $y_cap [expr {$x_out + 0.82}] [expr {$y_out_m + 0.82}]

# bottom plate down to the ring
rect metal5 -1.0 -0.3 1.0 $y_cap
stack 0 0 1 5

# Booster

# metal4 lanes over the left end of the booster pair: btail up to its legs, vdd, and bmir and boost
# down across the folding sources to the NMOS mirror
set x_btail [expr {$x_island + 0.5}]
set x_vdd_boost [expr {$x_btail + 0.8}]
set x_bmir [expr {$x_btail + 1.6}]
set x_boost [expr {$x_btail + 2.4}]
jump $x_btail [sdbus BP2 btail 0 $x_btail] [sdbus BP1 btail 0 $x_btail] [sdbus MBT btail -1 $x_btail] [gatebus MBC btail bottom $x_btail]
jump $x_bmir [sdbus BP1 bmir -1 $x_bmir] [sdbus BP2 bmir -1 $x_bmir] [gatebus MBN bmir top $x_bmir] [sdbus MBN bmir -1 $x_bmir]
set y_boost_bp [sdbus BP2 boost 1 $x_boost]
set y_boost_mbn [sdbus MBN boost 1 $x_boost]
jump $x_boost [sdbus BP1 boost 1 $x_boost] $y_boost_bp $y_boost_mbn
set y_casc [gatebus MCR casc bottom]
set y [sdbus MBN vss 0]
jump $x_mbn $y $y_ptap
stack $x_mbn $y_ptap 1 3

# Tail gates and supply taps of the upper row

# The booster's legs may have other fingers than the main ones, so their gate buses meet in the gap.
set x_gap [expr {([colx MT [get MT nf]] + [colx MBT 0]) / 2.0}]
set y_tail_sw [gatebus MT tail_sw top $lane_tail_sw $x_gap]
set y_vbp_tail [gatebus MT vbp_tail bottom $lane_vbp_tail $x_gap]
vwire m3 $x_gap $y_tail_sw [gatebus MBT tail_sw top $x_gap]
vwire m3 $x_gap $y_vbp_tail [gatebus MBT vbp_tail bottom $x_gap]
set y [sdbus MT vdd 3]
foreach x [list [expr {-$x_casc}] 0 $x_casc] {
    jump $x $y $y_ntap_mid $y_ntap_top
    stack $x $y_ntap_mid 1 3
    stack $x $y_ntap_top 1 3
}
jump $x_vdd_boost $y_ntap_tail [sdbus MBT vdd 1 $x_vdd_boost] $y_ntap_top
set y [sdbus MBC vdd 1]
foreach i [list 1 [expr {$ng(bcap) / 2}] [expr {$ng(bcap) - 1}]] {
    set x [colx MBC $i]
    jump $x $y $y_ntap_top
    stack $x $y_ntap_top 1 3
}
stack $x_vdd_boost $y_ntap_tail 1 3
stack $x_vdd_boost $y_ntap_top 1 3

# Speed switches: drains and gates on metal3 tracks between the two lines, sources outside

set y_mid [expr {($y_p1 + $y_p2) / 2.0}]
array set mid [list tail_sw [expr {$y_mid - 0.9}] speedb [expr {$y_mid - 0.3}] speed [expr {$y_mid + 0.3}] fold_sw [expr {$y_mid + 0.9}]]
array set below [list vbp_tail [expr {$y_p2 - 3.4}] vbn_fold [expr {$y_p2 - 4.0}] vss [expr {$y_p2 - 4.6}]]
array set above [list vbp_tail [expr {$y_p1 + $fw(MS1) / 2.0 + 1.3}] vdd [expr {$y_p1 + $fw(MS1) / 2.0 + 1.9}]]
foreach {name drain source gate} {
    MS2 tail_sw vdd speed  MI1 speedb vdd speed  MS1 tail_sw vbp_tail speedb
    MS7 tail_sw vbp_tail speed  MS3 fold_sw vbn_fold speed  MI2 speedb vss speed  MS4 fold_sw vss speedb
} {
    lassign $land($name) xd yd xs ys xg yg
    jump $xd $yd $mid($drain)
    jump $xg $yg $mid($gate)
    jump $xs $ys [expr {$upper($name) ? $above($source) : $below($source)}]
}
set x_last [expr {[get MS1 x] + 0.3}]
foreach net {tail_sw speedb speed fold_sw} {
    hwire m3 $mid($net) [expr {$x0 - 0.9}] $x_last
}
hwire m3 $mid(tail_sw) $lane_tail_sw $x0
hwire m3 $mid(fold_sw) $lane_fold_sw $x0
hwire m3 $below(vbp_tail) $lane_vbp_tail [get MS4 x]
hwire m3 $below(vbn_fold) $lane_vbn_fold [get MS4 x]
hwire m3 $below(vss) $x_ring_left [expr {[get MS4 x] + 0.3}]
stack $x_ring_left $below(vss) 1 3
hwire m3 $above(vbp_tail) $lane_vbp_tail $x_last
hwire m3 $above(vdd) $lane_vdd $x_last
set x [expr {$x0 + 3.0}]
jump $x $above(vdd) $y_ntap_line1
stack $x $y_ntap_line1 1 3

jump $lane_tail_sw $mid(tail_sw) $y_tail_sw
jump $lane_vbp_tail $below(vbp_tail) $above(vbp_tail) $y_vbp_tail
jump $lane_fold_sw $mid(fold_sw) [pady MF top]
jump $lane_vbn_fold $below(vbn_fold) [pady MF bottom]

# vdd lane from the lower to the upper n-well tie
jump $lane_vdd $y_ntap_bottom $y_vdd_m $above(vdd) $y_ntap_top
stack $lane_vdd $y_ntap_bottom 1 3
stack $lane_vdd $y_ntap_top 1 3

# Ports

label_port vdd metal4 $lane_vdd $y_m
label_port vss metal1 $x_ring_left $y_c
label_port inp metal4 $x_inp $y_ntap_tail
label_port inm metal4 $x_inm $y_ntap_tail
label_port out metal4 $x_out [expr {($y_o + $y_out_m) / 2.0}]
label_port speed metal3 [expr {$x0 - 0.9}] $mid(speed)
label_port vbp_tail metal4 $lane_vbp_tail $y_ntap_line1
label_port vbn_fold metal4 $lane_vbn_fold [expr {$y_f + 1.0}]
label_port vbn_casc metal3 [expr {-$x_casc}] $y_vbn_casc
label_port vbp_casc metal3 0 $y_vbp_casc
label_port foldl metal4 $x_fl $y_f
label_port foldr metal4 $x_fr $y_f
label_port boost metal4 $x_boost [expr {($y_boost_bp + $y_boost_mbn) / 2.0}]
label_port casc metal3 [fingx MCR 0] $y_casc

finish_cell
