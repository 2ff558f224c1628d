# ----------------------------------------------------------------------------
# casrail_fold.tcl  Layout of the folded-cascode summing stage
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] casrail_units.tcl]

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# kind, W per finger and L in um, fingers per unit
set sink_unit    {nmos 22   20    2}
set ncas_unit    {nmos 7.5  0.8   4}
set pcas_unit    {pmos 12.5 0.8   4}
set mirror_unit  {pmos 15   3.25  1}
set fp_unit      {pmos 20   1     1}
set fn_unit      {nmos 10   1     1}
set clb_unit     {pmos 4    1     1}
set offgp_unit   {pmos 2    0.5   1}
set offlt_unit   {pmos 1    0.5   1}
set offgn_unit   {nmos 2    0.5   1}

# A the left branch, B the right branch, X a dummy on the rail
set sink_row1    {X A B B A A B X}
set sink_row2    {X B A A B B A X}
set mirror_row1  {X A B B A A B X}
set mirror_row2  {X B A A B B A X}
set cascode_row  {X A B B A X}
set fn_row       {X F F F X}
set an_row       {X N N N X}
set fp_row       {F F}
set ap_row       {P P P}

# ----------------------------------------------------------------------------
# Spacings, um
# ----------------------------------------------------------------------------

set clear        0.60
set row_gap      0.60
set group_gap    1.00
set well_over    0.62
set well_gap     2.00
set region_gap   1.20
set sink_track   4.00
set mirror_track 2.00
set pitch        1.40
set en_over      4.50

# tap strip half width, and the distance from a strip's centre line to a unit
set tap_half     [expr {$ring_cont / 2.0 + 0.07}]
set tap_room     [expr {$tap_half + $clear}]
set well_edge    [expr {$tap_half + $well_over}]

# Metal3 columns, x from the centre line
set fold_x       2.00
set gate_x       0.00

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc unit_half {spec} {
    lassign $spec kind w l nf
    return [expr {[unit_width $l $nf] / 2.0}]
}

proc unit_tall {spec} {
    lassign $spec kind w l nf
    return [expr {$w / 2.0 + $::poly_end}]
}

proc group_half {spec count} {
    lassign $spec kind w l nf
    return [expr {[row_width $l $nf $count] / 2.0}]
}

proc low {xs} {
    return [tcl::mathfunc::min {*}$xs]
}

proc high {xs} {
    return [tcl::mathfunc::max {*}$xs]
}

# Metal2 from 0.25 um before the first x to 0.25 um past the last.
proc span_track {xs y} {
    track [expr {[low $xs] - 0.25}] [expr {[high $xs] + 0.25}] $y
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Units of one row centred on x0. Each letter maps to {drain gate source}.
# The inner net takes the inner stripes of an even unit. A single finger has
# its drain on the side nearer the centre line, so the halves are mirror
# images. Stripes and fingers are kept per row and net for the tracks.
proc place {name spec x0 y pattern nets rail {inner drain}} {
    lassign $spec kind w l nf
    dict set ::rows $name [list $w $y]
    set step [expr {[unit_width $l $nf] + $::unit_gap}]
    set count [llength $pattern]
    for {set i 0} {$i < $count} {incr i} {
        set x [ongrid [expr {$x0 + ($i - ($count - 1) / 2.0) * $step}]]
        draw_unit $kind $x $y $w $l $nf
        set letter [lindex $pattern $i]
        if {$letter eq "X"} {
            tie_dummy $x $y $w $l $nf
            set drain $rail
            set source $rail
        } else {
            lassign [dict get $nets $letter] drain gate source
            foreach fx [fingers $x $l $nf] {
                dict lappend ::gates $name/$gate $fx
            }
        }
        if {$nf % 2 == 0 && $inner eq "source"} {
            set list [stripes $x $l $nf $drain $source]
        } elseif {$nf % 2 == 0 || $x < 0} {
            set list [stripes $x $l $nf $source $drain]
        } else {
            set list [stripes $x $l $nf $drain $source]
        }
        foreach {sx net} $list {
            dict lappend ::pins $name/$net $sx
        }
    }
}

proc pins {name net} {
    return [dict get $::pins $name/$net]
}

proc level {name offset} {
    lassign [dict get $::rows $name] w y
    return [expr {$y + $offset}]
}

# Track of a net at a height within the row, a via on each of its stripes,
# reaching out to the listed x positions as well.
proc strap {name net offset {reach {}}} {
    set y [level $name $offset]
    set xs [pins $name $net]
    foreach x $xs {
        via1 $x $y vert
    }
    span_track [concat $xs $reach] $y
    return $y
}

# Gate track over the top (side 1) or bottom (side -1) poly contacts.
proc gate_track {name net side {reach {}}} {
    lassign [dict get $::rows $name] w y
    set gy [expr {$y + $side * ($w / 2.0 + $::pc_offset)}]
    set xs [dict get $::gates $name/$net]
    foreach x $xs {
        via1 $x $gy horz
    }
    span_track [concat $xs $reach] $gy
    return $gy
}

# ----------------------------------------------------------------------------
# Taps, wells and risers
# ----------------------------------------------------------------------------

proc tap_bar {x0 x1 y diff contact} {
    foreach {layer grow} [list $diff $::tap_half $contact [expr {$::ring_cont / 2.0}] \
            m1 [expr {$::ring_cont / 2.0 + 0.05}]] {
        rect $layer [expr {$x0 - $grow}] [expr {$y - $grow}] [expr {$x1 + $grow}] [expr {$y + $grow}]
    }
}

proc well {box} {
    lassign $box x0 y0 x1 y1
    set e $::well_edge
    rect nwell [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
    return [list [expr {$x1 - $x0 + 2 * $e}] [expr {$y1 - $y0 + 2 * $e}]]
}

# Metal3 column with a via on each height, spanning low to high.
proc riser {x ys {from ""} {to ""}} {
    if {$from eq ""} {set from [low $ys]}
    if {$to eq ""} {set to [high $ys]}
    trunk $x [expr {$from - 0.15}] [expr {$to + 0.15}]
    foreach y $ys {
        via2 $x $y
    }
}

# Poly contact to Metal2, the patch large enough for the minimum area
proc gate_pad {x y} {
    via1 $x $y horz
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc gate_up {x y} {
    gate_pad $x $y
    via2 $x $y
}

# Metal1 from a source stripe sideways onto a tap strip.
proc bridge {x0 x1 y} {
    rect m1 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.13}]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

open_cell casrail_fold
set rows [dict create]
set pins [dict create]
set gates [dict create]

# ----------------------------------------------------------------------------
# Sinks
# ----------------------------------------------------------------------------

set sink_h       [unit_tall $sink_unit]
set sink_ring_x  [expr {[group_half $sink_unit 8] + $tap_room}]
set sink_nets    {A {dp_m nf vss} B {dp_p nf vss}}

set y0           0
set y            [expr {$y0 + $tap_room + $sink_h}]
place sink1 $sink_unit 0 $y $sink_row1 $sink_nets vss
set y_mid        [expr {$y + $sink_h + $tap_room}]
set y            [expr {$y_mid + $tap_room + $sink_h}]
place sink2 $sink_unit 0 $y $sink_row2 $sink_nets vss
set sink_top     [expr {$y + $sink_h + $tap_room}]

ring -$sink_ring_x $y0 $sink_ring_x $sink_top hvpsd hvpsc
tap_bar -$sink_ring_x $sink_ring_x $y_mid hvpsd hvpsc

set rails [list -$sink_ring_x $sink_ring_x]
foreach name {sink1 sink2} {
    set y [strap $name vss 0 $rails]
    via1 -$sink_ring_x $y vert
    via1  $sink_ring_x $y vert
}

# dp_m above dp_p in the lower row and below it in the upper one
set dp_m_y [list [strap sink1 dp_m  $sink_track] [strap sink2 dp_m -$sink_track]]
set dp_p_y [list [strap sink1 dp_p -$sink_track] [strap sink2 dp_p  $sink_track]]

# both gate tracks face up, joined on the centre line
set nf_low       [gate_track sink1 nf 1]
set nf_y         [gate_track sink2 nf 1]
riser $gate_x [list $nf_low $nf_y]

# ----------------------------------------------------------------------------
# NMOS cascodes, floating source and class-AB NMOS
# ----------------------------------------------------------------------------

set fn_h         [unit_tall $fn_unit]
set ncas_half    [group_half $ncas_unit 6]
set fn_half      [group_half $fn_unit 5]
set fn_x         [expr {$ncas_half + $group_gap + $fn_half}]
set offgn_x      [expr {$fn_x + $fn_half + $clear + [unit_half $offgn_unit]}]
set mid_ring_x   [expr {$offgn_x + [unit_half $offgn_unit] + $tap_room}]

set y_b          [expr {$sink_top + $tap_room + $fn_h}]
set mid_top      [expr {$y_b + $fn_h + $tap_room}]

# The cascode sources take the inner stripes, here and in the PMOS row. An
# outer stripe of A faces a dummy and one of B faces the other B, so outer
# sources would load dp_m and dn_m more than dp_p and dn_p.
place ncas $ncas_unit 0 $y_b $cascode_row {A {lb nc dp_m} B {gn nc dp_p}} vss source
place fn $fn_unit -$fn_x $y_b $fn_row {F {lt fbn lb}} vss
place an $fn_unit  $fn_x $y_b $an_row {N {gp abn gn}} vss
place offgn $offgn_unit $offgn_x [expr {$y_b - 2 * $pitch}] {G} {G {gn enb vss}} vss

ring -$mid_ring_x $sink_top $mid_ring_x $mid_top hvpsd hvpsc

# both drains over the same span, so that neither side gets more
set dp_span [concat [pins ncas dp_m] [pins ncas dp_p]]
lappend dp_m_y [strap ncas dp_m  $pitch $dp_span]
lappend dp_p_y [strap ncas dp_p -$pitch $dp_span]
set nc_y [gate_track ncas nc 1]
set fbn_y [gate_track fn fbn 1]
set abn_y [gate_track an abn 1]

# The sink drains meet the cascode sources on two columns over the same span.
set dp_all [concat $dp_m_y $dp_p_y]
riser -$fold_x $dp_m_y [low $dp_all] [high $dp_all]
riser  $fold_x $dp_p_y [low $dp_all] [high $dp_all]

# xoffgn beside the class-AB row, its source onto the ring
set offgn_y [level offgn 0]
gate_pads $offgn_x $offgn_y {*}[lrange $offgn_unit 1 end]
set offgn_source [lindex [pins offgn vss] 0]
bridge $offgn_source [expr {$mid_ring_x - 0.2}] $offgn_y
set enb_y [expr {$offgn_y + [lindex $offgn_unit 1] / 2.0 + $pc_offset}]
gate_pad $offgn_x $enb_y

# ----------------------------------------------------------------------------
# Start-up clamp well
# ----------------------------------------------------------------------------

set clb_half     [unit_half $clb_unit]
set clb_h        [unit_tall $clb_unit]
set lb_ring_x1   [expr {-$mid_ring_x - $tap_half - $region_gap - $well_edge}]
set clb_x        [expr {$lb_ring_x1 - $tap_room - $clb_half}]
set lb_ring_x0   [expr {$clb_x - $clb_half - $tap_room}]
set clb_y        [expr {$y_b + $pitch}]
place clb $clb_unit $clb_x $clb_y {C} {C {vss nf lb}} vss
set lb_box [list $lb_ring_x0 [expr {$clb_y - $clb_h - $tap_room}] $lb_ring_x1 [expr {$clb_y + $clb_h + $tap_room}]]
ring {*}$lb_box hvnsd hvnsc
set lb_well [well $lb_box]

# ----------------------------------------------------------------------------
# Rails and branch nets of the middle band
# ----------------------------------------------------------------------------

# vss on the ring sides, carried out to the clamp's drain
set y [strap ncas vss 0 [list -$mid_ring_x $mid_ring_x]]
foreach name {fn an clb} {
    foreach x [pins $name vss] {
        via1 $x $y vert
    }
}
track [expr {[lindex [pins clb vss] 0] - 0.25}] -$mid_ring_x $y
via1 -$mid_ring_x $y vert
via1  $mid_ring_x $y vert

# lb: cascode drains, floating NMOS sources, clamp source and its well
set lb_y [level ncas [expr {2 * $pitch}]]
set lb_xs [concat [pins ncas lb] [pins fn lb] [pins clb lb] $lb_ring_x1]
foreach x [concat [pins ncas lb] [pins fn lb] [pins clb lb]] {
    via1 $x $lb_y vert
}
via1 $lb_ring_x1 $lb_y vert
span_track [concat $lb_xs $dp_span] $lb_y

# gn: cascode drains, class-AB NMOS sources and xoffgn
set gn_y [level ncas [expr {-2 * $pitch}]]
set gn_xs [concat [pins ncas gn] [pins an gn] [pins offgn gn]]
foreach x $gn_xs {
    via1 $x $gn_y vert
}
span_track [concat $gn_xs $dp_span] $gn_y

# Metal3 columns to the wells above, one per branch net
set lt_col       [expr {-$fn_x + 1.0}]
set lb_col       [expr {-$fn_x - 2.0}]
set fn_lt_y [strap fn lt [expr {-2 * $pitch}] $lt_col]
set an_gp_y [strap an gp [expr {2 * $pitch}] [expr {-$lt_col}]]

# nf up to the start-up clamp
set clb_gate_y [expr {$clb_y - [lindex $clb_unit 1] / 2.0 - $pc_offset}]
gate_up $clb_x $clb_gate_y
riser $clb_x [list $nf_y] $nf_y $clb_gate_y

# ----------------------------------------------------------------------------
# PMOS cascodes, top mirror and disable clamps
# ----------------------------------------------------------------------------

set pcas_h       [unit_tall $pcas_unit]
set mirror_h     [unit_tall $mirror_unit]
set pcas_half    [group_half $pcas_unit 6]
set off_x        [expr {$pcas_half + $clear + [unit_half $offgp_unit]}]
set vdd_ring_x   [expr {max($off_x + [unit_half $offgp_unit], [group_half $mirror_unit 8]) + $tap_room}]

set y_u0         [expr {$mid_top + $tap_half + $region_gap + $well_over + $tap_half}]
set y_p          [expr {$y_u0 + $tap_room + $pcas_h}]
set y_m1         [expr {$y_p + $pcas_h + $row_gap + $mirror_h}]
set y_m2         [expr {$y_m1 + 2 * $mirror_h + $row_gap}]
set vdd_top      [expr {$y_m2 + $mirror_h + $tap_room}]

set mirror_nets  {A {dn_m lt vdd} B {dn_p lt vdd}}
place pcas $pcas_unit 0 $y_p $cascode_row {A {lt pc dn_m} B {gp pc dn_p}} vdd source
place mirror1 $mirror_unit 0 $y_m1 $mirror_row1 $mirror_nets vdd
place mirror2 $mirror_unit 0 $y_m2 $mirror_row2 $mirror_nets vdd
place offlt $offlt_unit -$off_x [level pcas [expr {2 * $pitch}]] {O} {O {lt en vdd}} vdd
place offgp $offgp_unit  $off_x [level pcas [expr {-2 * $pitch}]] {O} {O {gp en vdd}} vdd

set vdd_box [list -$vdd_ring_x $y_u0 $vdd_ring_x $vdd_top]
ring {*}$vdd_box hvnsd hvnsc
well $vdd_box

# vdd tracks end on the ring sides
set vdd_reach [list -$vdd_ring_x $vdd_ring_x]
foreach name {pcas mirror1 mirror2} {
    set y [strap $name vdd 0 $vdd_reach]
    via1 -$vdd_ring_x $y vert
    via1  $vdd_ring_x $y vert
}
gate_pads -$off_x [level offlt 0] {*}[lrange $offlt_unit 1 end]
gate_pads  $off_x [level offgp 0] {*}[lrange $offgp_unit 1 end]
bridge [lindex [pins offlt vdd] 0] [expr {-$vdd_ring_x + 0.2}] [level offlt 0]
bridge [lindex [pins offgp vdd] 0] [expr {$vdd_ring_x - 0.2}] [level offgp 0]

# folding nodes, each pair of tracks over the same span
set dn_span [concat [pins pcas dn_m] [pins pcas dn_p]]
set dn_m_y [list [strap pcas dn_m $pitch $dn_span] \
    [strap mirror1 dn_m $mirror_track] [strap mirror2 dn_m -$mirror_track]]
set dn_p_y [list [strap pcas dn_p -$pitch $dn_span] \
    [strap mirror1 dn_p -$mirror_track] [strap mirror2 dn_p $mirror_track]]
set dn_all [concat $dn_m_y $dn_p_y]
riser -$fold_x $dn_m_y [low $dn_all] [high $dn_all]
riser  $fold_x $dn_p_y [low $dn_all] [high $dn_all]

set pc_y [gate_track pcas pc 1]

# en: xofflt straight up, xoffgp over the vdd track through Metal3
set en_y [level pcas $en_over]
span_track [list -$off_x $off_x] $en_y
set offlt_gate [expr {[level offlt 0] + [lindex $offlt_unit 1] / 2.0 + $pc_offset}]
via1 -$off_x $offlt_gate horz
rect m2 [expr {-$off_x - 0.145}] $offlt_gate [expr {-$off_x + 0.145}] $en_y
set offgp_gate [expr {[level offgp 0] + [lindex $offgp_unit 1] / 2.0 + $pc_offset}]
gate_up $off_x $offgp_gate
riser $off_x [list $en_y] $offgp_gate $en_y

# ----------------------------------------------------------------------------
# Floating wells
# ----------------------------------------------------------------------------

set fp_h         [unit_tall $fp_unit]
set fp_half      [group_half $fp_unit 2]
set ap_half      [group_half $fp_unit 3]
set side_x       [expr {$vdd_ring_x + 2 * $well_edge + $well_gap}]
set fp_x         [expr {$side_x + $tap_room + $fp_half}]
set ap_x         [expr {$side_x + $tap_room + $ap_half}]
set y_f          [expr {$y_u0 + $tap_room + $fp_h}]
set float_top    [expr {$y_f + $fp_h + $tap_room}]

place fp $fp_unit -$fp_x $y_f $fp_row {F {lb fbp lt}} lt
place ap $fp_unit  $ap_x $y_f $ap_row {P {gn abp gp}} gp

set lt_box [list [expr {-$fp_x - $fp_half - $tap_room}] $y_u0 -$side_x $float_top]
set gp_box [list $side_x $y_u0 [expr {$ap_x + $ap_half + $tap_room}] $float_top]
ring {*}$lt_box hvnsd hvnsc
ring {*}$gp_box hvnsd hvnsc
set lt_well [well $lt_box]
set gp_well [well $gp_box]

# lt: cascode drains, mirror gates, xofflt, floating PMOS sources and well
set lt_y [level pcas [expr {2 * $pitch}]]
set lt_ring [list [lindex $lt_box 0] [lindex $lt_box 2]]
set lt_xs [concat [pins pcas lt] [pins offlt lt] [pins fp lt]]
foreach x [concat $lt_xs $lt_ring] {
    via1 $x $lt_y vert
}
span_track [concat $lt_xs $lt_ring $dn_span] $lt_y

# gp: cascode drains, xoffgp, class-AB PMOS sources and well
set gp_y [level pcas [expr {-2 * $pitch}]]
set gp_ring [list [lindex $gp_box 0] [lindex $gp_box 2]]
set gp_xs [concat [pins pcas gp] [pins offgp gp] [pins ap gp]]
foreach x [concat $gp_xs $gp_ring] {
    via1 $x $gp_y vert
}
span_track [concat $gp_xs $gp_ring $dn_span] $gp_y

# mirror gates from the cascode drain on the centre line
set lt_gate1 [gate_track mirror1 lt -1]
set lt_gate2 [gate_track mirror2 lt -1]
riser $gate_x [list $lt_y $lt_gate1 $lt_gate2]

# floating PMOS drains, and the columns down to the middle band
set fp_lb_y [strap fp lb $pitch $lb_col]
set ap_gn_y [strap ap gn $pitch [expr {-$lb_col}]]
riser $lt_col [list $lt_y $fn_lt_y]
riser [expr {-$lt_col}] [list $gp_y $an_gp_y]
riser $lb_col [list $fp_lb_y $lb_y]
riser [expr {-$lb_col}] [list $ap_gn_y $gn_y]

set fbp_y [gate_track fp fbp 1]
set abp_y [gate_track ap abp 1]

foreach name {lt gp lb} {
    lassign [set ${name}_well] well_w well_h
    puts [format "casrail_fold: %s well %.2f um by %.2f um, %.1f um2, %.1f um around" \
        $name $well_w $well_h [expr {$well_w * $well_h}] [expr {2 * ($well_w + $well_h)}]]
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

set dn_label_y [expr {($y_m1 + $y_m2) / 2.0}]
set dp_label_y $y_mid
set label_x    5.4
label_at dn_p m3  $fold_x $dn_label_y 1
label_at dn_m m3 -$fold_x $dn_label_y 2
label_at dp_p m3  $fold_x $dp_label_y 3
label_at dp_m m3 -$fold_x $dp_label_y 4
label_at nf   m3  $gate_x $dp_label_y 5
label_at nc   m2  0 $nc_y 6
label_at pc   m2  $label_x $pc_y 7
label_at abn  m2  $fn_x $abn_y 8
label_at abp  m2  $ap_x $abp_y 9
label_at fbn  m2 -$fn_x $fbn_y 10
label_at fbp  m2 -$fp_x $fbp_y 11
label_at en   m2 -$label_x $en_y 12
label_at enb  m2  $offgn_x $enb_y 13

# gp is also found by the well script, so its port label sits on the well's tap
lassign $gp_box x0 y0 x1 y1
label_at gp   m1  $x1 [expr {($y0 + $y1) / 2.0}] 14
label_at gn   m3 [expr {-$lb_col}] [expr {($gn_y + $ap_gn_y) / 2.0}] 15
lassign $vdd_box x0 y0 x1 y1
label_at vdd  m1  $x0 [expr {($y0 + $y1) / 2.0}] 16
label_at vss  m1 -$sink_ring_x $y_mid 17

# floating wells, by their taps
lassign $lt_box x0 y0 x1 y1
label_at lt   m1  $x0 [expr {($y0 + $y1) / 2.0}]
lassign $lb_box x0 y0 x1 y1
label_at lb   m1  $x0 [expr {($y0 + $y1) / 2.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell
