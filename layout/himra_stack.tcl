# ----------------------------------------------------------------------
# himra_stack.tcl    drawn input stack MN, MP and MIMs
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------
set mn_finger    11     ;# 11 um fingers
set mn_fingers   24     ;# 264 um, with MP sets the input match
set mn_length    0.2    ;# above minimum for gate headroom
set mp_finger    8      ;# 8 um fingers
set mp_fingers   24     ;# 192 um, shares the MN bias current
set mp_length    0.13   ;# minimum
set cin_side     58     ;# two halves, 10 pF keeps Cin under 8 ohm
set cdec_side    58     ;# two halves, 10 pF gate decoupling
set trim_n_side  16.7   ;# DN trim, sets the noise figure at ss_hot
set trim_p_side  18.2   ;# DP trim, larger for S11 at the slow corners
set couple_side  16     ;# Ccn equal to Ccp

# ----------------------------------------------------------------------
# Spacings (um)
# ----------------------------------------------------------------------
set row_gap      3.0    ;# XS plates to VSS plates
set plate_gap    0.8    ;# M5 plates, also spaces the TopMetal1 plates
set pad          2.0    ;# via stack pad
set plate_clear  1.0    ;# stack pad to a M5 plate
set tie_pitch    1.6    ;# device edge to tie centre
set bar          1.0    ;# drain bars and XS bus
set exit_width   6.0    ;# DN and DP leave on wide TopMetal1
set strip_via    25     ;# percent of a strip under Via1
set strip_contact 50    ;# percent of a strip under contacts

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint every metal of the stack first, then the cuts inside them.
# TopVia1 sits 0.42 um inside its pad for the TopMetal1 enclosure.
proc stack {x1 y1 x2 y2 from to} {
    set metals {m1 m2 m3 m4 m5 m6}
    set vias   {via1 via2 via3 via4 via5}
    for {set k $from} {$k <= $to} {incr k} {
        rect [lindex $metals [expr {$k - 1}]] $x1 $y1 $x2 $y2
    }
    for {set k $from} {$k < $to} {incr k} {
        set inset [expr {$k == 5 ? 0.42 : 0.1}]
        rect [lindex $vias [expr {$k - 1}]] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# N-well tie in the manner of sg13g2::subconn_draw, which only draws
# ptap: painting it over the well does not turn it into ntap.
proc well_tie {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

proc bounds {cell} {
    load $cell
    select top cell
    return [box values]
}

proc width {cell} {
    lassign [bounds $cell] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Strip centres and gate row of a generated MOS, from its own labels.
# findlabel needs a window, so the labels are read with setlabel.
proc strips {cell fingers} {
    load $cell
    select top cell
    select area labels
    foreach name [setlabel text] spot [setlabel box] {
        set where($name) [lrange $spot 0 1]
    }
    select clear
    # The generator leaves the last strip unlabelled, so every strip
    # is placed from the pitch of the first two.
    set first [lindex $where(D0) 0]
    set pitch [expr {[lindex $where(S1) 0] - $first}]
    set drains  {}
    set sources {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2} {
            lappend sources [expr {$first + $k * $pitch}]
        } else {
            lappend drains [expr {$first + $k * $pitch}]
        }
    }
    return [list $drains $sources [lindex $where(G) 1]]
}

# One generated cell for each MIM size
proc mim {side} {
    global mims
    if {![info exists mims($side)]} {
        set mims($side) [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    }
    return $mims($side)
}

proc place {cell x y} {
    box position 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ----------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------
# Start from an empty folder, because Magic reads a stale .mag in
# place of a new cell of the same name.
set root [pwd]
file delete -force build/layout/himra_stack
file mkdir build/layout/himra_stack build/gds
cd build/layout/himra_stack

# Via1 covers only the outer quarter of each strip, drains at the gate
# end and sources at the bus end, to keep Metal2 from running beside a
# strip of the other net. This halves the drain to XS coupling.
# Contacts and Metal1 cover only the middle half of each strip, which
# halves it again. The in-phase drain gain multiplies that coupling at
# XS, while the silicided ends add well under 1 ohm to the source.
set mn [magic::gencell_makecell sg13g2::sg13_lv_nmos w $mn_finger l $mn_length \
    nf $mn_fingers topc 1 botc 0 conn_gates 1 viagate 0 guard 0 \
    diffcov $strip_contact viadrn -$strip_via viasrc +$strip_via]
set mp [magic::gencell_makecell sg13g2::sg13_lv_pmos w $mp_finger l $mp_length \
    nf $mp_fingers topc 1 botc 0 conn_gates 1 viagate 0 guard 0 \
    diffcov $strip_contact viadrn -$strip_via viasrc +$strip_via]
set cin    [mim $cin_side]
set cdec   [mim $cdec_side]
set trim_n [mim $trim_n_side]
set trim_p [mim $trim_p_side]
set couple [mim $couple_side]

lassign [bounds $mn]     mn_x1 mn_y1 mn_x2 mn_y2
lassign [bounds $mp]     mp_x1 mp_y1 mp_x2 mp_y2
lassign [strips $mn $mn_fingers] mn_drains mn_sources mn_gate
lassign [strips $mp $mp_fingers] mp_drains mp_sources mp_gate

set cin_size    [width $cin]
set cdec_size   [width $cdec]
set trim_n_size [width $trim_n]
set trim_p_size [width $trim_p]
set couple_size [width $couple]

load himra_stack

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# Cin below Cdec on the west, MN and MP east of them on a short XS bus
# and the drain plates above. RFIN enters at the south edge, DN and DP
# leave at the north edge.
set cin_top     $cin_size
set cdec_y      [expr {$cin_top + $row_gap}]
set cdec_mid    [expr {$cdec_y + $cdec_size / 2}]
set cin_east    [expr {$cin_size * 1.5 + $plate_gap}]
set cdec_east   [expr {$cdec_size * 1.5 + $plate_gap}]
set core_x      [expr {2 * max($cin_size, $cdec_size) + $plate_gap}]
set stack_x1    [expr {$core_x + $plate_clear}]
set stack_x2    [expr {$stack_x1 + $pad}]
set xs_y        [expr {$cin_top - $pad / 2 - 0.5}]

set mn_left     [expr {$stack_x2 + 2.5}]
set mn_x        [expr {$mn_left - $mn_x1}]
set mn_bottom   [expr {$xs_y + $bar / 2 + 0.35}]
set mn_y        [expr {$mn_bottom - $mn_y1}]
set tie_west    [expr {$mn_left - $tie_pitch}]
set tie_east    [expr {$mn_x + $mn_x2 + $tie_pitch}]
set mp_x        [expr {$tie_east + $tie_pitch - $mp_x1}]
set mp_y        [expr {$mn_bottom - $mp_y1}]

set device_top  [expr {max($mn_y + $mn_y2, $mp_y + $mp_y2)}]
set drain_y1    [expr {$device_top + 0.35}]
set drain_y2    [expr {$drain_y1 + $bar}]
set tie_y1      [expr {$drain_y2 + 0.4}]
set tie_y2      [expr {$tie_y1 + 0.6}]

set dn_half     [expr {max($trim_n_size, $couple_size) / 2}]
set dp_half     [expr {max($trim_p_size, $couple_size) / 2}]
set dn_column   [expr {$stack_x2 + $plate_clear + $dn_half}]
set dp_column   [expr {$dn_column + $dn_half + $plate_gap + $dp_half}]
set couple_y    [expr {$drain_y1 + $pad + 0.6 + $couple_size / 2}]
set trim_base   [expr {$couple_y + $couple_size / 2 + 1.2}]
set trim_n_y    [expr {$trim_base + $trim_n_size / 2}]
set trim_p_y    [expr {$trim_base + $trim_p_size / 2}]
set strap_y     $trim_n_y
set cell_top    [expr {$cdec_y + $cdec_size}]
set cell_east   [expr {$dp_column + $dp_half}]

place $cin    [expr {$cin_size / 2}]  [expr {$cin_size / 2}]
place $cin    $cin_east               [expr {$cin_size / 2}]
place $cdec   [expr {$cdec_size / 2}] $cdec_mid
place $cdec   $cdec_east              $cdec_mid
place $mn     $mn_x                   $mn_y
place $mp     $mp_x                   $mp_y
place $couple $dn_column              $couple_y
place $couple $dp_column              $couple_y
place $trim_n $dn_column              $trim_n_y
place $trim_p $dp_column              $trim_p_y

# ----------------------------------------------------------------------
# XS bus, sources and MP well tie
# ----------------------------------------------------------------------
set mp_last [expr {$mp_x + [lindex $mp_drains end]}]
rect m2 $stack_x1 [expr {$xs_y - $bar / 2}] [expr {$mp_last + 0.1}] [expr {$xs_y + $bar / 2}]
stack $stack_x1 [expr {$xs_y - $pad / 2}] $stack_x2 [expr {$xs_y + $pad / 2}] 2 5
rect m5 [expr {$core_x - 1.0}] [expr {$xs_y - $pad / 2}] $stack_x2 [expr {$xs_y + $pad / 2}]

foreach {dx dy half sources} [list $mn_x $mn_y [expr {$mn_finger / 2.0}] $mn_sources \
                                  $mp_x $mp_y [expr {$mp_finger / 2.0}] $mp_sources] {
    foreach x $sources {
        rect m2 [expr {$dx + $x - 0.1}] $xs_y [expr {$dx + $x + 0.1}] [expr {$dy - $half + 1.0}]
    }
}

# The well is one rectangle over MP and its tie, so its added XS
# capacitance follows from the drawn area and perimeter alone.
set mp_first [expr {$mp_x + [lindex $mp_drains 0]}]
rect nwell [expr {$mp_x + $mp_x1}] [expr {$xs_y - 0.55}] [expr {$mp_x + $mp_x2}] [expr {$mp_y + $mp_y2}]
well_tie $mp_first [expr {$xs_y - 0.15}] $mp_last [expr {$xs_y + 0.15}]
rect via1 [expr {$mp_first + 0.1}] [expr {$xs_y - 0.1}] [expr {$mp_last - 0.1}] [expr {$xs_y + 0.1}]

# ----------------------------------------------------------------------
# Drains
# ----------------------------------------------------------------------
foreach {dx dy half drains} [list $mn_x $mn_y [expr {$mn_finger / 2.0}] $mn_drains \
                                 $mp_x $mp_y [expr {$mp_finger / 2.0}] $mp_drains] {
    foreach x $drains {
        rect m2 [expr {$dx + $x - 0.1}] [expr {$dy + $half - 1.0}] [expr {$dx + $x + 0.1}] $drain_y2
    }
    rect m2 [expr {$dx + [lindex $drains 0] - 0.1}] $drain_y1 \
        [expr {$dx + [lindex $drains end] + 0.1}] $drain_y2
}

# Risers to TopMetal1, then into the coupling and trim plates
set dn_x [expr {$mn_x + ([lindex $mn_drains 0] + [lindex $mn_drains end]) / 2}]
set dp_x [expr {$mp_last - $pad / 2 + 0.1}]
foreach {rx cx ty} [list $dn_x $dn_column $trim_n_y $dp_x $dp_column $trim_p_y] {
    stack [expr {$rx - $pad / 2}] $drain_y1 [expr {$rx + $pad / 2}] [expr {$drain_y1 + $pad}] 2 6
    rect m6 [expr {$rx - $pad / 2}] $drain_y1 [expr {$rx + $pad / 2}] $couple_y
    rect m6 [expr {min($rx, $cx) - $pad / 2}] [expr {$couple_y - $pad / 2}] \
        [expr {max($rx, $cx) + $pad / 2}] [expr {$couple_y + $pad / 2}]
    rect m6 [expr {$cx - $pad / 2}] $couple_y [expr {$cx + $pad / 2}] $ty
    rect m6 [expr {$cx - $exit_width / 2}] $ty [expr {$cx + $exit_width / 2}] $cell_top
}

# ----------------------------------------------------------------------
# Gates and substrate ties
# ----------------------------------------------------------------------
set gn_x2 [expr {$mn_x + [lindex $mn_drains 0] - 0.4}]
set gn_y  [expr {$mn_y + $mn_gate}]
rect m1 [expr {$gn_x2 - 0.5}] [expr {$gn_y - 0.08}] [expr {$mn_x + [lindex $mn_drains 0]}] [expr {$gn_y + 0.08}]
stack [expr {$gn_x2 - 0.5}] [expr {$gn_y - 0.25}] $gn_x2 [expr {$gn_y + 0.25}] 1 2
rect m2 $stack_x1 [expr {$gn_y - 0.25}] $gn_x2 [expr {$gn_y + 0.25}]
stack $stack_x1 [expr {$gn_y - $pad / 2}] $stack_x2 [expr {$gn_y + $pad / 2}] 2 6
rect m6 [expr {$core_x - 8.0}] [expr {$gn_y - $pad / 2}] $stack_x2 [expr {$gn_y + $pad / 2}]

foreach x [list $tie_west $tie_east] {
    box values [expr {$x - 0.15}]um [expr {$mn_bottom + 0.2}]um [expr {$x + 0.15}]um ${tie_y1}um
    sg13g2::subconn_draw
    rect m1 [expr {$x - 0.15}] [expr {$mn_bottom + 0.15}] [expr {$x + 0.15}] $tie_y2
}
rect m1 $stack_x1 $tie_y1 [expr {$tie_east + 0.15}] $tie_y2
set mp_gate_y [expr {$mp_y + $mp_gate}]
rect m1 $tie_east [expr {$mp_gate_y - 0.08}] [expr {$mp_x + [lindex $mp_drains 0]}] [expr {$mp_gate_y + 0.08}]
stack $stack_x1 $tie_y1 $stack_x2 [expr {$tie_y1 + $pad}] 1 5
rect m5 [expr {$core_x - 1.0}] $tie_y1 $stack_x2 [expr {$tie_y1 + $pad}]

# ----------------------------------------------------------------------
# Plate straps
# ----------------------------------------------------------------------
# RFIN bar along the south edge under both Cin halves
rect m6 0 -4 [expr {$cin_east + $cin_size / 2}] -1
foreach x [list [expr {$cin_size / 2}] $cin_east] {
    rect m6 [expr {$x - 5}] -4 [expr {$x + 5}] [expr {$cin_size / 2}]
}
rect m5 [expr {$cin_size - 0.5}] [expr {$xs_y - 1}] [expr {$cin_size + $plate_gap + 0.5}] [expr {$xs_y + 1}]

# GN and VSS across the Cdec halves, VSS on to the trims
rect m6 [expr {$cdec_size / 2}] [expr {$cdec_mid - 2}] $cdec_east [expr {$cdec_mid + 2}]
rect m5 [expr {$cdec_size - 0.5}] [expr {$cdec_mid - 2}] [expr {$cdec_size + $plate_gap + 0.5}] [expr {$cdec_mid + 2}]
rect m5 [expr {$core_x - 1.0}] [expr {$strap_y - 4}] [expr {$dn_column - $trim_n_size / 2 + 1.0}] [expr {$strap_y + 4}]
rect m5 [expr {$dn_column + $trim_n_size / 2 - 1.0}] [expr {$strap_y - 4}] [expr {$dp_column - $trim_p_size / 2 + 1.0}] [expr {$strap_y + 4}]

set outc_x1 [expr {$dn_column + $couple_size / 2 - 0.5}]
rect m5 $outc_x1 [expr {$couple_y - 2}] $cell_east [expr {$couple_y + 2}]

# ----------------------------------------------------------------------
# Ports and the XS probe label
# ----------------------------------------------------------------------
port_label RFIN m6 0 -4 4 -1
port_label DN   m6 [expr {$dn_column - 1}] [expr {$cell_top - 2}] [expr {$dn_column + 1}] $cell_top
port_label DP   m6 [expr {$dp_column - 1}] [expr {$cell_top - 2}] [expr {$dp_column + 1}] $cell_top
port_label GN   m6 [expr {$cdec_size - 1}] [expr {$cdec_mid - 1}] [expr {$cdec_size + 1}] [expr {$cdec_mid + 1}]
port_label OUTC m5 [expr {$cell_east - 2}] [expr {$couple_y - 1}] $cell_east [expr {$couple_y + 1}]
port_label VSS  m5 [expr {$core_x - 0.5}] [expr {$strap_y - 1}] [expr {$core_x + 0.5}] [expr {$strap_y + 1}]

box values [expr {$mn_x - 0.5}]um [expr {$xs_y - 0.2}]um [expr {$mn_x + 0.5}]um [expr {$xs_y + 0.2}]um
label XS c m2

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
select top cell
puts "himra_stack bbox [box values]"
cellname delete (UNNAMED)
writeall force
gds write $root/build/gds/himra_stack.gds
quit -noprompt
