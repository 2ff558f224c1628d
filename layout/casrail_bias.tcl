# ----------------------------------------------------------------------------
# casrail_bias.tcl  Layout of the cascoded bias distribution
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] casrail_units.tcl]

# ----------------------------------------------------------------------------
# Spacings, um
# ----------------------------------------------------------------------------

set ring_half    [expr {$ring_cont / 2.0 + 0.07}]
set ring_clear   0.60
set inner        [expr {$ring_half + $ring_clear}]
set row_gap      0.60
set stack_gap    1.20
set well_over    0.62
set well_gap     2.40
set region_gap   1.20

# S/D lines: first line from the diffusion edge, then the pitches
set line_inset   0.28
set wide_pitch   0.60
set slot_pitch   0.80
set small_pitch  0.50

# clamp columns and trunks
set clamp_pitch  2.60
set trunk_off    0.99
set column_pitch 0.80

# Metal2 lines and Metal3 trunks
set line_end     0.25
set m2_space     0.21
set m3_space     0.21

# ----------------------------------------------------------------------------
# Rows and lines
# ----------------------------------------------------------------------------

# A row holds named lines, each a height in um. Units are centred on the
# row's height or aligned on its top or bottom diffusion edge.
proc row {name align ref lines} {
    dict set ::rows $name [dict create align $align ref $ref lines $lines]
}

proc add_line {row line y} {
    dict set ::rows $row lines $line $y
}

proc line_y {row line} {
    set lines [dict get $::rows $row lines]
    if {![dict exists $lines $line]} {
        error "row $row has no line $line"
    }
    return [dict get $lines $line]
}

proc unit_y {row w} {
    set ref [dict get $::rows $row ref]
    switch [dict get $::rows $row align] {
        top     {return [expr {$ref - $w / 2.0}]}
        bottom  {return [expr {$ref + $w / 2.0}]}
        default {return $ref}
    }
}

# S/D lines stepped from one height, {net y ...}
proc stepped {nets y step} {
    set out {}
    set k 0
    foreach net $nets {
        lappend out $net [expr {$y + $k * $step}]
        incr k
    }
    return $out
}

# A piece of a line of one net, keyed row:line:net:group.
proc touch {row line net x {group ""}} {
    set key "$row:$line:$net:$group"
    if {![dict exists $::pieces $key]} {
        dict set ::pieces $key [dict create net $net y [line_y $row $line] xs {}]
    }
    dict with ::pieces $key {lappend xs $x}
    return $key
}

