# ----------------------------------------------------------------------------
# casrail_rows.tcl  Device rows around a Metal3 routing channel
# ----------------------------------------------------------------------------

# The sourcing script sets n_below, rail_nets, shared_nets, blocked_m4 and
# entries before it places a device.

# ----------------------------------------------------------------------------
# Vias and wires
# ----------------------------------------------------------------------------

proc cut {layer x y} {
    set h $::via_half
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal1 to Metal4 at one point. The Metal2 and Metal3 pads are long enough
# for the minimum area of each.
proc stack {x y} {
    via1 $x $y horz
    set w [expr {$::wire_w / 2.0}]
    set h [expr {$::pad_long / 2.0}]
    rect m2 [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    cut via2 $x $y
    rect m3 [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    cut via3 $x $y
}

proc column {layer x y0 y1} {
    set w [expr {$::wire_w / 2.0}]
    set end [expr {$::via_half + 0.045}]
    rect $layer [expr {$x - $w}] [expr {min($y0, $y1) - $end}] [expr {$x + $w}] \
        [expr {max($y0, $y1) + $end}]
}

proc strap {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

# Tap strip, Metal1 on top
proc strip {x0 x1 y diff contact} {
    set c $::ring_cont
    foreach {layer grow} [list $diff [expr {$c / 2.0 + 0.07}] $contact [expr {$c / 2.0}] \
            m1 [expr {$c / 2.0 + 0.05}]] {
        rect $layer [expr {$x0 - $grow}] [expr {$y - $grow}] [expr {$x1 + $grow}] [expr {$y + $grow}]
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# One device cell a size and side. With the gate contact on one side only
# the generator centres the drawing, not the diffusion, so the offset of the
# diffusion is measured once.
proc device_cell {kind w l nf side} {
    set name [string map {. p} "${::cell}_${kind}_w${w}_l${l}_nf${nf}_$side"]
    if {![dict exists $::drawn $name]} {
        generate $name $kind $w $l $nf [expr {$side eq "t"}] [expr {$side eq "b"}]
        select top cell
        select area hv[string index $kind 0]diff
        lassign [select bbox] x0 y0 x1 y1
        select clear
        dict set ::diffusion_centre $name [expr {($y0 + $y1) * 0.0025}]
        load $::cell
        dict set ::drawn $name 1
    }
    return $name
}

# A device with its diffusion centred at (x, y), gate contacts on side t or b
proc device {kind x y w l nf side} {
    set name [device_cell $kind $w $l $nf $side]
    box values 0 0 0 0
    getcell $name child 0 0 parent [ongrid $x]um [ongrid [expr {$y - [dict get $::diffusion_centre $name]}]]um
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Each row has its gate contacts on the channel side only, so the far side
# is free for the supply stripes. Every height in a row is taken from the
# diffusion edge on the channel side.
proc row_sign {row} {
    return [expr {($row eq "n") == $::n_below ? -1 : 1}]
}

proc row_edge {row} {
    return [expr {$row eq "n" ? $::n_edge : $::p_edge}]
}

proc clear_x {row x l nf} {
    if {$row ne "n"} {
        return 1
    }
    set xs [concat [fingers $x $l $nf] [dict keys [stripes $x $l $nf a b]]]
    foreach u $xs {
        foreach blocked $::blocked_m4 {
            if {abs($u - $blocked) < $::column_clear + 0.1} {
                return 0
            }
        }
    }
    return 1
}

# A device at the row's cursor. Every gate and every stripe off the row's
# rail nets gets a terminal in the channel, and so do the shared nets.
proc place {row name kind total l nf drain gate source} {
    set w [expr {$total / double($nf)}]
    set width [unit_width $l $nf]
    set x [ongrid [expr {$::cursor($row) + $width / 2.0}]]
    for {set k 0} {$k < 40 && ![clear_x $row $x $l $nf]} {incr k} {
        set x [ongrid [expr {$x + 0.1}]]
    }
    set ::cursor($row) [expr {$x + $width / 2.0 + $::device_gap}]
    lappend ::devices [list $row $name $kind $x $w $l $nf $drain $gate $source]
    set ::far($row) [expr {max($::far($row), $w)}]

    set sign [row_sign $row]
    foreach fx [fingers $x $l $nf] {
        lappend ::terminals [list $gate $row $fx [expr {-$sign * $::pc_offset}]]
    }
    set y [expr {$w >= 1 ? $sign * $::sd_inset : $sign * ($w + $::sd_outside)}]
    foreach {sx net} [stripes $x $l $nf $drain $source] {
        if {$net ni $::rail_nets($row) || $net in $::shared_nets} {
            lappend ::terminals [list $net $row $sx $y]
        }
    }
}

proc skip {row dx} {
    set ::cursor($row) [expr {$::cursor($row) + $dx}]
}

# A column from outside the rows: net, layer, x and the far end's height
proc entry {net layer x y} {
    lappend ::entries [list $net $layer $x $y]
}

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

# Each net takes one Metal3 track, shared along the channel by nets whose
# spans keep clear of each other. NMOS terminals rise on Metal4 and PMOS
# terminals drop on Metal2, so the two sides never meet. The nets in
# reserved take the lowest tracks in their order over one common span, and
# no other net is given any of the lowest kept tracks.
proc assign_tracks {{points {}} {reserved {}} {kept 0}} {
    set spans {}
    set xs {}
    foreach terminal $::terminals {
        lappend xs [lindex $terminal 0] [lindex $terminal 2]
    }
    foreach entry $::entries {
        lappend xs [lindex $entry 0] [lindex $entry 2]
    }
    foreach {net x} [concat $xs $points] {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    set ends [lrepeat $kept 1e9]
    foreach entry $order {
        set net [lindex $entry 0]
        if {$net in $reserved} {
            set x0 [tcl::mathfunc::min {*}[lmap other $reserved {lindex [dict get $spans $other] 0}]]
            set x1 [tcl::mathfunc::max {*}[lmap other $reserved {lindex [dict get $spans $other] 1}]]
            dict set ::tracks $net [list [lsearch $reserved $net] [expr {$x0 - $::track_end}] \
                [expr {$x1 + $::track_end}]]
            continue
        }
        lassign [dict get $spans $net] x0 x1
        set x0 [expr {$x0 - $::track_end}]
        set x1 [expr {max($x1 + $::track_end, $x0 + 1.0)}]
        set track -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + $::track_space <= $x0} {
                set track $k
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $x1
        } else {
            lset ends $track $x1
        }
        dict set ::tracks $net [list $track $x0 $x1]
    }
    return [llength $ends]
}

proc track_y {net} {
    return [expr {$::track0 + [lindex [dict get $::tracks $net] 0] * $::track_pitch}]
}

proc track_span {net} {
    return [lrange [dict get $::tracks $net] 1 2]
}

proc draw_tracks {} {
    set w [expr {$::wire_w / 2.0}]
    dict for {net entry} $::tracks {
        lassign $entry track x0 x1
        set y [track_y $net]
        rect m3 $x0 [expr {$y - $w}] $x1 [expr {$y + $w}]
    }
}

proc terminal_y {row offset} {
    if {$offset eq "rail"} {
        return [dict get $::rail_y $row]
    }
    return [expr {[row_edge $row] + $offset}]
}

# Every vertical run on Metal2 and Metal4, {net layer x y0 y1}. Stops on two
# nets that would touch.
proc vertical_runs {} {
    set runs {}
    foreach terminal $::terminals {
        lassign $terminal net row x offset
        set layer [expr {$row eq "n" ? "m4" : "m2"}]
        set y [terminal_y $row $offset]
        lappend runs [list $net $layer $x $y [track_y $net]]
    }
    foreach entry $::entries {
        lassign $entry net layer x y
        lappend runs [list $net $layer $x $y [track_y $net]]
    }
    for {set i 0} {$i < [llength $runs]} {incr i} {
        lassign [lindex $runs $i] net layer x a0 a1
        foreach other [lrange $runs [expr {$i + 1}] end] {
            lassign $other other_net other_layer u b0 b1
            if {$net eq $other_net || $layer ne $other_layer || abs($x - $u) >= $::column_clear} {
                continue
            }
            if {min($a0, $a1) < max($b0, $b1) + 0.5 && min($b0, $b1) < max($a0, $a1) + 0.5} {
                error "$layer runs of $net and $other_net meet at x=$x and x=$u"
            }
        }
    }
    return $runs
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc draw_devices {} {
    foreach device $::devices {
        lassign $device row name kind x w l nf drain gate source
        set sign [row_sign $row]
        set side [expr {$sign < 0 ? "t" : "b"}]
        device $kind $x [expr {[row_edge $row] + $sign * $w / 2.0}] $w $l $nf $side

        # gate contact Metal1 under 0.61 um is below the minimum area (M1.d)
        if {$l < 0.61} {
            set half [expr {max($l / 2.0 - 0.02, 0.145)}]
            set gy [expr {[row_edge $row] - $sign * $::pc_offset}]
            foreach fx [fingers $x $l $nf] {
                rect m1 [expr {$fx - $half}] [expr {$gy - 0.105}] [expr {$fx + $half}] [expr {$gy + 0.105}]
            }
        }

        # stripes to the rail, and those of narrow devices to vias outside
        # the diffusion
        set mid [expr {[row_edge $row] + $sign * $w / 2.0}]
        set tip [expr {[row_edge $row] + $sign * ($w + $::sd_outside)}]
        set rail [dict get $::rail_y $row]
        foreach {sx net} [stripes $x $l $nf $drain $source] {
            if {$net in $::rail_nets($row)} {
                strap $sx $mid $rail
            }
            if {$w < 1 && ($net ni $::rail_nets($row) || $net in $::shared_nets)} {
                strap $sx $mid $tip
            }
        }
    }
}

proc draw_runs {runs} {
    foreach run $runs {
        lassign $run net layer x y ty
        if {$layer eq "m4"} {
            column m4 $x $y $ty
            cut via3 $x $ty
        } else {
            column m2 $x $y $ty
            cut via2 $x $ty
        }
    }
    foreach terminal $::terminals {
        lassign $terminal net row x offset
        set y [terminal_y $row $offset]
        if {$row eq "n"} {
            stack $x $y
        } else {
            via1 $x $y horz
        }
    }
}
