# ----------------------------------------------------------------------------
# casrail_shift.tcl  Layout of the core to vdd level shifter
# ----------------------------------------------------------------------------

# Another script places the cell with
#     source layout/casrail_shift.tcl
#     shift_place NAME X Y
# which draws casrail_shift once and places instance NAME with its lower left
# corner at (X, Y) um. The cell is 17.40 um by 10.90 um, and cells placed side
# by side at that pitch join their rails, wells, taps, hold and holdb. Pins,
# in um from the lower left corner:
#
#   in     Metal2, 0.20 wide, x = 2.60,  from y = 0 up to 5.6
#   hold   Metal3, 0.29 high, y = 10.10, whole width
#   holdb  Metal3, 0.29 high, y = 10.60, whole width
#   out    Metal2, 0.20 wide, x = 16.24, from y = 5.0 up to 10.90
#   outb   Metal2, 0.20 wide, x = 6.64,  from y = 5.0 up to 10.90
#   vddd   Metal1, 0.40 high, y = 0.84,  whole width, over its n-tap
#   vss    Metal1, 0.40 high, y = 4.10,  whole width, over its p-tap
#   vdd    Metal1, 0.40 high, y = 10.00, whole width, over its n-tap

if {[info procs open_cell] eq ""} {
    source [file join [file dirname [info script]] casrail_units.tcl]
}

namespace eval shift {
    variable width   17.40
    variable height  10.90

    # columns and the gutters between them
    variable column  {1.4 3.8 6.2 8.6 11.0 13.4 15.8}

    # heights: vddd well, vss tap, NMOS row, vdd well
    variable vddd_y      0.84
    variable vddd_top    3.25
    variable ip_y        2.10
    variable vss_y       4.10
    variable n_bottom    4.90
    variable vdd_bottom  7.55
    variable p_bottom    8.20
    variable vdd_y       10.00

    # Metal3 tracks
    variable in_y        3.60
    variable b_y         9.00
    variable a_y         9.60
    variable hold_y      10.10
    variable holdb_y     10.60
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# One device with its diffusion centred at (x, y) and its gate contacts on one
# side only, so that the other side stays free for the S/D straps. The
# generator centres the diffusion and the contact row together, which puts
# the diffusion 0.095 um off the cell origin.
proc shift::device {kind x y w l nf side} {
    set name [string map {. p} "casrail_shift_${kind}_w${w}_l${l}_nf${nf}_$side"]
    if {![dict exists $::drawn $name]} {
        generate $name $kind $w $l $nf [expr {$side eq "top"}] [expr {$side eq "bottom"}]
        load $::cell
        dict set ::drawn $name 1
    }
    set origin [expr {$side eq "top" ? $y + 0.095 : $y - 0.095}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [ongrid $x]um [ongrid $origin]um
}

proc shift::gate_y {y w side} {
    if {$side eq "top"} {
        return [expr {$y + $w / 2.0 + $::pc_offset}]
    }
    return [expr {$y - $w / 2.0 - $::pc_offset}]
}

# S/D strap from the contact stripe at x to height y
proc shift::strap {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

proc shift::bar {x0 x1 y} {
    rect m1 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.08}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.08}]
}