proc piece {row line net {group ""}} {
    set key "$row:$line:$net:$group"
    if {![dict exists $::pieces $key]} {
        error "no piece $key"
    }
    return $key
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# Centre of the next unit along a row.
proc beside {x l0 l1 gap} {
    return [ongrid [expr {$x + ([unit_width $l0 1] + [unit_width $l1 1]) / 2.0 + $gap}]]
}

# A unit with each S/D stripe on a line and its gates on the gate line of one
# side. Lines map nets to line names, "*" giving the default. The group keeps
# apart pieces of one net on a shared line. The supplies take none, so each
# supply line is one piece.
proc unit {row kind x w l nf drain gate source side lines {group ""}} {
    set y [unit_y $row $w]
    draw_unit $kind $x $y $w $l $nf
    gate_pads $x $y $w $l $nf
    set top [expr {$y + $w / 2.0 - 0.215}]
    set bottom [expr {$y - $w / 2.0 + 0.215}]

    foreach {sx net} [stripes $x $l $nf $drain $source] {
        set line [expr {[dict exists $lines $net] ? [dict get $lines $net] : [dict get $lines *]}]
        set sy [line_y $row $line]
        if {$sy > $top + 0.001 || $sy < $bottom - 0.001} {
            error "row $row: line $line misses the stripes of the unit at x=$x"
        }
        via1 $sx $sy vert
        touch $row $line $net $sx [expr {$net in {vdd vss} ? "" : $group}]
    }

    if {$side eq "top"} {
        set line gate_top
        set gy [expr {$y + $w / 2.0 + $::pc_offset}]
    } else {
        set line gate_bottom
        set gy [expr {$y - $w / 2.0 - $::pc_offset}]
    }
    if {abs($gy - [line_y $row $line]) > 0.001} {
        error "row $row: $line is not at the gates of the unit at x=$x"
    }
    foreach fx [fingers $x $l $nf] {
        via1 $fx $gy horz
        touch $row $line $gate $fx $group
    }
}

# Dummy: every terminal on the well's net, joined at the top gate contact.
proc dummy {row kind x w l net} {
    set y [unit_y $row $w]
    draw_unit $kind $x $y $w $l 1
    tie_dummy $x $y $w $l 1
    foreach {sx name} [stripes $x $l 1 - -] {
        via1 $sx [line_y $row $net] vert
        touch $row $net $net $sx
    }
}

# Tail row centred on x0, X a dummy, each unit {drain source}.
# Returns each unit's centre.
proc tail_row {row kind w l x0 pattern nets gate side} {
    set step [expr {[unit_width $l 1] + $::unit_gap}]
    set count [llength $pattern]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        set x [ongrid [expr {$x0 + ($i - ($count - 1) / 2.0) * $step}]]
        set name [lindex $pattern $i]
        if {$name eq "X"} {
            dummy $row $kind $x $w $l [dict get $nets X]
        } else {
            lassign [dict get $nets $name] drain source
            unit $row $kind $x $w $l 1 $drain $gate $source $side [list $drain $drain $source $source]
        }
        dict set centres $name $x
    }
    return $centres
}

# Pin resistor in a cell of its own, bar contacts off (CntB.h1).
proc resistor {x y w l} {
    set name [string map {. p} "casrail_rsil_w${w}_l${l}"]
    set p [sg13g2::rsil_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p bar 0
    dict set p doports 0
    load $name
    box values 0 0 0 0
    sg13g2::rsil_draw $p
    load $::cell
    box values 0 0 0 0
    getcell $name child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# ----------------------------------------------------------------------------
# Taps and wells
# ----------------------------------------------------------------------------

# A piece carried onto a ring side at x.
proc to_ring {key x} {
    via1 $x [dict get $::pieces $key y] vert
    dict with ::pieces $key {lappend xs $x}
}

# Tap strip across a region, Metal1 on top.
proc strip {x0 x1 y diff contact} {
    set c $::ring_cont
    foreach {layer grow} [list $diff $::ring_half $contact [expr {$c / 2.0}] m1 [expr {$c / 2.0 + 0.05}]] {
        rect $layer [expr {$x0 - $grow}] [expr {$y - $grow}] [expr {$x1 + $grow}] [expr {$y + $grow}]
    }
}

proc well {x0 y0 x1 y1} {
    set edge [expr {$::ring_half + $::well_over}]
    rect nwell [expr {$x0 - $edge}] [expr {$y0 - $edge}] [expr {$x1 + $edge}] [expr {$y1 + $edge}]
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Metal3 at x over pieces of one net, each piece drawn out to it.
proc link {net x args} {
    foreach key $args {
        if {[dict get $::pieces $key net] ne $net} {
            error "link $net at x=$x joins piece $key"
        }
    }
    lappend ::links [list $net $x $args]
}

proc overlap {a0 a1 b0 b1 space} {
    return [expr {$a0 < $b1 + $space && $b0 < $a1 + $space}]
}

# Draws the pieces and links. Stops on a Metal2 or Metal3 spacing fault
# between nets, or on a piece that reaches nothing.
proc wire {} {
    set half [expr {$::track_w / 2.0}]

    foreach entry $::links {
        lassign $entry net x keys
        foreach key $keys {
            dict with ::pieces $key {lappend xs $x}
        }
    }

    set lines {}
    dict for {key piece} $::pieces {
        set xs [dict get $piece xs]
        if {[llength [lsort -unique -real $xs]] < 2} {
            error "piece $key reaches nothing"
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $::line_end}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $::line_end}]
        set y [dict get $piece y]
        track $x0 $x1 $y
        lappend lines [list $key [dict get $piece net] $x0 $x1 $y]
    }
    for {set i 0} {$i < [llength $lines]} {incr i} {
        lassign [lindex $lines $i] key net x0 x1 y
        foreach other [lrange $lines [expr {$i + 1}] end] {
            lassign $other name other_net u0 u1 v
            if {$net ne $other_net && abs($y - $v) < 2 * $half + $::m2_space
                    && [overlap $x0 $x1 $u0 $u1 $::m2_space]} {
                error "Metal2 pieces $key and $name too close"
            }
        }
    }

    set runs {}
    foreach entry $::links {
        lassign $entry net x keys
        set ys {}
        foreach key $keys {
            lappend ys [dict get $::pieces $key y]
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        if {$y1 - $y0 < 0.6} {
            error "link $net at x=$x is too short"
        }
        trunk $x $y0 $y1
        foreach y $ys {
            via2 $x $y
        }
        lappend runs [list $net $x $y0 $y1]
    }
    for {set i 0} {$i < [llength $runs]} {incr i} {
        lassign [lindex $runs $i] net x y0 y1
        foreach other [lrange $runs [expr {$i + 1}] end] {
            lassign $other other_net u v0 v1
            if {$net ne $other_net && abs($x - $u) < 2 * $half + $::m3_space
                    && [overlap $y0 $y1 $v0 $v1 $::m3_space]} {
                error "Metal3 links $net at x=$x and $other_net at x=$u too close"
            }
        }
    }
}

# A port label at the left end of a piece.
proc line_label {name row line {port ""} {group ""}} {
    set key [piece $row $line $name $group]
    set xs [dict get $::pieces $key xs]
    label_at $name m2 [tcl::mathfunc::min {*}$xs] [dict get $::pieces $key y] $port
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

open_cell casrail_bias
set rows    [dict create]
set pieces  [dict create]
set links   {}

# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------

# the fold sink replica sets the width of the NMOS region
set sink_w       22
set sink_l       20
set sink_nf      2
set n_right      [ongrid [expr {[unit_width $sink_l $sink_nf] / 2.0 + $inner}]]
set n_left       -$n_right

# heights, bottom up: NMOS region, then the vdd region
set n_bottom         0
set sink_y           [ongrid [expr {$n_bottom + $inner + $poly_end + $sink_w / 2.0}]]
set strip_y          [ongrid [expr {$sink_y + $sink_w / 2.0 + $poly_end + $inner}]]
set tail_n_y         [ongrid [expr {$strip_y + $inner + $poly_end + 10}]]
set cascode_n_y      [ongrid [expr {$tail_n_y + 10 + 2 * $poly_end + $row_gap + 5}]]
set small_n_top      [ongrid [expr {$cascode_n_y + 5 + 2 * $poly_end + $row_gap + 3}]]
set n_top            [ongrid [expr {$small_n_top + $poly_end + $inner}]]

set p_bottom         [ongrid [expr {$n_top + 2 * $ring_half + $region_gap + $well_over}]]
set small_p_bottom   [ongrid [expr {$p_bottom + $inner + $poly_end}]]
set cascode_p_top    [ongrid [expr {$small_p_bottom + 6 + 2 * $poly_end + $row_gap + 20}]]
set tail_p_y         [ongrid [expr {$cascode_p_top + 2 * $poly_end + $row_gap + 28}]]
set p_top            [ongrid [expr {$tail_p_y + 28 + $poly_end + $inner}]]

# ----------------------------------------------------------------------------
# Small rows
# ----------------------------------------------------------------------------

# NMOS row top aligned, PMOS row bottom aligned, gates towards each other
row small_n top $small_n_top [list \
    gate_top     [expr {$small_n_top + $pc_offset}] \
    drain        [expr {$small_n_top - $line_inset}] \
    source       [expr {$small_n_top - $line_inset - $small_pitch}]]
row small_p bottom $small_p_bottom [list \
    gate_bottom  [expr {$small_p_bottom - $pc_offset}] \
    drain        [expr {$small_p_bottom + $line_inset}] \
    source       [expr {$small_p_bottom + $line_inset + $small_pitch}] \
    middle       [expr {$small_p_bottom + $line_inset + 2 * $small_pitch}]]

# clamps: {name line w}
set n_clamps {offnb nb 2 offnf nf 1 offnc nc 1 offsn swn 1 offan abn 1 offfn fbn 1}
set p_clamps {offpb pb 2 offpc pc 1 offsp swp 1 offap abp 1 offfp fbp 1}

# Each clamp's link runs beside it, NMOS clamps on the left and PMOS clamps
# on the right and half a pitch along, so the two sets of columns interleave.
set clamp_x0 [ongrid [expr {$n_left + $inner + [unit_width 0.5 1] / 2.0 + 0.05}]]
set i 0
foreach {name net w} $n_clamps {
    set x [ongrid [expr {$clamp_x0 + $i * $clamp_pitch}]]
    unit small_n nmos $x $w 0.5 1 $net enb vss top {vss source * drain} clamp
    set column($name) [ongrid [expr {$x - $trunk_off}]]
    incr i
}
set i 0
foreach {name net w} $p_clamps {
    set x [ongrid [expr {$clamp_x0 + ($i + 0.5) * $clamp_pitch}]]
    unit small_p pmos $x $w 0.5 1 $net en vdd bottom {vdd source * drain} clamp
    set column($name) [ongrid [expr {$x + $trunk_off}]]
    incr i
}

# enable inverter, both halves in the seventh NMOS column
set inv_x [ongrid [expr {$clamp_x0 + 6 * $clamp_pitch}]]
unit small_n nmos $inv_x 1 0.5 1 enb en vss top {vss source * drain} inv
unit small_p pmos $inv_x 2 0.5 1 enb en vdd bottom {vdd source * drain} inv
set column(enb) [ongrid [expr {$inv_x - $trunk_off}]]
set column(en)  [ongrid [expr {$inv_x + $trunk_off}]]

# NMOS stack feet
set ncb_x [ongrid [expr {$column(en) + 1.6}]]
set swna_x [beside $ncb_x 1.45 3 $stack_gap]
set swnb_x [beside $swna_x 3 1 $unit_gap]
set abnb_x [beside $swnb_x 1 0.5 $stack_gap]
set fbnb_x [beside $abnb_x 0.5 0.5 $stack_gap]
unit small_n nmos $ncb_x  1 1.45 1 y3  nc  vss top {vss source * drain} ncb
unit small_n nmos $swna_x 2 3    1 swn swn y1  top {y1 drain vss source * drain} swn
unit small_n nmos $swnb_x 2 1    1 y1  swn vss top {vss source * drain} swn
unit small_n nmos $abnb_x 3 0.5  1 z1  z1  vss top {vss source * drain} z1
unit small_n nmos $fbnb_x 3 0.5  1 z3  z3  vss top {vss source * drain} z3

# PMOS stack feet
set pcb_x [ongrid [expr {$column(en) + 1.6}]]
set swpa1_x [beside $pcb_x 1.07 3 $stack_gap]
set swpa2_x [beside $swpa1_x 3 3 $unit_gap]
set swpb_x [beside $swpa2_x 3 1 $unit_gap]
set abpb_x [beside $swpb_x 1 0.5 $stack_gap]
unit small_p pmos $pcb_x   1.5 1.07 1 y4  pc  vdd bottom {vdd source * drain} pcb
unit small_p pmos $swpa1_x 2   3    1 swp swp y2  bottom {y2 middle * drain} swp
unit small_p pmos $swpa2_x 2   3    1 swp swp y2  bottom {y2 middle * drain} swp
unit small_p pmos $swpb_x  5   1    1 y2  swp vdd bottom {y2 middle vdd source * drain} swp
unit small_p pmos $abpb_x  6   0.5  1 z2  z2  vdd bottom {vdd source * drain} z2
set small_p_right [expr {$abpb_x + [unit_width 0.5 1] / 2.0}]

# ----------------------------------------------------------------------------
# NMOS rows
# ----------------------------------------------------------------------------

# fold sink replica
set top [expr {$sink_y + $sink_w / 2.0}]
row sink centre $sink_y [concat [list gate_top [expr {$top + $pc_offset}]] \
    [stepped {nf vss} [expr {$top - $line_inset}] -$wide_pitch]]
unit sink nmos 0 $sink_w $sink_l $sink_nf nf nf vss top {nf nf vss vss}

# N tail row, the reference at the centre of nine with two dummies on the right
set top [expr {$tail_n_y + 10}]
row tail_n centre $tail_n_y [concat [list gate_top [expr {$top + $pc_offset}]] \
    [stepped {nb pb pc k3 k4 k5 vss} [expr {$top - $line_inset}] -$wide_pitch]]
set tail_n [tail_row tail_n nmos 20 2 0 {X sk1 sk2 sk3 mref sk4 sk5 X X} \
    {X vss sk1 {pb vss} sk2 {pc vss} sk3 {k3 vss} mref {nb vss} sk4 {k4 vss} sk5 {k5 vss}} \
    nb top]

# cascodes and replica tops, lines inside the pads of the pin resistor
row cascode_n centre $cascode_n_y [concat \
    [list gate_top [expr {$cascode_n_y + 5 + $pc_offset}] \
          gate_bottom [expr {$cascode_n_y - 5 - $pc_offset}]] \
    [stepped {nc y3 swp k3 abn z1 abp k4 fbn z3 fbp k5} [expr {$cascode_n_y + 4.4}] -$slot_pitch]]

# each replica gate piece stops at its clamp's column
set abna_x [ongrid [expr {$column(offan) + 0.6}]]
set fbna_x [ongrid [expr {$column(offfn) + 0.6}]]
set nca_x [beside $fbna_x 1 0.8 $unit_gap]
set unit_x(kc3) [beside $nca_x 0.8 1 $unit_gap]
set unit_x(kc4) [beside $unit_x(kc3) 1 1 $unit_gap]
set unit_x(kc5) [beside $unit_x(kc4) 1 1 $unit_gap]
unit cascode_n nmos $abna_x      10 1   1 abn abn z1 bottom {abn abn z1 z1}
unit cascode_n nmos $fbna_x      10 1   1 fbn fbn z3 bottom {fbn fbn z3 z3}
unit cascode_n nmos $nca_x       10 0.8 1 nc  nc  y3 top    {nc nc y3 y3}
unit cascode_n nmos $unit_x(kc3) 10 1   1 swp nc  k3 top    {swp swp k3 k3}
unit cascode_n nmos $unit_x(kc4) 10 1   1 abp nc  k4 top    {abp abp k4 k4}
unit cascode_n nmos $unit_x(kc5) 10 1   1 fbp nc  k5 top    {fbp fbp k5 k5}

# pin resistor between the first two clamp columns
set rin_x [ongrid [expr {($column(offnb) + $column(offnf)) / 2.0}]]
resistor $rin_x $cascode_n_y 1 10
add_line cascode_n rin_top    [expr {$cascode_n_y + 5.2}]
add_line cascode_n rin_bottom [expr {$cascode_n_y - 5.2}]
foreach dx {-0.2 0.2} {
    touch cascode_n rin_top ibias [expr {$rin_x + $dx}]
    touch cascode_n rin_bottom nb [expr {$rin_x + $dx}]
}

# ----------------------------------------------------------------------------
# PMOS rows
# ----------------------------------------------------------------------------

# cascodes and the fold mirror unit, top aligned, cascode sources on top
row cascode_p top $cascode_p_top [concat [list gate_top [expr {$cascode_p_top + $pc_offset}]] \
    [stepped {r1 r3 r4 r5 z4 vdd pc y4 nf swn abn fbn} [expr {$cascode_p_top - $line_inset}] \
        -$slot_pitch]]
set x [ongrid [expr {$n_left + $inner + [unit_width 1 1] / 2.0 + 0.05}]]
foreach {name drain source} {rc1 nf r1 rc3 swn r3 rc4 abn r4 rc5 fbn r5} {
    set unit_x($name) $x
    unit cascode_p pmos $x 20 1 1 $drain pc $source top [list $drain $drain $source $source]
    set x [beside $x 1 1 $unit_gap]
}
set pca_x [beside $unit_x(rc5) 1 0.8 $unit_gap]
set fbpb_x [beside $pca_x 0.8 3.25 $stack_gap]
unit cascode_p pmos $pca_x  20 0.8  1 pc pc y4  top {pc pc y4 y4}
unit cascode_p pmos $fbpb_x 15 3.25 1 z4 z4 vdd top {z4 z4 vdd vdd} z4
set cascode_p_right [expr {$fbpb_x + [unit_width 3.25 1] / 2.0}]

# P tail row, xpb at the centre of nine, lines next to the cascodes
set bottom [expr {$tail_p_y - 28}]
row tail_p centre $tail_p_y [concat [list gate_bottom [expr {$bottom - $pc_offset}]] \
    [stepped {vdd r5 r4 pb r3 nc r1} [expr {$bottom + $line_inset}] $wide_pitch]]
set tail_p_half [expr {[row_width 2 1 9] / 2.0}]
set tail_p_x [ongrid [expr {$n_left + $inner + $tail_p_half}]]
set tail_p [tail_row tail_p pmos 56 2 $tail_p_x {X sr1 sr2 sr3 pb sr4 sr5 X X} \
    {X vdd sr1 {r1 vdd} sr2 {nc vdd} sr3 {r3 vdd} pb {pb vdd} sr4 {r4 vdd} sr5 {r5 vdd}} \
    pb bottom]

set p_left $n_left
set p_right [ongrid [expr {max($small_p_right, $cascode_p_right, $tail_p_x + $tail_p_half) + $inner}]]

# ----------------------------------------------------------------------------
# Replica wells
# ----------------------------------------------------------------------------

# xabpa and xfbpa each sit in a well of their own, on the source through the
# tap ring, stacked beside the vdd region. Their links run in the gap.
set edge [expr {$ring_half + $well_over}]
set z_half [ongrid [expr {[unit_width 1 1] / 2.0 + $inner}]]
set z_x [ongrid [expr {$p_right + 2 * $edge + $well_gap + $z_half}]]
set z_left [expr {$z_x - $z_half}]
set z_right [expr {$z_x + $z_half}]
set z_height [expr {20 + 2 * $poly_end + 2 * $inner}]
set z_column [ongrid [expr {$p_right + $edge + 0.5}]]

set z2_bottom $p_bottom
set z2_top [ongrid [expr {$z2_bottom + $z_height}]]
set z4_bottom [ongrid [expr {$z2_top + 2 * $edge + $well_gap}]]
set z4_top [ongrid [expr {$z4_bottom + $z_height}]]

# xabpa, lines on top towards the link down to the cascodes
set y [ongrid [expr {$z2_bottom + $inner + $poly_end + 10}]]
row well_z2 centre $y [concat [list gate_top [expr {$y + 10 + $pc_offset}]] \
    [stepped {z2 abp} [expr {$y + 10 - $line_inset}] -$wide_pitch]]
unit well_z2 pmos $z_x 20 1 1 abp abp z2 top {abp abp z2 z2}

# xfbpa, lines at the bottom next to those of the fold mirror unit
set y [ongrid [expr {$z4_bottom + $inner + $poly_end + 10}]]
row well_z4 centre $y [concat [list gate_bottom [expr {$y - 10 - $pc_offset}]] \
    [stepped {z4 fbp} [expr {$y - 10 + $line_inset}] $wide_pitch]]
unit well_z4 pmos $z_x 20 1 1 fbp fbp z4 bottom {fbp fbp z4 z4}

# ----------------------------------------------------------------------------
# Rings, taps and wells
# ----------------------------------------------------------------------------

ring $n_left $n_bottom $n_right $n_top hvpsd hvpsc
strip $n_left $n_right $strip_y hvpsd hvpsc
ring $p_left $p_bottom $p_right $p_top hvnsd hvnsc
well $p_left $p_bottom $p_right $p_top
foreach {bottom top} [list $z2_bottom $z2_top $z4_bottom $z4_top] {
    ring $z_left $bottom $z_right $top hvnsd hvnsc
    well $z_left $bottom $z_right $top
}

foreach {row line} {sink vss tail_n vss small_n source} {
    to_ring [piece $row $line vss] $n_left
    to_ring [piece $row $line vss] $n_right
}
foreach {row line} {tail_p vdd small_p source} {
    to_ring [piece $row $line vdd] $p_left
    to_ring [piece $row $line vdd] $p_right
}
to_ring [piece cascode_p vdd vdd] $p_right
to_ring [piece well_z2 z2 z2] $z_left
to_ring [piece well_z4 z4 z4] $z_left

# ----------------------------------------------------------------------------
# Links
# ----------------------------------------------------------------------------

# clamp columns
link nb  $column(offnb) [piece small_n drain nb clamp] [piece tail_n nb nb] \
    [piece tail_n gate_top nb]
link nf  $column(offnf) [piece small_n drain nf clamp] [piece sink nf nf] \
    [piece sink gate_top nf] [piece cascode_p nf nf]
link nc  $column(offnc) [piece small_n drain nc clamp] [piece cascode_n nc nc] \
    [piece cascode_n gate_top nc] [piece tail_p nc nc]
link swn $column(offsn) [piece small_n drain swn clamp] [piece cascode_p swn swn]
link abn $column(offan) [piece small_n drain abn clamp] [piece cascode_n abn abn] \
    [piece cascode_n gate_bottom abn] [piece cascode_p abn abn]
link fbn $column(offfn) [piece small_n drain fbn clamp] [piece cascode_n fbn fbn] \
    [piece cascode_n gate_bottom fbn] [piece cascode_p fbn fbn]
link pb  $column(offpb) [piece small_p drain pb clamp] [piece tail_n pb pb] \
    [piece tail_p pb pb] [piece tail_p gate_bottom pb]
link pc  $column(offpc) [piece small_p drain pc clamp] [piece tail_n pc pc] \
    [piece cascode_p pc pc] [piece cascode_p gate_top pc]
link swp $column(offsp) [piece small_p drain swp clamp] [piece cascode_n swp swp]
link abp $column(offap) [piece small_p drain abp clamp] [piece cascode_n abp abp]
link fbp $column(offfp) [piece small_p drain fbp clamp] [piece cascode_n fbp fbp]

# enable
link enb $column(enb) [piece small_n drain enb inv] [piece small_n gate_top enb clamp] \
    [piece small_p drain enb inv]
link en  $column(en) [piece small_n gate_top en inv] [piece small_p gate_bottom en clamp] \
    [piece small_p gate_bottom en inv]

# pin resistor
link nb $rin_x [piece cascode_n rin_bottom nb] [piece tail_n nb nb]

# stack feet
link y3  [ongrid [expr {$ncb_x - 0.4}]] [piece small_n drain y3 ncb] [piece cascode_n y3 y3]
link nc  [ongrid [expr {$ncb_x + 0.5}]] [piece small_n gate_top nc ncb] [piece cascode_n nc nc]
link swn [ongrid [expr {$swna_x - 2.2}]] [piece small_n drain swn swn] \
    [piece small_n gate_top swn swn] [piece cascode_p swn swn]
link z1  [ongrid [expr {$abnb_x - 0.3}]] [piece small_n drain z1 z1] \
    [piece small_n gate_top z1 z1] [piece cascode_n z1 z1]
link z3  [ongrid [expr {$fbnb_x - 0.3}]] [piece small_n drain z3 z3] \
    [piece small_n gate_top z3 z3] [piece cascode_n z3 z3]
link y4  [ongrid [expr {$pcb_x - 0.4}]] [piece small_p drain y4 pcb] [piece cascode_p y4 y4]
link pc  [ongrid [expr {$pcb_x + 0.5}]] [piece small_p gate_bottom pc pcb] [piece cascode_p pc pc]
link swp [ongrid [expr {$swpa1_x + 0.6}]] [piece small_p drain swp swp] \
    [piece small_p gate_bottom swp swp] [piece cascode_n swp swp]

# tail drains to their cascodes
foreach {name net} {kc3 k3 kc4 k4 kc5 k5} {
    link $net [ongrid [expr {$unit_x($name) + 0.35}]] [piece tail_n $net $net] \
        [piece cascode_n $net $net]
}
foreach {name net offset} {sr1 r1 -0.6 sr3 r3 0.5 sr4 r4 0.5 sr5 r5 0.5} {
    link $net [ongrid [expr {[dict get $tail_p $name] + $offset}]] [piece tail_p $net $net] \
        [piece cascode_p $net $net]
}

# replica wells
link z2  $z_column [piece small_p drain z2 z2] [piece small_p gate_bottom z2 z2] \
    [piece well_z2 z2 z2]
link z4  [expr {$z_column + $column_pitch}] [piece cascode_p z4 z4 z4] \
    [piece cascode_p gate_top z4 z4] [piece well_z4 z4 z4]
link abp [expr {$z_column + 2 * $column_pitch}] [piece well_z2 abp abp] \
    [piece well_z2 gate_top abp] [piece cascode_n abp abp]
link fbp [expr {$z_column + 3 * $column_pitch}] [piece well_z4 fbp fbp] \
    [piece well_z4 gate_bottom fbp] [piece cascode_n fbp fbp]

wire

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

# ports in the order of the .subckt line
line_label ibias cascode_n rin_top       1
line_label en    small_p   gate_bottom   2 clamp
line_label nb    tail_n    nb            3
line_label nf    sink      nf            4
line_label nc    tail_p    nc            5
line_label pb    tail_p    pb            6
line_label pc    cascode_p pc            7
line_label swn   cascode_p swn           8
line_label swp   cascode_n swp           9
line_label abn   cascode_p abn           10
line_label abp   cascode_n abp           11
line_label fbn   cascode_p fbn           12
line_label fbp   cascode_n fbp           13
line_label enb   small_n   gate_top      14 clamp
label_at vdd m1 $p_left [expr {($p_bottom + $p_top) / 2.0}] 15
label_at vss m1 $n_left [expr {($n_bottom + $n_top) / 2.0}] 16

# Replica well nets over their taps, where scripts/well_cap.py finds each
# well to add its junction capacitance. They are not ports.
label_at z2 m1 $z_right [expr {($z2_bottom + $z2_top) / 2.0}]
label_at z4 m1 $z_right [expr {($z4_bottom + $z4_top) / 2.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell
