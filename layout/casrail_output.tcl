# ----------------------------------------------------------------------------
# casrail_output.tcl  Layout of the class-AB output stage
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] casrail_units.tcl]

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# output units in um, with one dummy more at each row end
set pmos_w       6
set nmos_w       3
set unit_l       0.5
set units        30

# Miller capacitors and nulling resistors, um
set cap_side     20.8
set res_w        1
set res_l        60

# ----------------------------------------------------------------------------
# Current
# ----------------------------------------------------------------------------

# The follower sinks 46.3 mA with its input at vss and its output held at
# vdd (ff, 3.6 V, 105 C, swing bench at that crossing), more than it sources.
# The out bus and both rails are two metals stacked, each good for 2 mA/um,
# and a cut of any via level passes 0.4 mA (SG13G2 Process Specification,
# section 2.15, limits at 105 C). Each strap carries the current of two units.
set short_ma     46.3
set metal_ma     2.0
set via_ma       0.4

# ----------------------------------------------------------------------------
# Spacings, um
# ----------------------------------------------------------------------------

set bus_w        [expr {ceil($short_ma / (2 * $metal_ma))}]
set rail_w       $bus_w
set strap_w      1.20
set strap_trim   0.14
set bus_clear    0.25
set ring_clear   0.60
set well_over    0.62
set res_clear    1.00
set cap_slot     22.00
set cap_gap      0.60
set drop_clear   0.60
set pad          0.48
set tab_w        1.00
set link_w       2.14
set tap_step     6.00

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# One cut a level, with pads on the metals in between
proc stack {x y from to} {
    set levels {m1 m2 m3 m4 m5}
    set low [lsearch $levels $from]
    set high [lsearch $levels $to]
    for {set k $low} {$k < $high} {incr k} {
        if {$k > $low} {
            square [lindex $levels $k] $x $y $::pad
        }
        square via[expr {$k + 1}] $x $y 0.2
    }
}

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

# Drawn once each, like the units, and placed by their centre.
proc kit_cell {name draw parameters x y {turn 0}} {
    if {![dict exists $::drawn $name]} {
        load $name
        box values 0 0 0 0
        sg13g2::$draw $parameters
        load $::cell
        dict set ::drawn $name 1
    }
    box values 0 0 0 0
    getcell $name $turn child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# rsil along x, heads at x -+ (res_l / 2 + 0.2)
proc resistor {x y} {
    set p [sg13g2::rsil_defaults]
    dict set p w $::res_w
    dict set p l $::res_l
    dict set p bar 0
    dict set p guard 0
    dict set p doports 0
    kit_cell [string map {. p} "casrail_rsil_w${::res_w}_l${::res_l}"] rsil_draw $p $x $y 90
}

proc capacitor {x y} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $::cap_side
    dict set p l $::cap_side
    dict set p doports 0
    kit_cell [string map {. p} "casrail_cmim_$::cap_side"] cap_cmim_draw $p $x $y
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Units between two dummies, sources facing sources and drains facing drains.
# Each facing pair shares one strap of Metal2 and Metal3: a drain strap runs
# on to the bus, a source strap is cut up to the rail in Metal4. side is +1
# when the bus lies below the row. Returns the height of the gate track away
# from the bus.
proc output_row {kind y w side} {
    global unit_l pitch count row_end strap_w strap_trim

    set inner [expr {$w / 2.0 - $strap_trim}]
    set reach [expr {$inner - 0.05}]
    set gate [expr {$y + $side * ($w / 2.0 + $::pc_offset)}]
    set back [expr {2 * $y - $gate}]
    set bus_edge [expr {$y - $side * ($w / 2.0 + $::poly_end + $::bus_clear)}]
    set offset [expr {$pitch / 2.0 - $::sd_offset - $unit_l / 2.0}]

    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i * $pitch}]
        draw_unit $kind $x $y $w $unit_l 1
        if {$i == 0 || $i == $count - 1} {
            tie_dummy $x $y $w $unit_l 1
        }
    }

    # straps, drains at odd gaps
    for {set k 0} {$k < $count - 1} {incr k} {
        set x [expr {($k + 0.5) * $pitch}]
        set x0 [expr {$x - $strap_w / 2.0}]
        set x1 [expr {$x + $strap_w / 2.0}]
        foreach sx [list [expr {$x - $offset}] [expr {$x + $offset}]] {
            rect via1 [expr {$sx - 0.1}] [expr {$y - $reach}] [expr {$sx + 0.1}] [expr {$y + $reach}]
        }
        if {$k % 2} {
            set y0 [expr {min($y - $inner, $bus_edge)}]
            set y1 [expr {max($y + $inner, $bus_edge)}]
            set cuts {via2}
        } else {
            set y0 [expr {$y - $inner}]
            set y1 [expr {$y + $inner}]
            set cuts {via2 via3}
        }
        foreach layer {m2 m3} {
            rect $layer $x0 $y0 $x1 $y1
        }
        foreach cut $cuts {
            rect $cut [expr {$x0 + 0.05}] [expr {$y - $reach}] [expr {$x1 - 0.05}] [expr {$y + $reach}]
        }
    }

    # A lone poly contact pad is below the Metal1 minimum area (M1.d), so
    # the gates are joined on both sides and each dummy's free pad is grown.
    set first [expr {$pitch - 0.23}]
    set last [expr {($count - 2) * $pitch + 0.23}]
    foreach track [list $gate $back] {
        rect m1 $first [expr {$track - 0.08}] $last [expr {$track + 0.08}]
    }
    set free [expr {$side > 0 ? $back : $gate}]
    foreach x [list 0 $row_end] {
        rect m1 [expr {$x - 0.23}] [expr {$free - 0.1}] [expr {$x + 0.23}] [expr {$free + 0.1}]
    }
    return $gate
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

open_cell casrail_output

set pitch        [expr {[unit_width $unit_l 1] + $unit_gap}]
set count        [expr {$units + 2}]
set row_end      [expr {($count - 1) * $pitch}]

# strap and stripe cuts against the current of two units
set pair_ma [expr {2.0 * $short_ma / $units}]
if {2 * $metal_ma * $strap_w < $pair_ma} {
    error "a strap of $strap_w um carries less than $pair_ma mA"
}
set stripe_cuts [expr {int(($nmos_w - 2 * $strap_trim - 0.11 + 0.22) / 0.41)}]
if {2 * $stripe_cuts * $via_ma < $pair_ma} {
    error "two stripes of $stripe_cuts cuts pass less than $pair_ma mA"
}
if {$cap_side + 1.2 > $cap_slot} {
    error "a capacitor of $cap_side um does not fit its slot of $cap_slot um"
}

# heights, NMOS row at 0 with the bus above it
set nmos_y       0
set bus_y0       [expr {$nmos_w / 2.0 + $poly_end + $bus_clear}]
set bus_y1       [expr {$bus_y0 + $bus_w}]
set pmos_y       [ongrid [expr {$bus_y1 + $pmos_w / 2.0 + $poly_end + $bus_clear}]]

# rings and well
set ring_out     [expr {$ring_cont / 2.0 + 0.07}]
set ring_x0      [expr {-[unit_width $unit_l 1] / 2.0 - $ring_clear - $ring_out}]
set ring_x1      [expr {$row_end - $ring_x0}]
set nring_half   [expr {$nmos_w / 2.0 + $poly_end + $ring_clear + $ring_out}]
set pring_half   [expr {$pmos_w / 2.0 + $poly_end + $ring_clear + $ring_out}]
set well_edge    [expr {$ring_out + $well_over}]
set well_x0      [expr {$ring_x0 - $well_edge}]
set well_x1      [expr {$ring_x1 + $well_edge}]
set well_y0      [expr {$pmos_y - $pring_half - $well_edge}]
set well_y1      [expr {$pmos_y + $pring_half + $well_edge}]

# rails, vdd from the well's top edge and vss from the NMOS ring's taps
set vdd_y1       $well_y1
set vdd_y0       [expr {$vdd_y1 - $rail_w}]
set vss_y0       [expr {$nmos_y - $nring_half - $pad / 2.0 - 0.1}]
set vss_y1       [expr {$vss_y0 + $rail_w}]

# resistors outside the rows, capacitors in slots right of the rows
set rzp_y        [expr {$well_y1 + $res_clear + $res_w / 2.0}]
set rzn_y        [expr {$nmos_y - $nring_half - $ring_out - $res_clear - $res_w / 2.0}]
set cap_y        [expr {($rzp_y + $rzn_y) / 2.0}]
set drop_x       [expr {$well_x1 + $drop_clear + 0.85}]
set drop_y       [expr {($bus_y0 + $bus_y1) / 2.0}]
set cmp_x        [expr {$drop_x + 0.85 + $cap_gap + $cap_slot / 2.0}]
set cmn_x        [expr {$cmp_x + $cap_slot + $cap_gap}]
set heads        [expr {$res_l + 0.4}]
set gp_x         [expr {$cmp_x - $heads}]
set gn_x         [expr {$cmn_x - $heads}]

# ----------------------------------------------------------------------------
# Output rows
# ----------------------------------------------------------------------------

