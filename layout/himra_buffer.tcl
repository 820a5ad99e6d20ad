# ----------------------------------------------------------------------
# himra_buffer.tcl    push-pull output buffer, placed and wired
# ----------------------------------------------------------------------

# ======================================================================
# Sizes
# ======================================================================
set follower_w      2.4    ;# XM1 finger, 45 of them for a low V_GS at ss_cold
set follower_nf     45
set pull_w          1.5    ;# XM7 finger, equal to the replica XM8
set pull_nf         45     ;# 45 times XM8, as XM1 is 45 times XM6
set source_w        3      ;# XM9, the replica current into SENSE
set source_l        1      ;# long for output resistance
set feed_source_w   2      ;# XM5, 2.5 uA into FEED
set level_w         5      ;# XM10 finger, the follower from SENSE to FEED
set level_nf        4
set hold_side       10     ;# XC5, 0.15 pF on SENSE
set feed_w          0.5    ;# XR4 and XR5 rhigh
set feed_l          12     ;# XR4, 39 kohm, settles OUTC at start-up
set hold_l          24     ;# XR5, 78 kohm
set bias_side       18     ;# XC3, 0.5 pF
set couple_side     20     ;# XC4, 0.6 pF

set lmin            0.13

# ======================================================================
# Spacings (um)
# ======================================================================
set pair_gap        0.5    ;# XM6 to XM1
set pull_gap        2.3    ;# XM1 to XM7, room for a well tie
set well_gap        2.0    ;# NWell of another net, or NMOS to NWell
set plate_gap       1.0    ;# MIM cells, TopMetal1 plates 1.8 apart
set band_bottom     1.8    ;# lower edge of the capacitor band

set out build/layout/himra_buffer
file mkdir $out
cd $out

# Start clean: Magic would read the old cell and place on top of it.
file delete {*}[glob -nocomplain *.mag]
load himra_buffer

# ======================================================================
# Helpers
# ======================================================================
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Metals first, then each via inset 0.06 um inside them.
proc stack {x y from to {size 0.4}} {
    set metals {m1 m2 m3 m4 m5 m6}
    for {set k $from} {$k <= $to} {incr k} {
        set half [expr {$k == 6 ? 0.82 : ($k == 5 && $to == 6 ? 0.43 : $size / 2.0)}]
        rect [lindex $metals [expr {$k - 1}]] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set k $from} {$k < $to} {incr k} {
        set half [expr {$k == 5 ? 0.31 : $size / 2.0 - 0.06}]
        rect via$k [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Place a cell by its lower left corner and return its bounding box.
proc place {name x y} {
    box position 0 0
    getcell $name child ll parent ${x}um ${y}um
    return [box values]
}

proc size {name} {
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    load himra_buffer
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Centre of each source/drain strip; margin is the well around a PMOS.
proc strips {bbox nf {margin 0}} {
    lassign $bbox x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 2 * $margin - 0.3) / $nf}]
    set centres {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend centres [expr {$x1 + $margin + 0.15 + $k * $pitch}]
    }
    return $centres
}

proc every_other {items first} {
    set picked {}
    for {set k $first} {$k < [llength $items]} {incr k 2} {
        lappend picked [lindex $items $k]
    }
    return $picked
}

# Stretch a strip's Metal2 from the cell middle to y.
proc strap {x bbox y} {
    set middle [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $middle)}] [expr {$x + 0.1}] [expr {max($y, $middle)}]
}

# Via2 down a strip, under a Metal3 bar already painted.
proc drop {x y1 y2} {
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Join a strip's Metal1 to the gate contact below it (diode or tie).
proc tie_gate {x bbox} {
    set bottom [lindex $bbox 1]
    rect m1 [expr {$x - 0.15}] [expr {$bottom + 0.07}] [expr {$x + 0.15}] [expr {$bottom + 0.6}]
}

proc gate_y {bbox} { return [expr {[lindex $bbox 1] + 0.15}] }

proc centre_x {bbox} { return [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}] }

# Magic's box of a resistor is its poly, and the head contacts sit 0.19 um inside.
proc head {bbox end} {
    set y [expr {$end eq "top" ? [lindex $bbox 3] - 0.19 : [lindex $bbox 1] + 0.19}]
    return [list [centre_x $bbox] $y]
}

proc ptap {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# Top plate tab from inside the plate to a stack at y.
proc tab {bbox x y from inside} {
    set edge [expr {$inside eq "top" ? [lindex $bbox 3] - 1.5 : [lindex $bbox 1] + 1.5}]
    rect m6 [expr {$x - 0.82}] [expr {min($y, $edge)}] [expr {$x + 0.82}] [expr {max($y, $edge)}]
    stack $x $y $from 6
}

# ======================================================================
# Devices
# ======================================================================
set mos {topc 0 botc 1 viagate 0 guard 0}
set follower  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $follower_w l $lmin nf $follower_nf conn_gates 1 {*}$mos]
set replica   [magic::gencell_makecell sg13g2::sg13_lv_nmos w $follower_w l $lmin nf 1 {*}$mos]
set pull      [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pull_w l $lmin nf $pull_nf conn_gates 1 {*}$mos]
set pull_copy [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pull_w l $lmin nf 1 {*}$mos]
set unit      [magic::gencell_makecell sg13g2::sg13_lv_pmos w $source_w l $source_l nf 1 {*}$mos]
set feeder    [magic::gencell_makecell sg13g2::sg13_lv_pmos w $feed_source_w l $source_l nf 1 {*}$mos]
set level     [magic::gencell_makecell sg13g2::sg13_lv_pmos w $level_w l $lmin nf $level_nf conn_gates 1 {*}$mos]
set hold_cap  [magic::gencell_makecell sg13g2::cap_cmim w $hold_side l $hold_side]
set feed      [magic::gencell_makecell sg13g2::rhigh w $feed_w l $feed_l guard 0 bar 0]
set hold      [magic::gencell_makecell sg13g2::rhigh w $feed_w l $hold_l guard 0 bar 0]
set bias_cap  [magic::gencell_makecell sg13g2::cap_cmim w $bias_side l $bias_side]
set couple    [magic::gencell_makecell sg13g2::cap_cmim w $couple_side l $couple_side]

load himra_buffer

set unit_width      [lindex [size $unit] 0]
set feeder_width    [lindex [size $feeder] 0]
set level_width     [lindex [size $level] 0]
set hold_width      [lindex [size $hold_cap] 0]
set follower_width  [lindex [size $follower] 0]
set replica_width   [lindex [size $replica] 0]
set copy_width      [lindex [size $pull_copy] 0]
set bias_width      [lindex [size $bias_cap] 0]
set couple_width    [lindex [size $couple] 0]
lassign [size $feed] feed_width feed_height
set band_height [lindex [size $hold] 1]

# ======================================================================
# Floor plan
# ======================================================================
# The capacitor band sits under the device row, so the gates face their
# plates; XR4 stands under the last follower strip to keep OUTC short.
# XM10 and XC5 sit at the left end, clear of the RF nets.
set x_level       1.0
set x_feeder      [expr {$x_level + $level_width + $well_gap + 1.5}]
set x_unit        [expr {$x_feeder + $feeder_width + $pair_gap}]
set x_copy        [expr {$x_unit + $unit_width + $well_gap + 1.5}]
set x_replica     [expr {$x_copy + $copy_width + $well_gap}]
set x_follower    [expr {$x_replica + $replica_width + $pair_gap}]
set x_pull        [expr {$x_follower + $follower_width + $pull_gap}]
set x_feed        [expr {$x_follower + 0.15 + $follower_nf * 0.51 - $feed_width / 2.0}]
set x_bias_cap    [expr {$x_feed - $plate_gap - 0.18 - $bias_width}]
set x_couple      [expr {$x_feed + $feed_width + 0.18 + $plate_gap}]
set x_hold        [expr {$x_couple + $couple_width + $plate_gap + 0.18}]

set y_top_band [expr {$band_bottom + $band_height}]
set y_line     [expr {$y_top_band + 1.4}]
set y_bias     [expr {$y_top_band + 2.3}]
set y_feed     [expr {$y_top_band + 1.4}]
set y_row      [expr {$y_top_band + 3.3}]

# ======================================================================
# Capacitor band: XC3, XR4, XC4, XR5
# ======================================================================
set bias_cap_box [place $bias_cap $x_bias_cap [expr {$y_top_band - $bias_width}]]
# XR4 is shorter than XR5 and hangs from the top of the band, where OUTC is
set feed_box     [place $feed $x_feed [expr {$y_top_band - $feed_height}]]
set couple_box   [place $couple $x_couple [expr {$y_top_band - $couple_width}]]
set hold_cap_box [place $hold_cap $x_level [expr {$y_top_band - $hold_width}]]
set hold_box     [place $hold $x_hold $band_bottom]

# rhigh heads carry too little Metal2 for M2.d on their own
foreach bbox [list $feed_box $hold_box] {
    foreach end {top bottom} {
        lassign [head $bbox $end] x y
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    }
}

# ======================================================================
# Device row: XM10 | XM5 XM9 | XM8 | XM6 | XM1 | XM7
# ======================================================================
set level_box    [place $level $x_level $y_row]
set feeder_box   [place $feeder $x_feeder $y_row]
set unit_box     [place $unit $x_unit $y_row]
set copy_box     [place $pull_copy $x_copy $y_row]
set replica_box  [place $replica $x_replica $y_row]
set follower_box [place $follower $x_follower $y_row]
set pull_box     [place $pull $x_pull $y_row]

set follower_strips [strips $follower_box $follower_nf]
set pull_strips     [strips $pull_box $pull_nf 0.31]
lassign [strips $unit_box 1 0.31] vdd_x bias_drain_x
lassign [strips $feeder_box 1 0.31] feeder_vdd_x feeder_drain_x
set level_strips    [strips $level_box $level_nf 0.31]
lassign [strips $copy_box 1 0.31] copy_replica_x copy_vss_x
lassign [strips $replica_box 1] replica_x replica_bias_x

# clear of XR5 and of the XM7 well tie, whichever reaches further
set x_edge [expr {max([lindex $hold_box 2] + 1.5, [lindex $pull_box 2] + 3.0)}]
set gate   [gate_y $follower_box]

# ======================================================================
# VSS: two substrate ties joined at the right edge
# ======================================================================
set y_tie_mid [expr {$y_row + 5.0}]
set x_tie_mid [expr {$copy_vss_x - 0.2}]

set x_left_vss [expr {$x_level - 1.4}]
ptap [expr {$x_left_vss - 0.2}] 0.25 $x_edge 0.55
rect m1 [expr {$x_left_vss - 0.2}] 0.2 [expr {$x_edge + 0.2}] 0.6
ptap $x_tie_mid $y_tie_mid $x_edge [expr {$y_tie_mid + 0.3}]
rect m1 $x_tie_mid [expr {$y_tie_mid - 0.05}] [expr {$x_edge + 0.2}] [expr {$y_tie_mid + 0.35}]
rect m1 [expr {$x_edge - 0.2}] 0.2 [expr {$x_edge + 0.2}] [expr {$y_tie_mid + 0.35}]

# XR5 bottom
lassign [head $hold_box bottom] x y
rect m1 [expr {$x - 0.2}] 0.5 [expr {$x + 0.2}] $y

# XC3 bottom plate
set x_vss_stack [expr {[lindex $bias_cap_box 0] + 2.0}]
rect m5 [expr {$x_vss_stack - 0.5}] 5.1 [expr {$x_vss_stack + 0.5}] [expr {[lindex $bias_cap_box 1] + 0.5}]
stack $x_vss_stack 5.3 1 5
rect m1 [expr {$x_vss_stack - 0.2}] 0.5 [expr {$x_vss_stack + 0.2}] 5.3

# XM8 gate and drain straight up on Metal1, under the REPLICA bar
tie_gate $copy_vss_x $copy_box
set y [expr {([lindex $copy_box 1] + [lindex $copy_box 3]) / 2.0}]
rect m1 [expr {$copy_vss_x - 0.15}] $y [expr {$copy_vss_x + 0.15}] [expr {$y_tie_mid + 0.1}]

# XM7 drains on a bar up to the middle tie
set y_vss_bar [expr {$y_row + 4.2}]
set last_drain [expr {($pull_nf - 1) | 1}]
foreach x [every_other $pull_strips 1] {
    strap $x $pull_box [expr {$y_vss_bar + 0.5}]
}
rect m2 [expr {[lindex $pull_strips 1] - 0.1}] $y_vss_bar [expr {[lindex $pull_strips $last_drain] + 0.1}] [expr {$y_vss_bar + 0.5}]
foreach k [list 1 [expr {$pull_nf / 2 | 1}] $last_drain] {
    set x [lindex $pull_strips $k]
    stack $x [expr {$y_vss_bar + 0.25}] 1 2
    rect m1 [expr {$x - 0.2}] [expr {$y_vss_bar + 0.25}] [expr {$x + 0.2}] $y_tie_mid
}

