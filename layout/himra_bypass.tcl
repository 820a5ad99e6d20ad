# ----------------------------------------------------------------------
# himra_bypass.tcl    bypass switches, termination and driver
# ----------------------------------------------------------------------

# ======================================================================
# Sizes
# ======================================================================
set series_w        5      ;# MS1 and MST finger, 4 of them
set series_nf       4
set shunt_w         5      ;# MSH and MS2 finger, 2 of them
set shunt_nf        2
set block_side      26     ;# CB, 1 pF
set term_w          6      ;# RT rppd
set term_l          0.5
set hold_w          1      ;# MHOLD
set lmin            0.13

# ======================================================================
# Floor plan (um)
# ======================================================================
set switch_gap      1.0    ;# between the switches
set column_first    2.0    ;# driver column centres
set column_pitch    2.0
set y_nmos_top      3.0    ;# driver NMOS gates face the PMOS gates
set y_pmos_bottom   5.0
set y_ntap          10.2
set y_bonb          11.4
set y_bon           12.1
set y_shunt_gate    12.8
set y_row           13.3   ;# switch row, gates at the bottom
set y_term          20.2   ;# RT above MST and MS1
set y_top_tie       22.2
set x_row           1.2
set x_block         13.0   ;# CB, its MIM 1.0 um clear of the BLK stack
set x_hold          11.0   ;# MHOLD centre, between driver and CB
set x_hold_blk      12.3   ;# its BLK stack, 1.1 um clear of the MIM
set y_enb           3.5    ;# ENB on Metal4 across the driver

set out build/layout/himra_bypass
file mkdir $out
cd $out

# Start clean: Magic would read the old cell and place on top of it.
file delete {*}[glob -nocomplain *.mag]
load himra_bypass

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
    load himra_bypass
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