set pgate [output_row pmos $pmos_y $pmos_w 1]
set ngate [output_row nmos $nmos_y $nmos_w -1]

ring $ring_x0 [expr {$pmos_y - $pring_half}] $ring_x1 [expr {$pmos_y + $pring_half}] hvnsd hvnsc
ring $ring_x0 [expr {$nmos_y - $nring_half}] $ring_x1 [expr {$nmos_y + $nring_half}] hvpsd hvpsc
rect nwell $well_x0 $well_y0 $well_x1 $well_y1

# ----------------------------------------------------------------------------
# Bus and rails
# ----------------------------------------------------------------------------

set bus_x0 [expr {1.5 * $pitch - $strap_w / 2.0}]
foreach layer {m2 m3} {
    rect $layer $bus_x0 $bus_y0 [expr {$drop_x + 0.6}] $bus_y1
}
rect via2 [expr {$bus_x0 + 0.05}] [expr {$bus_y0 + 0.05}] [expr {$ring_x1 - 0.05}] [expr {$bus_y1 - 0.05}]

foreach {y0 y1} [list $vdd_y0 $vdd_y1 $vss_y0 $vss_y1] {
    foreach layer {m4 m5} {
        rect $layer $well_x0 $y0 $well_x1 $y1
    }
    rect via4 [expr {$well_x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$well_x1 - 0.05}] [expr {$y1 - 0.05}]
}

# ring taps, clear of the gate jogs
for {set x [expr {$ring_x0 + 3.0}]} {$x < $ring_x1 - 1.0} {set x [expr {$x + $tap_step}]} {
    if {abs($x - $gp_x) > 1.0} {
        stack $x [expr {$pmos_y + $pring_half}] m1 m4
    }
    if {abs($x - $gn_x) > 1.0} {
        stack $x [expr {$nmos_y - $nring_half}] m1 m4
    }
}

# ----------------------------------------------------------------------------
# Miller network
# ----------------------------------------------------------------------------

resistor [expr {($gp_x + $cmp_x) / 2.0}] $rzp_y
resistor [expr {($gn_x + $cmn_x) / 2.0}] $rzn_y
capacitor $cmp_x $cap_y
capacitor $cmn_x $cap_y

# gate jogs to the resistor heads
via1 $gp_x $pgate horz
rect m2 [expr {$gp_x - 0.145}] [expr {$pgate - 0.145}] [expr {$gp_x + 0.145}] $rzp_y
via1 $gn_x $ngate horz
rect m2 [expr {$gn_x - 0.145}] $rzn_y [expr {$gn_x + 0.145}] [expr {$ngate + 0.145}]

# bottom plates to the other heads
set plate [expr {$cap_side / 2.0 + 0.5}]
stack $cmp_x $rzp_y m2 m5
rect m5 [expr {$cmp_x - $tab_w / 2.0}] [expr {$cap_y + $plate}] \
    [expr {$cmp_x + $tab_w / 2.0}] [expr {$rzp_y + $pad / 2.0}]
stack $cmn_x $rzn_y m2 m5
rect m5 [expr {$cmn_x - $tab_w / 2.0}] [expr {$rzn_y - $pad / 2.0}] \
    [expr {$cmn_x + $tab_w / 2.0}] [expr {$cap_y - $plate}]

# top plates to the bus, through TopVia1 beside the first slot
square via3 $drop_x $drop_y 0.8
square m4 $drop_x $drop_y 1.0
square via4 $drop_x $drop_y 0.8
square m5 $drop_x $drop_y 1.7
square via5 $drop_x $drop_y 1.5
set top [expr {$cap_side / 2.0 - 1.2}]
set h [expr {$link_w / 2.0}]
rect m6 [expr {$drop_x - $h}] [expr {$drop_y - $h}] [expr {$cmp_x - $top}] [expr {$drop_y + $h}]
rect m6 [expr {$cmp_x + $top}] [expr {$drop_y - $h}] [expr {$cmn_x - $top}] [expr {$drop_y + $h}]

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

label_at gp  m2 $gp_x [expr {($pgate + $rzp_y) / 2.0}] 1
label_at gn  m2 $gn_x [expr {($ngate + $rzn_y) / 2.0}] 2
label_at out m3 [expr {$row_end / 2.0}] $drop_y 3
label_at vdd m5 [expr {$row_end / 2.0}] [expr {($vdd_y0 + $vdd_y1) / 2.0}] 4
label_at vss m5 [expr {$row_end / 2.0}] [expr {($vss_y0 + $vss_y1) / 2.0}] 5

write_cell