# ======================================================================
# RFOUT: one wide Metal3 bar over the follower and the pull
# ======================================================================
set x_rfout_end [expr {[lindex $pull_box 2] + 2.0}]
rect m3 [expr {[lindex $follower_box 0] + 0.4}] [expr {$y_row + 0.4}] $x_rfout_end [expr {$y_row + 2.5}]
foreach x [every_other $follower_strips 1] {
    drop $x [expr {$y_row + 0.6}] [expr {$y_row + 2.5}]
}
foreach x [every_other $pull_strips 0] {
    drop $x [expr {$y_row + 0.55}] [expr {$y_row + 1.65}]
}

# XM7 well tie on RFOUT
set x_pull_tie [expr {[lindex $pull_box 2] + 0.6}]
rect nwell [lindex $pull_box 0] [expr {$y_row + 0.06}] [expr {$x_pull_tie + 0.9}] [expr {$y_row + 2.4}]
ntap $x_pull_tie [expr {$y_row + 0.8}] [expr {$x_pull_tie + 0.3}] [expr {$y_row + 1.7}]
stack [expr {$x_pull_tie + 0.15}] [expr {$y_row + 1.25}] 1 3

# a second tie at the left end, since 45 fingers span more than LU.a allows
set x_pull_left_tie [expr {[lindex $pull_box 0] - 0.9}]
rect nwell [expr {$x_pull_left_tie - 0.6}] [expr {$y_row + 0.06}] [lindex $pull_box 0] [expr {$y_row + 2.4}]
ntap $x_pull_left_tie [expr {$y_row + 0.8}] [expr {$x_pull_left_tie + 0.3}] [expr {$y_row + 1.7}]
stack [expr {$x_pull_left_tie + 0.15}] [expr {$y_row + 1.25}] 1 3

# ======================================================================
# REPLICA: XM6 source, XM8 source and its well
# ======================================================================
set y_replica [expr {$y_row + 3.3}]
foreach x [list $replica_x $copy_replica_x] { strap $x $replica_box [expr {$y_replica + 0.5}] }

set x_copy_tie [expr {[lindex $copy_box 0] - 0.9}]
rect nwell [expr {$x_copy_tie - 0.6}] [expr {$y_row + 0.06}] [lindex $copy_box 2] [expr {$y_row + 2.4}]
ntap $x_copy_tie [expr {$y_row + 0.8}] [expr {$x_copy_tie + 0.3}] [expr {$y_row + 1.7}]
set x [expr {$x_copy_tie + 0.15}]
rect m1 [expr {$x - 0.2}] [expr {$y_row + 0.8}] [expr {$x + 0.2}] [expr {$y_replica + 0.25}]
stack $x [expr {$y_replica + 0.25}] 1 2
rect m2 [expr {$x - 0.2}] $y_replica [expr {$replica_x + 0.1}] [expr {$y_replica + 0.5}]

# ======================================================================
# VDD: XM5 and XM9 sources, their well, the follower drains
# ======================================================================
set y_vdd [expr {[lindex $unit_box 3] + 0.25}]
set x_well_left  [lindex $feeder_box 0]
set x_well_right [lindex $unit_box 2]
rect nwell $x_well_left [expr {$y_row + 0.06}] $x_well_right [expr {$y_vdd + 1.2}]
ntap [expr {$x_well_left + 0.5}] [expr {$y_vdd + 0.35}] [expr {$x_well_right - 0.5}] [expr {$y_vdd + 0.65}]
strap $vdd_x $unit_box [expr {$y_vdd + 0.5}]
strap $feeder_vdd_x $feeder_box [expr {$y_vdd + 0.5}]
rect m2 $x_well_left $y_vdd $x_well_right [expr {$y_vdd + 1.0}]
stack [expr {$x_well_left + 0.8}] [expr {$y_vdd + 0.5}] 1 2

set y_drain [expr {$y_row + 3.3}]
foreach x [every_other $follower_strips 0] {
    strap $x $follower_box [expr {$y_drain + 0.5}]
}
rect m2 [expr {[lindex $follower_strips 0] - 0.1}] $y_drain [expr {[lindex $follower_strips end] + 0.1}] [expr {$y_drain + 1.0}]

# Metal4 over the replica joins the follower drains to XM5
set y_vdd_link [expr {$y_drain + 0.5}]
set x_link [expr {[lindex $follower_strips 0] + 0.4}]
stack $x_link $y_vdd_link 2 4
stack $vdd_x $y_vdd_link 2 4
rect m4 $vdd_x [expr {$y_vdd_link - 0.25}] $x_link [expr {$y_vdd_link + 0.25}]

# ======================================================================
# PBIAS: XM9 and XM5 gates
# ======================================================================
set y_pbias [gate_y $unit_box]
set x_pbias [centre_x $unit_box]
rect m1 [expr {$x_pbias - 0.3}] [expr {$y_pbias - 0.08}] [expr {$x_pbias + 0.3}] [expr {$y_pbias + 0.08}]
rect m1 [centre_x $feeder_box] [expr {$y_pbias - 0.08}] $x_pbias [expr {$y_pbias + 0.08}]

# ======================================================================
# FEED: XM5 drain, XM10 sources and well on Metal3
# ======================================================================
strap $feeder_drain_x $feeder_box $y_feed
stack $feeder_drain_x $y_feed 2 3
foreach x [every_other $level_strips 0] {
    strap $x $level_box $y_feed
    stack $x $y_feed 2 3
}
set x_level_tie [expr {[lindex $level_box 2] + 0.6}]
rect nwell [lindex $level_box 0] [expr {$y_row + 0.06}] [expr {$x_level_tie + 0.9}] [expr {[lindex $level_box 3] - 0.06}]
ntap $x_level_tie [expr {$y_row + 0.8}] [expr {$x_level_tie + 0.3}] [expr {$y_row + 1.7}]
set x [expr {$x_level_tie + 0.15}]
stack $x [expr {$y_row + 1.25}] 1 3
rect m3 [expr {$x - 0.2}] [expr {$y_feed - 0.2}] [expr {$x + 0.2}] [expr {$y_row + 1.25}]
rect m3 [expr {[lindex $level_strips 0] - 0.2}] [expr {$y_feed - 0.2}] [expr {$feeder_drain_x + 0.2}] [expr {$y_feed + 0.2}]

# ======================================================================
# VSS: XM10 drains over the top, down the left edge
# ======================================================================
set y_level_vss [expr {[lindex $level_box 3] + 0.4}]
foreach x [every_other $level_strips 1] {
    strap $x $level_box [expr {$y_level_vss + 0.2}]
}
rect m2 $x_left_vss [expr {$y_level_vss - 0.2}] [expr {[lindex $level_strips end-1] + 0.1}] [expr {$y_level_vss + 0.2}]
stack $x_left_vss $y_level_vss 1 2
rect m1 [expr {$x_left_vss - 0.2}] 0.5 [expr {$x_left_vss + 0.2}] $y_level_vss

# ======================================================================
# SENSE: XM9 drain, XM6 drain, XM10 gates and XC5 on Metal4
# ======================================================================
strap $bias_drain_x $unit_box $y_bias
stack $bias_drain_x $y_bias 2 4
strap $replica_bias_x $replica_box $y_bias
stack $replica_bias_x $y_bias 2 4

set x_sense [expr {$x_level - 0.6}]
rect m4 $x_sense [expr {$y_bias - 0.25}] $replica_bias_x [expr {$y_bias + 0.25}]
stack $x_sense $y_bias 1 4
set x_level_gate [expr {([lindex $level_strips 0] + [lindex $level_strips 1]) / 2.0}]
set y_level_gate [gate_y $level_box]
rect m1 [expr {$x_level_gate - 0.15}] [expr {$y_bias - 0.15}] [expr {$x_level_gate + 0.15}] [expr {$y_level_gate + 0.08}]
rect m1 $x_sense [expr {$y_bias - 0.15}] [expr {$x_level_gate + 0.15}] [expr {$y_bias + 0.15}]
set x_hold_tab [expr {[lindex $hold_cap_box 2] - 2.0}]
tab $hold_cap_box $x_hold_tab $y_bias 4 top

# XC5 bottom plate to the lower tie
set x_hold_vss [expr {[lindex $hold_cap_box 0] + 2.0}]
rect m5 [expr {$x_hold_vss - 0.5}] 5.1 [expr {$x_hold_vss + 0.5}] [expr {[lindex $hold_cap_box 1] + 0.5}]
stack $x_hold_vss 5.3 1 5
rect m1 [expr {$x_hold_vss - 0.2}] 0.5 [expr {$x_hold_vss + 0.2}] 5.3

# ======================================================================
# BIAS: XM6 gate, XC3 and XR4 on Metal1
# ======================================================================
set x_bias_tab [expr {[lindex $bias_cap_box 0] + 2.0}]
set x_replica_gate [centre_x $replica_box]
rect m1 [expr {$x_replica_gate - 0.15}] [expr {$y_bias - 0.15}] [expr {$x_replica_gate + 0.15}] [expr {[gate_y $replica_box] + 0.08}]
rect m1 [expr {$x_replica_gate - 0.15}] [expr {$y_bias - 0.15}] $x_bias_tab [expr {$y_bias + 0.15}]
tab $bias_cap_box $x_bias_tab $y_bias 1 top

