# ----------------------------------------------------------------------------
# casrail_input.tcl  Layout of the constant-gm input stage
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] casrail_units.tcl]

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# W per finger and L in um, fingers per unit, units per device
# N pair, xnp and xnm
set npair_w      2.5
set npair_l      6
set npair_nf     1
set npair_units  4

# P pair, xpp and xpm
set ppair_w      3.75
set ppair_l      2
set ppair_nf     1
set ppair_units  4

# mirror half units, A the diode side, B the three outputs
set pmir_w       10
set pmir_l       1
set pmir_nf      1
set pmir_units   {B B A B B A B B}

set nmir_w       5
set nmir_l       1
set nmir_nf      1
set nmir_units   {B B A B B A B B}

# tails and switches
set ntail_w      5
set ntail_l      2
set ntail_nf     1
set ntail_units  4

set swn_w        2
set swn_l        3
set swn_nf       1
set swn_units    1

set ptail_w      7
set ptail_l      2
set ptail_nf     1
set ptail_units  8

set swp_w        2
set swp_l        3
set swp_nf       1
set swp_units    2

# ----------------------------------------------------------------------------
# Spacings, um
# ----------------------------------------------------------------------------

set row_gap      0.60
set track_pitch  0.60
set ring_clear   0.60
set well_over    0.62
set well_gap     2.40
set region_gap   1.20

# Metal3 columns, x from the centre line
set drain_x      4.8
set input_x      6.4
set tail_x       2.4
set mirror_x     0.8
set reach        [expr {max($drain_x, $input_x, $tail_x, $mirror_x) + 0.3}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Track ends: past its outermost vias, and over every Metal3 column.
proc span {xs reach} {
    set low [expr {min([tcl::mathfunc::min {*}$xs] - 0.25, -$reach)}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $reach)}]
    return [list $low $high]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# A row: units named by letters (X a dummy), each letter mapped to its
# drain, gate and source nets. S/D tracks are listed bottom to top, and the
# gate tracks run over the top and bottom poly contacts. Every track spans
# its outermost vias and the Metal3 columns, and the track of the region's own
# net is carried onto the ring.
# Returns the track heights as {net y ...}.
proc row {kind y w l nf pattern nets dummy slots gate_top gate_bottom ring_x} {
    set count [llength $pattern]
    set step [expr {[unit_width $l $nf] + $::unit_gap}]
    set taken {}
    set reach $::reach
    set ends [dict create]

    set n [llength $slots]
    set room [expr {$w - 0.56}]
    set p $::track_pitch
    if {$n > 1 && $room / ($n - 1) < $p} {
        set p [expr {floor($room / ($n - 1) * 200.0) / 200.0}]
    }
    if {$p < 0.5} {
        error "row at y=$y: $n tracks do not fit in w=$w"
    }
    set slot_y {}
    for {set k 0} {$k < $n} {incr k} {
        lappend slot_y [ongrid [expr {$y + ($k - ($n - 1) / 2.0) * $p}]]
    }

    set top [expr {$y + $w / 2.0 + $::pc_offset}]
    set bottom [expr {$y - $w / 2.0 - $::pc_offset}]

    for {set i 0} {$i < $count} {incr i} {
        set letter [lindex $pattern $i]
        set x [ongrid [expr {($i - ($count - 1) / 2.0) * $step}]]
        draw_unit $kind $x $y $w $l $nf
        if {$letter eq "X"} {
            set drain $dummy
            set gate $dummy
            set source $dummy
            tie_dummy $x $y $w $l $nf
        } else {
            lassign [dict get $nets $letter] drain gate source
            foreach fx [fingers $x $l $nf] {
                if {$gate eq $gate_top} {
                    via1 $fx $top horz
                    dict lappend ends top $fx
                } elseif {$gate eq $gate_bottom} {
                    via1 $fx $bottom horz
                    dict lappend ends bottom $fx
                } else {
                    error "row at y=$y: gate net $gate has no track"
                }
            }
        }
        foreach {sx net} [stripes $x $l $nf $drain $source] {
            set k [lsearch -exact $slots $net]
            if {$k < 0} {
                error "row at y=$y: net $net has no track"
            }
            via1 $sx [lindex $slot_y $k] vert
            dict lappend ends $net $sx
        }
    }

    foreach net $slots sy $slot_y {
        if {$net eq $dummy} {
            track [expr {-$ring_x - 0.25}] [expr {$ring_x + 0.25}] $sy
            via1 [expr {-$ring_x}] $sy vert
            via1 $ring_x $sy vert
        } else {
            track {*}[span [dict get $ends $net] $reach] $sy
        }
        lappend taken $net $sy
    }
    if {$gate_top ne ""} {
        track {*}[span [dict get $ends top] $reach] $top
        lappend taken $gate_top $top
    }
    if {$gate_bottom ne ""} {
        track {*}[span [dict get $ends bottom] $reach] $bottom
        lappend taken $gate_bottom $bottom
    }
    return $taken
}

# ----------------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------------

# A region: rows stacked from y0 upwards inside one tap ring.
# Each entry is {kind w l nf pattern nets slots gate_top gate_bottom}.
# Returns the tracks, the ring's centre-line box and its half width.
proc region {y0 dummy rows diff contact} {
    set width 0
    foreach entry $rows {
        lassign $entry kind w l nf pattern
        set rw [row_width $l $nf [llength $pattern]]
        if {$rw > $width} {set width $rw}
    }
    set half [expr {$width / 2.0 + $::ring_clear}]
    set ring_x [ongrid [expr {$half + $::ring_cont / 2.0 + 0.07}]]

    set y [expr {$y0 + $::ring_clear + $::ring_cont}]
    set tracks {}
    foreach entry $rows {
        lassign $entry kind w l nf pattern nets slots gate_top gate_bottom
        set y [expr {$y + $w / 2.0 + $::poly_end}]
        set y [ongrid $y]
        lappend tracks {*}[row $kind $y $w $l $nf $pattern $nets $dummy $slots \
            $gate_top $gate_bottom $ring_x]
        set y [expr {$y + $w / 2.0 + $::poly_end + $::row_gap}]
    }
    set y1 [ongrid [expr {$y - $::row_gap + $::ring_clear + $::ring_cont / 2.0 + 0.07}]]
    set yb [ongrid [expr {$y0 + $::ring_cont / 2.0 + 0.07}]]
    ring [expr {-$ring_x}] $yb $ring_x $y1 $diff $contact
    return [list $tracks [list [expr {-$ring_x}] $yb $ring_x $y1] $ring_x]
}

proc heights {tracks net} {
    set out {}
    foreach {name y} $tracks {
        if {$name eq $net} {lappend out $y}
    }
    return $out
}

# Vertical Metal3 over every track of a net between its own two ends.
proc join_net {x net tracks {low ""} {high ""}} {
    set ys [lsort -real [heights $tracks $net]]
    if {$ys eq ""} {
        error "net $net has no track"
    }
    if {$low eq ""} {set low [lindex $ys 0]}
    if {$high eq ""} {set high [lindex $ys end]}
    trunk $x [expr {$low - 0.15}] [expr {$high + 0.15}]
    foreach y $ys {
        via2 $x $y
    }
}

proc repeat {letter count} {
    return [lrepeat $count $letter]
}