proc shift::column {x y0 y1} {
    rect m1 [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
}

proc shift::m2 {x0 y0 x1 y1} {
    rect m2 [expr {min($x0, $x1) - 0.1}] [expr {min($y0, $y1) - 0.1}] \
        [expr {max($x0, $x1) + 0.1}] [expr {max($y0, $y1) + 0.1}]
}

# Metal3 track with a cut down to Metal2 at each x
proc shift::m3 {y x0 x1 args} {
    rect m3 $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
    foreach x $args {
        via2 $x $y
    }
}

proc shift::tap {y diff contact} {
    variable width
    set c $::ring_cont
    foreach {layer grow inset} [list $diff [expr {$c / 2.0 + 0.07}] 0.65 $contact [expr {$c / 2.0}] 0.8 \
            m1 [expr {$c / 2.0 + 0.05}] 0] {
        rect $layer $inset [expr {$y - $grow}] [expr {$width - $inset}] [expr {$y + $grow}]
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc shift::draw {} {
    variable width
    variable height
    variable column
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    lassign $column c1 c2 c3 c4 c5 c6 c7

    # S/D stripes, l = 0.5 um at +-0.44 and l = 1 um at +-0.69
    set s 0.44
    set sl 0.69
    set n_small [expr {$n_bottom + 0.25}]
    set n_wide [expr {$n_bottom + 1.0}]
    set p_small [expr {$p_bottom + 0.15}]
    set p_wide [expr {$p_bottom + 0.5}]

    # wells and taps
    rect nwell 0 0 $width $vddd_top
    rect nwell 0 $vdd_bottom $width $height
    tap $vddd_y hvnsd hvnsc
    tap $vss_y hvpsd hvpsc
    tap $vdd_y hvnsd hvnsc

    # input inverter, xip alone in the vddd well below xin
    device pmos $c1 $ip_y 1 0.5 1 top
    device nmos $c1 $n_small 0.5 0.5 1 top
    strap [expr {$c1 - $s}] $ip_y $vddd_y
    strap [expr {$c1 - $s}] $n_small $vss_y

    # latch pull-downs, the cut beside xdna and hold
    device nmos $c2 $n_wide 2 0.5 1 top
    device nmos $c4 $n_small 0.5 0.5 1 top
    device nmos $c5 $n_wide 2 0.5 1 top
    device nmos $c6 $n_wide 2 0.5 2 top
    strap [expr {$c2 - $s}] $n_wide $vss_y
    strap [expr {$c4 + $s}] $n_small $vss_y
    strap [expr {$c6 - 2 * $s}] $n_wide $vss_y
    strap [expr {$c6 + 2 * $s}] $n_wide $vss_y

    # latch pull-ups
    device pmos $c2 $p_small 0.3 1 1 bottom
    device pmos $c5 $p_small 0.3 1 1 bottom
    strap [expr {$c2 - $sl}] $p_small $vdd_y
    strap [expr {$c5 - $sl}] $p_small $vdd_y

    # output drivers, outb in column 3 and out in column 7
    foreach x [list $c3 $c7] {
        device nmos $x $n_small 0.5 0.5 1 top
        device pmos $x $p_wide 1 0.5 1 bottom
        strap [expr {$x - $s}] $n_small $vss_y
        strap [expr {$x - $s}] $p_wide $vdd_y
    }

    # gate contact heights
    set gn_small [gate_y $n_small 0.5 top]
    set gn_wide [gate_y $n_wide 2 top]
    set gp [gate_y $p_bottom 0 bottom]
    set gi [gate_y $ip_y 1 top]

    # in, from the pin up the first gutter, over Metal3 to xdna
    set g1 [expr {$c1 + 1.2}]
    set g4 [expr {$c4 + 1.2}]
    bar $c1 $g1 $gi
    bar $c1 $g1 $gn_small
    via1 $g1 $gi horz
    via1 $g1 $gn_small horz
    m2 $g1 0.1 $g1 $gn_small
    bar $g4 $c5 $gn_wide
    via1 $g4 $gn_wide horz
    m2 $g4 $in_y $g4 $gn_wide
    m3 $in_y $g1 $g4 $g1 $g4

    # inb, xip and xin drains to the gate of xdnb
    set x [expr {$c1 + $s}]
    via1 $x $ip_y vert
    via1 $x $n_small vert
    via1 $x $gn_wide horz
    m2 $x $ip_y $x $gn_wide
    bar $x $c2 $gn_wide

    # b
    set g2 [expr {$c2 + 1.2}]
    set g3 [expr {$c3 + 1.2}]
    set x [expr {$c2 + $s}]
    via1 $x $n_wide vert
    m2 $x $n_wide $g2 $n_wide
    set x [expr {$c2 + $sl}]
    set y [expr {$p_small + 0.2}]
    strap $x $p_small [expr {$y + 0.18}]
    via1 $x $y vert
    m2 $x $y $g2 $y
    set middle [expr {($gn_wide + $n_wide) / 2.0 - 0.3}]
    column $c3 $gn_small $gp
    bar $g2 $c3 $middle
    via1 $g2 $middle horz
    m2 $g2 $n_wide $g2 $b_y
    set x [expr {$c4 - $s}]
    via1 $x $n_small vert
    m2 $x $n_small $g3 $n_small
    m2 $g3 $n_small $g3 $b_y
    bar $g4 $c5 $gp
    via1 $g4 $gp horz
    m2 $g4 $gp $g4 $b_y
    m3 $b_y $g2 $g4 $g2 $g3 $g4

    # na, the source of xdna to the middle stripe of xcut
    set x [expr {$c5 + $s}]
    via1 $x $n_wide vert
    via1 $c6 $n_wide vert
    m2 $x $n_wide $c6 $n_wide

    # a
    set g0 $g1
    set g6 [expr {$c6 + 1.2}]
    set x [expr {$c5 - $s}]
    via1 $x $n_wide vert
    m2 $x $n_wide $x $a_y
    set x [expr {$c5 + $sl}]
    set y [expr {$p_small + 0.2}]
    strap $x $p_small [expr {$y + 0.18}]
    via1 $x $y vert
    m2 $x $y $x $a_y
    bar $g0 $c2 $gp
    via1 $g0 $gp horz
    m2 $g0 $gp $g0 $a_y
    column $c7 $gn_small $gp
    set y [expr {$gn_wide + 0.33}]
    bar $g6 $c7 $y
    via1 $g6 $y horz
    m2 $g6 $y $g6 $a_y
    m3 $a_y $g0 $g6 $g0 [expr {$c5 - $s}] $x $g6

    # outputs up to the top edge
    foreach x [list [expr {$c3 + $s}] [expr {$c7 + $s}]] {
        via1 $x $n_small vert
        via1 $x $p_wide vert
        m2 $x $n_small $x [expr {$height - 0.1}]
    }

    # hold and holdb across the whole cell
    via1 $c4 $gn_small vert
    m2 $c4 $gn_small $c4 $hold_y
    m3 $hold_y 0 $width $c4
    bar [expr {$c6 - $s}] [expr {$c6 + $s}] $gn_wide
    set x [expr {$c6 + $s}]
    via1 $x $gn_wide horz
    m2 $x $gn_wide $x $holdb_y
    m3 $holdb_y 0 $width $x

    # ports in the order of the .subckt line
    label_at in    m2 $g1 0.15 1
    label_at hold  m3 0.2 $hold_y 2
    label_at holdb m3 0.2 $holdb_y 3
    label_at out   m2 [expr {$c7 + $s}] [expr {$height - 0.15}] 4
    label_at outb  m2 [expr {$c3 + $s}] [expr {$height - 0.15}] 5
    label_at vddd  m1 0.2 $vddd_y 6
    label_at vdd   m1 0.2 $vdd_y 7
    label_at vss   m1 0.2 $vss_y 8
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

proc shift_place {name x y} {
    if {![dict exists $::drawn casrail_shift]} {
        set parent $::cell
        set ::cell casrail_shift
        load casrail_shift
        shift::draw
        set ::cell $parent
        load $parent
        dict set ::drawn casrail_shift 1
    }
    box values 0 0 0 0
    getcell casrail_shift child 0 0 parent [ongrid $x]um [ongrid $y]um
    identify $name
}

# ----------------------------------------------------------------------------
# Own cell, when run by Magic rather than sourced
# ----------------------------------------------------------------------------

if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    open_cell casrail_shift
    shift::draw
    write_cell
}