# Via2 down a strip, under a Metal3 bar already painted.
proc drop {x y1 y2} {
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Metal2 along a strip between two heights
proc strap {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc centre_x {bbox} { return [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}] }

# Magic's box of a resistor is its poly, and the head contacts sit 0.19 um inside.
proc head {bbox end} {
    set y [expr {$end eq "top" ? [lindex $bbox 3] - 0.19 : [lindex $bbox 1] + 0.19}]
    return [list [centre_x $bbox] $y]
}

proc ptap {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ======================================================================
# Devices
# ======================================================================
set gate_low  {topc 0 botc 1 viagate 0 guard 0 conn_gates 1}
set gate_high {topc 1 botc 0 viagate 0 guard 0 conn_gates 1}
set series  [magic::gencell_makecell sg13g2::sg13_lv_nmos w $series_w l $lmin nf $series_nf {*}$gate_low]
set shunt   [magic::gencell_makecell sg13g2::sg13_lv_nmos w $shunt_w l $lmin nf $shunt_nf {*}$gate_low]
set block   [magic::gencell_makecell sg13g2::cap_cmim w $block_side l $block_side]
set term    [magic::gencell_makecell sg13g2::rppd w $term_w l $term_l guard 0 bar 0]
set hold    [magic::gencell_makecell sg13g2::sg13_lv_nmos w $hold_w l $lmin nf 1 {*}$gate_high]

# driver columns, PMOS over NMOS: MBP/MBN, MNP2/MNN2, MNP1/MNN1, MOP/MON
set columns {}
foreach {pmos_w nmos_w} {1 0.5 4 1 4 1 2 1} {
    lappend columns \
        [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pmos_w l $lmin nf 1 {*}$gate_low] \
        [magic::gencell_makecell sg13g2::sg13_lv_nmos w $nmos_w l $lmin nf 1 {*}$gate_high]
}

load himra_bypass

set series_width [lindex [size $series] 0]
set shunt_width  [lindex [size $shunt] 0]
lassign [size $hold] hold_width hold_height

# ======================================================================
# Switch row: MST | MS1 | MSH | MS2, then CB
# ======================================================================
set x_mst  $x_row
set x_ms1  [expr {$x_mst + $series_width + $switch_gap}]
set x_msh  [expr {$x_ms1 + $series_width + $switch_gap}]
set x_ms2  [expr {$x_msh + $shunt_width + $switch_gap}]

set mst_box [place $series $x_mst $y_row]
set ms1_box [place $series $x_ms1 $y_row]
set msh_box [place $shunt $x_msh $y_row]
set ms2_box [place $shunt $x_ms2 $y_row]
set block_box [place $block $x_block 0]
set term_box  [place $term $x_row $y_term]

set mst_strips [strips $mst_box $series_nf]
set ms1_strips [strips $ms1_box $series_nf]
set msh_strips [strips $msh_box $shunt_nf]
set ms2_strips [strips $ms2_box $shunt_nf]

set y_row_top  [lindex $mst_box 3]
set y_low      [expr {$y_row + 0.6}]     ;# MID bar over the lower half
set y_high     [expr {$y_row + 3.4}]     ;# RFIN bar over the upper half
set y_bar      [expr {$y_row_top + 0.35}]
set y_bar_mid  [expr {$y_bar + 0.25}]
set y_gate_bar [expr {$y_row + 0.15}]

# ======================================================================
# RFIN: inner strips of MST and MS1 on Metal3
# ======================================================================
# The two inner strips hold less junction than the three outer ones,
# so RFIN takes them.
set rfin_strips [concat [every_other $mst_strips 1] [every_other $ms1_strips 1]]
rect m3 $x_mst $y_high [expr {[lindex $rfin_strips end] + 0.3}] [expr {$y_high + 1.2}]
foreach x $rfin_strips {
    drop $x [expr {$y_high + 0.1}] [expr {$y_high + 1.1}]
}

# ======================================================================
# MID: outer strips of MS1, the MSH and MS2 middle strips on Metal3
# ======================================================================
set mid_strips [concat [every_other $ms1_strips 0] [lindex $msh_strips 1] [lindex $ms2_strips 1]]
rect m3 [expr {[lindex $mid_strips 0] - 0.3}] $y_low [expr {[lindex $mid_strips end] + 0.3}] [expr {$y_low + 1.0}]
foreach x $mid_strips {
    drop $x [expr {$y_low + 0.1}] [expr {$y_low + 0.9}]
}

# ======================================================================
# TERM: outer strips of MST up to the lower head of RT
# ======================================================================
set term_strips [every_other $mst_strips 0]
foreach x $term_strips { strap $x [expr {$y_row + 3.0}] [expr {$y_bar + 0.5}] }
rect m2 [expr {[lindex $term_strips 0] - 0.1}] $y_bar [expr {[lindex $term_strips end] + 0.1}] [expr {$y_bar + 0.5}]
lassign [head $term_box bottom] x y_term_low
# the rppd heads carry their own Metal2
set x_term [centre_x $mst_box]
strap $x_term $y_bar_mid $y_term_low

# ======================================================================
# BLK: outer strips of MS2 to the CB bottom plate
# ======================================================================
set blk_strips [every_other $ms2_strips 0]
set x_blk [expr {$x_block - 0.6}]
foreach x $blk_strips { strap $x [expr {$y_row + 3.0}] [expr {$y_bar + 0.5}] }
rect m2 [expr {[lindex $blk_strips 0] - 0.1}] $y_bar [expr {$x_blk + 0.2}] [expr {$y_bar + 0.5}]
stack $x_blk $y_bar_mid 2 5
rect m5 [expr {$x_blk - 0.2}] $y_bar [expr {$x_block + 1.0}] [expr {$y_bar + 0.5}]

# ======================================================================
# VSS: substrate ties, MSH outer strips, RT upper head
# ======================================================================
set x_tie_end [expr {[lindex $msh_box 2] + 0.3}]
ptap 0.2 0.25 0.5 [expr {$y_top_tie + 0.3}]
ptap 0.2 0.25 [expr {$x_hold + 0.5}] 0.55
ptap 0.2 $y_top_tie $x_tie_end [expr {$y_top_tie + 0.3}]
set y_top_mid [expr {$y_top_tie + 0.15}]

set vss_strips [every_other $msh_strips 0]
foreach x $vss_strips { strap $x [expr {$y_row + 3.0}] [expr {$y_bar + 0.5}] }
rect m2 [expr {[lindex $vss_strips 0] - 0.1}] $y_bar [expr {[lindex $vss_strips end] + 0.1}] [expr {$y_bar + 0.5}]
set msh_centre [centre_x $msh_box]
strap $msh_centre $y_bar_mid $y_top_mid
stack $msh_centre $y_top_mid 1 2

lassign [head $term_box top] x y
set x_term_vss [expr {[lindex $term_box 0] + 0.5}]
rect m1 [expr {$x_term_vss - 0.15}] [expr {$y - 0.145}] [expr {$x_term_vss + 0.15}] $y_top_mid

# ======================================================================
# Driver: BYP inverter, NOR, BON inverter
# ======================================================================
# Each column is a PMOS over an NMOS on one centre line, and the gates
# meet across the channel between the two rows.
set centres {}
foreach {pmos nmos} $columns {
    set k [llength $centres]
    set centre [expr {$column_first + $k * $column_pitch}]
    lassign [size $pmos] pmos_width
    lassign [size $nmos] nmos_width nmos_height
    place $pmos [expr {$centre - $pmos_width / 2.0}] $y_pmos_bottom
    place $nmos [expr {$centre - $nmos_width / 2.0}] [expr {$y_nmos_top - $nmos_height}]
    lappend centres $centre
}
lassign $centres byp_x nor_bypb_x nor_enb_x bon_x
set left  -0.255
set right  0.255

# gate links
set y_nmos_gate [expr {$y_nmos_top - 0.15}]
set y_pmos_gate [expr {$y_pmos_bottom + 0.15}]
foreach x $centres {
    rect m1 [expr {$x - 0.13}] [expr {$y_nmos_gate - 0.08}] [expr {$x + 0.13}] [expr {$y_pmos_gate + 0.08}]
}

# NWell and its tie
set x_well_left  [expr {$byp_x - 1.0}]
set x_well_right [expr {$bon_x + 1.0}]
rect nwell $x_well_left [expr {$y_pmos_bottom - 0.1}] $x_well_right [expr {$y_ntap + 0.7}]
ntap [expr {$x_well_left + 0.4}] $y_ntap [expr {$x_well_right - 0.4}] [expr {$y_ntap + 0.3}]
set y_vdd [expr {$y_ntap + 0.15}]

# supplies
set y_vss 0.4
foreach x [list [expr {$byp_x + $left}] [expr {$nor_enb_x + $right}] [expr {$bon_x + $left}]] {
    strap $x [expr {$y_pmos_bottom + 1.0}] $y_vdd
    stack $x $y_vdd 1 2
}
foreach x [list [expr {$byp_x + $left}] [expr {$nor_bypb_x + $right}] [expr {$nor_enb_x + $left}] [expr {$bon_x + $left}]] {
    strap $x [expr {$y_nmos_top - 0.8}] $y_vss
    stack $x $y_vss 1 2
}

# outputs across the channel: BYPB, BON, BONB
foreach x [list [expr {$byp_x + $right}] [expr {$nor_bypb_x + $left}] [expr {$bon_x + $right}]] {
    strap $x [expr {$y_nmos_top - 0.8}] [expr {$y_pmos_bottom + 0.6}]
}

# NORP between the two series PMOS
set y_norp [expr {$y_pmos_bottom + 3.9}]
rect m2 [expr {$nor_bypb_x + $right - 0.1}] $y_norp [expr {$nor_enb_x + $left + 0.1}] [expr {$y_norp + 0.4}]

# BYPB to the NOR gate on Metal1
set y_bypb [expr {$y_nmos_top + 0.5}]
set x_bypb [expr {$byp_x + 0.85}]
rect m2 [expr {$byp_x + $right - 0.1}] [expr {$y_bypb - 0.2}] $x_bypb [expr {$y_bypb + 0.2}]
stack $x_bypb $y_bypb 1 2
rect m1 $x_bypb [expr {$y_bypb - 0.15}] [expr {$nor_bypb_x + 0.13}] [expr {$y_bypb + 0.15}]

# BON: NOR outputs on Metal3, down to the BON inverter gate
set y_bon_channel [expr {$y_pmos_bottom - 0.7}]
set x_bon_rise [expr {$nor_enb_x + 1.0}]
strap [expr {$nor_enb_x + $right}] [expr {$y_nmos_top - 0.8}] [expr {$y_bon_channel + 0.2}]
stack [expr {$nor_bypb_x + $left}] $y_bon_channel 2 3
stack [expr {$nor_enb_x + $right}] $y_bon_channel 2 3
stack $x_bon_rise $y_bon_channel 1 3
rect m3 [expr {$nor_bypb_x + $left}] [expr {$y_bon_channel - 0.2}] $x_bon_rise [expr {$y_bon_channel + 0.2}]
rect m1 $x_bon_rise [expr {$y_bon_channel - 0.15}] [expr {$bon_x + 0.13}] [expr {$y_bon_channel + 0.15}]

# ======================================================================
# BON and BONB up to the switch gates
# ======================================================================
rect m3 [expr {$x_bon_rise - 0.2}] $y_bon_channel [expr {$x_bon_rise + 0.2}] $y_bon
set bon_gates [list [centre_x $mst_box] [centre_x $ms1_box] [centre_x $ms2_box]]
rect m3 [expr {[lindex $bon_gates 0] - 0.2}] [expr {$y_bon - 0.2}] [expr {[lindex $bon_gates end] + 0.2}] [expr {$y_bon + 0.2}]
foreach x $bon_gates {
    stack $x $y_bon 1 3
    rect m1 [expr {$x - 0.15}] $y_bon [expr {$x + 0.15}] [expr {$y_gate_bar + 0.08}]
}

set x_bonb [expr {$bon_x + $right}]
set y_bonb_channel [expr {$y_pmos_bottom - 1.2}]
stack $x_bonb $y_bonb_channel 2 3
rect m3 [expr {$x_bonb - 0.2}] $y_bonb_channel [expr {$x_bonb + 0.2}] $y_bonb
stack $x_bonb $y_bonb 2 3
rect m2 $x_bonb [expr {$y_bonb - 0.2}] [expr {$msh_centre + 0.2}] [expr {$y_bonb + 0.2}]
strap $msh_centre $y_bonb $y_shunt_gate
stack $msh_centre $y_shunt_gate 1 2
rect m1 [expr {$msh_centre - 0.15}] $y_shunt_gate [expr {$msh_centre + 0.15}] [expr {$y_gate_bar + 0.08}]

# ======================================================================
# MHOLD: BLK to VSS while ENB is high
# ======================================================================
place $hold [expr {$x_hold - $hold_width / 2.0}] [expr {$y_nmos_top - $hold_height}]

# source down into the bottom tie
set x_hold_vss [expr {$x_hold + $left}]
strap $x_hold_vss [expr {$y_nmos_top - 0.8}] $y_vss
stack $x_hold_vss $y_vss 1 2

# drain over to the CB bottom plate
set x_hold_drain [expr {$x_hold + $right}]
set y_hold_drain [expr {$y_nmos_top - 0.9}]
rect m2 [expr {$x_hold_drain - 0.1}] [expr {$y_hold_drain - 0.2}] $x_hold_blk [expr {$y_hold_drain + 0.2}]
stack $x_hold_blk $y_hold_drain 2 5
rect m5 $x_hold_blk [expr {$y_hold_drain - 0.2}] [expr {$x_block + 0.3}] [expr {$y_hold_drain + 0.2}]

# gate from the NOR's ENB gate on Metal4
set x_enb [expr {$nor_enb_x - 0.8}]
rect m1 $x_enb [expr {$y_enb - 0.15}] $nor_enb_x [expr {$y_enb + 0.15}]
stack $x_enb $y_enb 1 4
rect m4 $x_enb [expr {$y_enb - 0.2}] $x_hold [expr {$y_enb + 0.2}]
stack $x_hold $y_enb 1 4
rect m1 [expr {$x_hold - 0.13}] [expr {$y_nmos_gate - 0.08}] [expr {$x_hold + 0.13}] $y_enb

# ======================================================================
# Ports
# ======================================================================
set x_outc [centre_x $block_box]
set y_outc [expr {([lindex $block_box 1] + [lindex $block_box 3]) / 2.0}]
set x_vdd  [expr {$byp_x + $left}]
port_label RFIN m3 $x_mst $y_high [expr {$x_mst + 0.6}] [expr {$y_high + 1.2}]
rect m6 [expr {$x_outc - 1.0}] [expr {$y_outc - 1.0}] [expr {$x_outc + 1.0}] [expr {$y_outc + 1.0}]
port_label OUTC m6 [expr {$x_outc - 1.0}] [expr {$y_outc - 1.0}] [expr {$x_outc + 1.0}] [expr {$y_outc + 1.0}]
port_label BYP  m1 [expr {$byp_x - 0.13}] [expr {$y_bypb - 0.1}] [expr {$byp_x + 0.13}] [expr {$y_bypb + 0.1}]
port_label ENB  m1 [expr {$nor_enb_x - 0.13}] [expr {$y_bypb - 0.1}] [expr {$nor_enb_x + 0.13}] [expr {$y_bypb + 0.1}]
port_label VDD  m2 [expr {$x_vdd - 0.2}] [expr {$y_vdd - 0.2}] [expr {$x_vdd + 0.2}] [expr {$y_vdd + 0.2}]
port_label VSS  m1 0.2 0.25 1.0 0.55

# ======================================================================
# Output
# ======================================================================
select top cell
puts "himra_bypass [box values]"
cellname delete (UNNAMED)
writeall force
gds write himra_bypass.gds
quit -noprompt