# One row of a cross-quad pair between its end dummies: a quarter of the
# units of one side at each end and half of the other side's in the middle.
# The second row swaps the sides, so each side's centroid is the row centre.
proc cross_quad_row {units outer inner} {
    set quarter [expr {$units / 4}]
    return [list X {*}[repeat $outer $quarter] {*}[repeat $inner [expr {2 * $quarter}]] \
        {*}[repeat $outer $quarter] X]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

open_cell casrail_input

# cross-quad rows, A B B A over B A A B
foreach units [list $npair_units $ppair_units] {
    if {$units % 4} {
        error "a cross-quad needs a multiple of 4 units, not $units"
    }
}
set npair_row1 [cross_quad_row $npair_units A B]
set npair_row2 [cross_quad_row $npair_units B A]
set ppair_row1 [cross_quad_row $ppair_units A B]
set ppair_row2 [cross_quad_row $ppair_units B A]

# NMOS, bottom to top: N tail, N pair, low switch, NMOS mirror
set nmos_rows [list \
    [list nmos $ntail_w $ntail_l $ntail_nf [list X {*}[repeat T $ntail_units] X] \
        {T {ntail nb vss}} {ntail vss} nb ""] \
    [list nmos $npair_w $npair_l $npair_nf $npair_row1 \
        {A {dn_p inp ntail} B {dn_m inn ntail}} {vss dn_p dn_m ntail} inp inn] \
    [list nmos $npair_w $npair_l $npair_nf $npair_row2 \
        {A {dn_p inp ntail} B {dn_m inn ntail}} {vss dn_m dn_p ntail} inn inp] \
    [list nmos $swn_w $swn_l $swn_nf [list X {*}[repeat S $swn_units] X] \
        {S {mp swn ntail}} {mp ntail vss} swn ""] \
    [list nmos $nmir_w $nmir_l $nmir_nf [list X {*}$nmir_units X] \
        {A {mn mn vss} B {ntail mn vss}} {mn ntail vss} mn ""] \
]

# ptail well, bottom to top: high switch, P pair. The upper ptail track of
# each pair row only shields the drain track below it and is tied at the ring.
set ptail_rows [list \
    [list pmos $swp_w $swp_l $swp_nf [list X {*}[repeat S $swp_units] X] \
        {S {mn swp ptail}} {mn ptail} swp ""] \
    [list pmos $ppair_w $ppair_l $ppair_nf $ppair_row1 \
        {A {dp_p inp ptail} B {dp_m inn ptail}} {ptail dp_p dp_m ptail} inp inn] \
    [list pmos $ppair_w $ppair_l $ppair_nf $ppair_row2 \
        {A {dp_p inp ptail} B {dp_m inn ptail}} {ptail dp_m dp_p ptail} inn inp] \
]

# vdd well, bottom to top: PMOS mirror, P tail
set vdd_rows [list \
    [list pmos $pmir_w $pmir_l $pmir_nf [list X {*}$pmir_units X] \
        {A {mp mp vdd} B {ptail mp vdd}} {mp ptail vdd} mp ""] \
    [list pmos $ptail_w $ptail_l $ptail_nf [list X {*}[repeat T $ptail_units] X] \
        {T {ptail pb vdd}} {ptail vdd} pb ""] \
]

# regions
set edge [expr {$ring_cont / 2.0 + 0.07 + $well_over}]
lassign [region 0 vss $nmos_rows hvpsd hvpsc] nmos_tracks nmos_box nmos_half
set y [expr {[lindex $nmos_box 3] + $ring_cont / 2.0 + 0.07 + $region_gap + $well_over}]
lassign [region $y ptail $ptail_rows hvnsd hvnsc] ptail_tracks ptail_box ptail_half
set y [expr {[lindex $ptail_box 3] + 2 * $edge + $well_gap - $ring_cont / 2.0 - 0.07}]
lassign [region $y vdd $vdd_rows hvnsd hvnsc] vdd_tracks vdd_box vdd_half

foreach name {ptail vdd} {
    lassign [set ${name}_box] x0 y0 x1 y1
    set well_w [expr {$x1 - $x0 + 2 * $edge}]
    set well_h [expr {$y1 - $y0 + 2 * $edge}]
    rect nwell [expr {$x0 - $edge}] [expr {$y0 - $edge}] [expr {$x1 + $edge}] [expr {$y1 + $edge}]
    puts [format "casrail_input: %s well %.2f um by %.2f um, %.1f um2, %.1f um around" \
        $name $well_w $well_h [expr {$well_w * $well_h}] [expr {2 * ($well_w + $well_h)}]]
}

# the tracks reach every column, so the columns must clear the rings
set narrowest [tcl::mathfunc::min $nmos_half $ptail_half $vdd_half]
if {$reach > $narrowest - $ring_clear} {
    error "Metal3 columns reach $reach um, beyond the narrowest region"
}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

set tracks [concat $nmos_tracks $ptail_tracks $vdd_tracks]

# drains as mirror images, each pair over the same span
set dn [concat [heights $nmos_tracks dn_p] [heights $nmos_tracks dn_m]]
set dn_low [tcl::mathfunc::min {*}$dn]
set dn_high [tcl::mathfunc::max {*}$dn]
join_net -$drain_x dn_p $nmos_tracks $dn_low $dn_high
join_net  $drain_x dn_m $nmos_tracks $dn_low $dn_high
set dp [concat [heights $ptail_tracks dp_p] [heights $ptail_tracks dp_m]]
set dp_low [tcl::mathfunc::min {*}$dp]
set dp_high [tcl::mathfunc::max {*}$dp]
join_net -$drain_x dp_p $ptail_tracks $dp_low $dp_high
join_net  $drain_x dp_m $ptail_tracks $dp_low $dp_high

set in [concat [heights $tracks inp] [heights $tracks inn]]
set in_low [tcl::mathfunc::min {*}$in]
set in_high [tcl::mathfunc::max {*}$in]
join_net -$input_x inp $tracks $in_low $in_high
join_net  $input_x inn $tracks $in_low $in_high

join_net -$tail_x ntail $nmos_tracks
join_net  $tail_x ntail $nmos_tracks
join_net -$tail_x ptail [concat $ptail_tracks $vdd_tracks]
join_net  $tail_x ptail [concat $ptail_tracks $vdd_tracks]
join_net -$mirror_x mp $tracks
join_net  $mirror_x mn $tracks

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

label_at inp  m3 -$input_x [lindex [lsort -real [heights $tracks inp]] 0] 1
label_at inn  m3  $input_x [lindex [lsort -real [heights $tracks inn]] 0] 2
label_at nb   m2  0   [lindex [heights $nmos_tracks nb] 0] 3
label_at pb   m2  0   [lindex [heights $vdd_tracks pb] 0] 4
label_at swn  m2  0   [lindex [heights $nmos_tracks swn] 0] 5
label_at swp  m2  0   [lindex [heights $ptail_tracks swp] 0] 6
label_at dn_p m3 -$drain_x [lindex [heights $nmos_tracks dn_p] 0] 7
label_at dn_m m3  $drain_x [lindex [heights $nmos_tracks dn_m] 0] 8
label_at dp_p m3 -$drain_x [lindex [heights $ptail_tracks dp_p] 0] 9
label_at dp_m m3  $drain_x [lindex [heights $ptail_tracks dp_m] 0] 10
label_at vdd  m1 [lindex $vdd_box 0] [expr {([lindex $vdd_box 1] + [lindex $vdd_box 3]) / 2.0}] 11
label_at vss  m1 [lindex $nmos_box 0] [expr {([lindex $nmos_box 1] + [lindex $nmos_box 3]) / 2.0}] 12
label_at ptail m1 [lindex $ptail_box 0] [expr {([lindex $ptail_box 1] + [lindex $ptail_box 3]) / 2.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell
