# ----------------------------------------------------------------------
# himra_buffer.tcl    source-follower buffer, placed and wired
# ----------------------------------------------------------------------

# ======================================================================
# Sizes
# ======================================================================
set follower_w      3.6    ;# XM1 finger, 15 of them give 54 um of gm
set follower_nf     15
set sink_w          0.5    ;# XM2 finger, equal to the reference XM4
set sink_nf         34     ;# each half of XM2, 68 fingers in all
set source_w        8      ;# XM3, XM5a, XM5b unit sources
set source_l        1      ;# long for output resistance and matching
set replica_w       3.6    ;# XM6, one follower finger
set degen_units     20     ;# XR1, 20 in parallel give 290 ohm
set degen_l         22
set diode_units     4      ;# XR2, 76 um in series, same unit width as XR1
set diode_l         19.0
set ratio_w         1      ;# XR1 and XR2 unit width, their ratio sets the sink
set replica_units   8      ;# XR3, 184 um in series
set replica_l       23
set replica_res_w   0.5
set feed_w          0.5    ;# XR4 rhigh, 78 kohm into OUTC
set feed_l          24
set cap_side        18     ;# XC2, XC3, 0.5 pF each

set lmin            0.13
set gap             0.3    ;# between MOS cells in a row
set res_gap         1.0    ;# poly to poly, keeps EXTBlock gaps legal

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

proc size {name} {
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    load himra_buffer
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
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

# Join a strip's Metal1 to the gate contact below it (diode or dummy).
proc tie_gate {x bbox} {
    set bottom [lindex $bbox 1]
    rect m1 [expr {$x - 0.15}] [expr {$bottom + 0.07}] [expr {$x + 0.15}] [expr {$bottom + 0.6}]
}

proc gate_y {bbox} { return [expr {[lindex $bbox 1] + 0.15}] }

proc ptap {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# ======================================================================
# Devices
# ======================================================================
set mos {topc 0 botc 1 viagate 0 guard 0}
set follower  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $follower_w l $lmin nf $follower_nf conn_gates 1 {*}$mos]
set sink      [magic::gencell_makecell sg13g2::sg13_lv_nmos w $sink_w l $lmin nf $sink_nf conn_gates 1 {*}$mos]
set finger    [magic::gencell_makecell sg13g2::sg13_lv_nmos w $sink_w l $lmin nf 1 {*}$mos]
set replica   [magic::gencell_makecell sg13g2::sg13_lv_nmos w $replica_w l $lmin nf 1 {*}$mos]
set unit      [magic::gencell_makecell sg13g2::sg13_lv_pmos w $source_w l $source_l nf 1 {*}$mos]
set degen     [magic::gencell_makecell sg13g2::rppd w $ratio_w l $degen_l guard 0 bar 0]
set diode     [magic::gencell_makecell sg13g2::rppd w $ratio_w l $diode_l guard 0 bar 0]
set ballast   [magic::gencell_makecell sg13g2::rppd w $replica_res_w l $replica_l guard 0 bar 0]
set feed      [magic::gencell_makecell sg13g2::rhigh w $feed_w l $feed_l guard 0 bar 0]
set cap       [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]

load himra_buffer

# ======================================================================
# Resistor row: XR3, XR1a, XR2, XR1b
# ======================================================================
set y_res 1.2
set x 1.5
set replica_res {}
for {set k 0} {$k < $replica_units} {incr k} {
    set bbox [place $ballast $x $y_res]
    lappend replica_res $bbox
    set x [expr {[lindex $bbox 2] + $res_gap}]
}
set x [expr {$x + 0.4}]
set degen_res {}
set diode_res {}
set half [expr {$degen_units / 2}]
for {set k 0} {$k < $degen_units + $diode_units} {incr k} {
    if {$k >= $half && $k < $half + $diode_units} {
        set bbox [place $diode $x $y_res]
        lappend diode_res $bbox
    } else {
        set bbox [place $degen $x $y_res]
        lappend degen_res $bbox
    }
    set x [expr {[lindex $bbox 2] + $res_gap}]
}
set x_right [expr {$x + 0.4}]
set res_top [lindex [lindex $replica_res 0] 3]

# Magic's box of a resistor is its poly, and the head contacts sit 0.19 um inside.
proc head {bbox end} {
    set x [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set y [expr {$end eq "top" ? [lindex $bbox 3] - 0.19 : [lindex $bbox 1] + 0.19}]
    return [list $x $y]
}

# Series chains, alternately joined at the bottom and the top
proc chain {units} {
    for {set k 0} {$k < [llength $units] - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "bottom" : "top"}]
        lassign [head [lindex $units $k] $end] x1 y
        lassign [head [lindex $units [expr {$k + 1}]] $end] x2
        rect m1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
        rect m2 $x1 [expr {$y - 0.185}] $x2 [expr {$y + 0.185}]
    }
}
chain $replica_res
chain $diode_res

# ======================================================================
# Substrate ties
# ======================================================================
set x_left 1.0
set x_column [expr {$x_right + 0.3}]
ptap $x_left 0.25 [expr {$x_column + 0.15}] 0.55
rect m1 $x_left 0.2 $x_right 0.6
set y_tie [expr {$res_top + 0.8}]
ptap $x_left $y_tie [expr {$x_column + 0.15}] [expr {$y_tie + 0.3}]
rect m1 $x_left [expr {$y_tie - 0.05}] $x_right [expr {$y_tie + 0.35}]

foreach bbox $degen_res {
    lassign [head $bbox bottom] x y
    rect m1 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] $y
}
foreach bbox [list [lindex $replica_res 0] [lindex $diode_res end]] {
    lassign [head $bbox top] x y
    rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y_tie + 0.1}]
}
lassign [head [lindex $replica_res 0] top] x y
rect m2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]

# ======================================================================
# Sink row: dummy, XM2a, XM4, XM2b, dummy
# ======================================================================
set diode_left  [lindex [lindex $diode_res 0] 0]
set diode_right [lindex [lindex $diode_res end] 2]
set centre [expr {($diode_left + $diode_right) / 2.0}]
set y_sink [expr {$y_tie + 3.2}]

set finger_width [lindex [size $finger] 0]
set sink_width   [lindex [size $sink] 0]
set reference [place $finger [expr {$centre - $finger_width / 2.0}] $y_sink]
set sink_a  [place $sink [expr {[lindex $reference 0] - $gap - $sink_width}] $y_sink]
set sink_b  [place $sink [expr {[lindex $reference 2] + $gap}] $y_sink]
set dummy_a [place $finger [expr {[lindex $sink_a 0] - $gap - $finger_width}] $y_sink]
set dummy_b [place $finger [expr {[lindex $sink_b 2] + $gap}] $y_sink]
set sink_height [lindex [size $sink] 1]

set a_strips [strips $sink_a $sink_nf]
set b_strips [strips $sink_b $sink_nf]
lassign [strips $reference 1] mirror_x diode_x

# ======================================================================
# Upper row: XR4, XM1, XM6, XM5a, XM5b, XM3
# ======================================================================
set y_rfout   [expr {$y_sink + $sink_height + 0.9}]
set y_up      [expr {$y_rfout + 3.5}]
set y_line    [expr {$y_up - 1.2}]
set y_replica [expr {$y_rfout + 1.45}]

lassign [head [lindex $replica_res end] top] replica_x replica_y
set replica_box  [place $replica [expr {$replica_x - 0.15}] $y_up]
set follower_box [place $follower [expr {[lindex $replica_box 0] - 1.0 - [lindex [size $follower] 0]}] $y_up]
set feed_box     [place $feed [expr {[lindex [lindex $replica_res 0] 0] - 1.0 - [lindex [size $feed] 0]}] \
                      [expr {$y_up + 0.34 - [lindex [size $feed] 1]}]]
set source_a [place $unit [expr {[lindex $replica_box 2] + 1.0}] $y_up]
set source_b [place $unit [expr {[lindex $source_a 2] + 0.4}] $y_up]
set mirror_source [place $unit [expr {[lindex $source_b 2] + 0.4}] $y_up]

set y_vdd [expr {[lindex $source_a 3] + 0.25}]
rect nwell [lindex $source_a 0] [expr {$y_up + 0.06}] [lindex $mirror_source 2] [expr {$y_vdd + 1.2}]
ntap [expr {[lindex $source_a 0] + 0.5}] [expr {$y_vdd + 0.35}] [expr {[lindex $mirror_source 2] - 0.5}] [expr {$y_vdd + 0.65}]

# ======================================================================
# Capacitors
# ======================================================================
set bias_cap   [place $cap [expr {[lindex $mirror_source 2] + 1.0}] $y_up]
set mirror_cap [place $cap [expr {[lindex $bias_cap 2] + 0.6}] $y_up]
rect m5 [lindex $bias_cap 2] [lindex $bias_cap 1] [lindex $mirror_cap 0] [lindex $bias_cap 3]

# Top plate tabs come out below the plates, 0.8 um clear of the MIM.
proc tab {bbox bottom} {
    global y_line
    set x [expr {[lindex $bbox 0] + 2.0}]
    rect m6 [expr {$x - 0.82}] $y_line [expr {$x + 0.82}] [expr {[lindex $bbox 1] + 1.5}]
    stack $x $y_line $bottom 6
    return $x
}
set bias_tab   [tab $bias_cap 4]
set mirror_tab [tab $mirror_cap 3]

# ======================================================================
# VSS: resistor ends, dummies, right column, capacitor plates
# ======================================================================
set y_column [expr {$y_up + 2.0}]
ptap [expr {$x_column - 0.15}] 0.25 [expr {$x_column + 0.15}] [expr {$y_column + 0.3}]
rect m1 $x_right 0.2 [expr {$x_column + 0.2}] 0.6
rect m1 $x_right [expr {$y_tie - 0.05}] [expr {$x_column + 0.2}] [expr {$y_tie + 0.35}]
rect m5 [lindex $mirror_cap 2] [expr {$y_column - 0.5}] [expr {$x_column + 0.3}] [expr {$y_column + 0.5}]
stack $x_column $y_column 1 5

foreach bbox [list $dummy_a $dummy_b] {
    lassign [strips $bbox 1] left right
    tie_gate $left $bbox
    tie_gate $right $bbox
    foreach x [list $left $right] { strap $x $bbox [expr {[lindex $bbox 3] + 0.2}] }
    set x [expr {($left + $right) / 2.0}]
    rect m1 [expr {$x - 0.15}] $y_tie [expr {$x + 0.15}] [gate_y $bbox]
}

# ======================================================================
# MIRROR: sink gates, XM4 diode, XM3 drain, XC2
# ======================================================================
set gate [gate_y $sink_a]
rect m1 [expr {[lindex $a_strips end] - 0.2}] [expr {$gate - 0.08}] [expr {[lindex $b_strips 0] + 0.2}] [expr {$gate + 0.08}]
tie_gate $mirror_x $reference
set y_mirror [expr {$y_sink + $sink_height + 0.3}]
strap $mirror_x $reference $y_mirror
stack $mirror_x $y_mirror 2 3
rect m3 [expr {$mirror_x - 0.2}] $y_mirror [expr {$mirror_x + 0.2}] $y_line

lassign [strips $mirror_source 1 0.31] vdd_x drain_x
strap $drain_x $mirror_source $y_line
stack $drain_x $y_line 2 3
rect m3 $drain_x [expr {$y_line - 0.25}] $mirror_tab [expr {$y_line + 0.25}]

# ======================================================================
# RFOUT: sink drains, follower sources
# ======================================================================
foreach x [concat [every_other $a_strips 1] [every_other $b_strips 1]] {
    strap $x $sink_a [expr {$y_rfout + 0.5}]
}
set follower_strips [strips $follower_box $follower_nf]
foreach x [every_other $follower_strips 1] {
    strap $x $follower_box [expr {$y_rfout + 0.5}]
}
set x_edge [expr {$x_column + 1.0}]
rect m2 [lindex $follower_box 0] $y_rfout $x_edge [expr {$y_rfout + 1.0}]

# ======================================================================
# DEGEN: sink sources to XR1, both halves joined on Metal3
# ======================================================================
set y_degen [expr {$y_tie + 1.7}]
foreach strips_half [list $a_strips $b_strips] units [list [lrange $degen_res 0 [expr {$half - 1}]] [lrange $degen_res $half end]] {
    foreach x [every_other $strips_half 0] {
        strap $x $sink_a [expr {$y_degen + 0.4}]
    }
    rect m2 [expr {[lindex $strips_half 0] - 0.1}] $y_degen [expr {[lindex $strips_half end] + 0.1}] [expr {$y_degen + 0.8}]
    lassign [head [lindex $units 0] top] x1 y
    lassign [head [lindex $units end] top] x2
    rect m2 [expr {$x1 - 0.43}] [expr {$y - 0.185}] [expr {$x2 + 0.43}] [expr {$y_degen + 0.8}]
}
set x [expr {[lindex $a_strips 0] + 0.4}]
while {$x < [lindex $b_strips end]} {
    if {abs($x - $diode_x) > 1.2} { stack $x [expr {$y_degen + 0.4}] 2 3 }
    set x [expr {$x + 2.0}]
}
rect m3 [expr {[lindex $a_strips 0] + 0.2}] [expr {$y_degen + 0.15}] [expr {[lindex $b_strips end] - 0.2}] [expr {$y_degen + 0.65}]

# ======================================================================
# DIODE: XM4 source to XR2
# ======================================================================
set y_jog [expr {$y_tie + 0.9}]
lassign [head [lindex $diode_res 0] top] x y
strap $diode_x $reference $y_jog
rect m2 $x [expr {$y_jog - 0.15}] [expr {$diode_x + 0.1}] [expr {$y_jog + 0.15}]
rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y_jog + 0.15}]

# ======================================================================
# PBIAS, STACK, VDD: the source units and the follower drain
# ======================================================================
rect m1 [expr {[lindex $source_a 0] + 1.0}] [expr {[gate_y $source_a] - 0.08}] \
    [expr {[lindex $mirror_source 2] - 1.0}] [expr {[gate_y $source_a] + 0.08}]
lassign [strips $source_a 1 0.31] bias_x stack_left
lassign [strips $source_b 1 0.31] stack_right vdd_b
set y_middle [expr {$y_up + 4.3}]
rect m1 [expr {$stack_left - 0.15}] [expr {$y_middle - 0.3}] [expr {$stack_right + 0.15}] [expr {$y_middle + 0.3}]

foreach x [list $vdd_b $vdd_x] bbox [list $source_b $mirror_source] {
    strap $x $bbox [expr {$y_vdd + 0.5}]
}
foreach x [every_other $follower_strips 0] {
    strap $x $follower_box [expr {$y_vdd + 0.5}]
}
rect m2 [lindex $follower_box 0] $y_vdd [lindex $mirror_source 2] [expr {$y_vdd + 1.0}]
set x [expr {[lindex $source_a 0] + 1.0}]
while {$x < [lindex $mirror_source 2] - 0.8} {
    stack $x [expr {$y_vdd + 0.5}] 1 2
    set x [expr {$x + 1.5}]
}

# ======================================================================
# BIAS: XM5a drain, XM6 diode, XR4, XC3 on Metal4
# ======================================================================
strap $bias_x $source_a $y_line
stack [expr {$bias_x - 0.1}] $y_line 2 4
lassign [strips $replica_box 1] replica_source replica_drain
tie_gate $replica_drain $replica_box
strap $replica_drain $replica_box $y_line
stack [expr {$replica_drain + 0.1}] $y_line 2 4

lassign [head $feed_box bottom] feed_x feed_y
stack $feed_x $feed_y 2 3
rect m3 [expr {$feed_x - 0.2}] $feed_y [expr {$feed_x + 0.2}] $y_line
stack $feed_x $y_line 3 4
rect m4 $feed_x [expr {$y_line - 0.25}] $bias_tab [expr {$y_line + 0.25}]

# ======================================================================
# REPLICA: XM6 source to XR3, under the RFOUT strip on Metal3
# ======================================================================
strap $replica_source $replica_box $y_replica
stack $replica_source $y_replica 2 3
rect m3 [expr {$replica_source - 0.2}] $replica_y [expr {$replica_source + 0.2}] $y_replica
stack $replica_source $replica_y 2 3

# ======================================================================
# OUTC: XR4 to the follower gates
# ======================================================================
lassign [head $feed_box top] outc_x outc_y
rect m1 [expr {$outc_x - 0.23}] [expr {$outc_y - 0.1}] [expr {[lindex $follower_box 0] + 0.5}] [expr {$outc_y + 0.1}]
rect m2 [expr {$outc_x - 0.18}] [expr {$outc_y - 0.25}] [expr {$outc_x + 0.18}] [expr {$outc_y + 0.25}]

# ======================================================================
# Ports
# ======================================================================
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
}
port_label OUTC  metal1 [expr {$outc_x - 0.2}] [expr {$outc_y - 0.1}] [expr {$outc_x + 0.2}] [expr {$outc_y + 0.1}]
port_label RFOUT metal2 [expr {$x_edge - 0.6}] $y_rfout $x_edge [expr {$y_rfout + 1.0}]
set x [expr {([lindex $source_a 2] + [lindex $source_b 0]) / 2.0}]
port_label PBIAS metal1 [expr {$x - 0.1}] [expr {[gate_y $source_a] - 0.08}] [expr {$x + 0.1}] [expr {[gate_y $source_a] + 0.08}]
set x [lindex $follower_box 0]
rect m2 $x [expr {$y_vdd + 1.5}] [expr {$x + 1.0}] [expr {$y_vdd + 1.9}]
port_label NBIAS metal2 $x [expr {$y_vdd + 1.5}] [expr {$x + 1.0}] [expr {$y_vdd + 1.9}]
port_label VDD   metal2 [expr {$x + 1.0}] $y_vdd [expr {$x + 2.0}] [expr {$y_vdd + 1.0}]
port_label VSS   metal1 [expr {$x_right - 1.0}] [expr {$y_tie - 0.05}] $x_right [expr {$y_tie + 0.35}]

# ======================================================================
# Output
# ======================================================================
select top cell
puts "himra_buffer [box values]"
cellname delete (UNNAMED)
writeall force
gds write himra_buffer.gds
quit -noprompt