# XR4 reaches the same plate from below
set x_feed_tab [expr {[lindex $bias_cap_box 2] - 2.0}]
set y_feed_tab 5.3
tab $bias_cap_box $x_feed_tab $y_feed_tab 2 bottom
lassign [head $feed_box bottom] x y
rect m2 [expr {$x - 0.2}] [expr {$y_feed_tab - 0.2}] [expr {$x + 0.2}] $y
rect m2 $x_feed_tab [expr {$y_feed_tab - 0.2}] [expr {$x + 0.2}] [expr {$y_feed_tab + 0.2}]

# ======================================================================
# OUTC: follower gates, XR4 top, XC4 top plate
# ======================================================================
set x_outc [lindex $follower_strips end]
lassign [head $feed_box top] x y
rect m1 [expr {$x_outc - 0.15}] [expr {$y - 0.145}] [expr {$x_outc + 0.15}] [expr {$gate + 0.08}]
set x_couple_tab [expr {[lindex $couple_box 0] + 2.0}]
tab $couple_box $x_couple_tab $y_line 1 top
rect m1 [expr {$x_outc - 0.15}] [expr {$y_line - 0.15}] $x_couple_tab [expr {$y_line + 0.15}]

# ======================================================================
# PGATE: XM7 gates, XC4 bottom plate, XR5 top
# ======================================================================
# the last XM7 strip that still stands over the XC4 plate
set x_pgate [lindex $pull_strips 0]
foreach x $pull_strips {
    if {$x <= [lindex $couple_box 2] - 2.0} { set x_pgate $x }
}
set y_pgate [expr {$y_top_band + 0.5}]
rect m1 [expr {$x_pgate - 0.15}] [expr {$y_pgate - 0.15}] [expr {$x_pgate + 0.15}] [expr {$gate + 0.08}]
# Drop under the OUTC line, clear of the XC4 tab for any XM7 finger count
stack $x_pgate $y_pgate 1 5
rect m5 [expr {$x_pgate - 0.5}] [expr {$y_top_band - 0.5}] [expr {$x_pgate + 0.5}] [expr {$y_pgate + 0.2}]
lassign [head $hold_box top] x y
rect m1 $x_pgate [expr {$y_pgate - 0.15}] [expr {$x + 0.2}] [expr {$y_pgate + 0.15}]
rect m1 [expr {$x - 0.2}] [expr {$y - 0.145}] [expr {$x + 0.2}] [expr {$y_pgate + 0.15}]

# ======================================================================
# Ports
# ======================================================================
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
}
set y [expr {$y_top_band + 0.8}]
port_label OUTC  metal1 [expr {$x_outc - 0.15}] [expr {$y - 0.1}] [expr {$x_outc + 0.15}] [expr {$y + 0.1}]
port_label RFOUT metal3 [expr {$x_rfout_end - 0.6}] [expr {$y_row + 0.4}] $x_rfout_end [expr {$y_row + 2.5}]
port_label PBIAS metal1 [expr {$x_pbias - 0.1}] [expr {$y_pbias - 0.08}] [expr {$x_pbias + 0.1}] [expr {$y_pbias + 0.08}]
rect m2 $x_well_left [expr {$y_vdd + 1.5}] [expr {$x_well_left + 1.0}] [expr {$y_vdd + 1.9}]
port_label NBIAS metal2 $x_well_left [expr {$y_vdd + 1.5}] [expr {$x_well_left + 1.0}] [expr {$y_vdd + 1.9}]
port_label FEED  metal3 [expr {$feeder_drain_x - 0.6}] [expr {$y_feed - 0.2}] [expr {$feeder_drain_x - 0.2}] [expr {$y_feed + 0.2}]
port_label BIAS  metal1 [expr {$x_bias_tab - 1.0}] [expr {$y_bias - 0.15}] [expr {$x_bias_tab - 0.6}] [expr {$y_bias + 0.15}]
port_label VDD   metal2 [expr {$x_well_left + 1.0}] $y_vdd [expr {$x_well_left + 2.0}] [expr {$y_vdd + 1.0}]
port_label VSS   metal1 [expr {$x_edge - 1.0}] 0.2 $x_edge 0.6

# ======================================================================
# Output
# ======================================================================
select top cell
puts "himra_buffer [box values]"
cellname delete (UNNAMED)
writeall force
gds write himra_buffer.gds
quit -noprompt
