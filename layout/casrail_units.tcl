# ----------------------------------------------------------------------------
# casrail_units.tcl  Unit, via and label procedures of the layouts
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Widths, um
# ----------------------------------------------------------------------------

set unit_gap     0.40
set track_w      0.29
set trunk_w      0.29
set ring_cont    0.30

# generator geometry, from the kit's rule set
set rules        $sg13g2::ruleset
set sd_offset    [dict get $rules gate_to_diffcont]
set pc_offset    [dict get $rules gate_to_polycont]
set diff_end     [expr {$sd_offset + [dict get $rules contact_size] / 2.0 + [dict get $rules diff_surround]}]
set poly_end     [expr {$pc_offset + [dict get $rules contact_size] / 2.0 + [dict get $rules poly_surround]}]

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

# The kit's via procedures read the box in internal units.
proc open_cell {name} {
    drc off
    random seed 1
    set ::cell $name
    set ::drawn {}
    load $name
    snap internal
    units internal
}

proc write_cell {} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts [format "%s: %.2f um by %.2f um" $::cell [expr {($x1 - $x0) * 0.005}] \
        [expr {($y1 - $y0) * 0.005}]]
    file mkdir build/layout
    gds write build/layout/$::cell.gds
    quit -noprompt
}

# ----------------------------------------------------------------------------
# Shapes and vias
# ----------------------------------------------------------------------------

proc ongrid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc setbox {x0 y0 x1 y1} {
    box values [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc via1 {x y dir} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    sg13g2::via1_draw $dir
}

proc via2 {x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    sg13g2::via2_draw
}

proc track {x0 x1 y} {
    set h [expr {$::track_w / 2.0}]
    rect m2 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc trunk {x y0 y1} {
    set h [expr {$::trunk_w / 2.0}]
    rect m3 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# Tap ring of contact strips around a box, Metal1 on top.
proc ring {x0 y0 x1 y1 diff contact} {
    set c $::ring_cont
    set d [expr {$c / 2.0 + 0.07}]
    set m [expr {$c / 2.0 + 0.05}]
    foreach {layer grow} [list $diff $d $contact [expr {$c / 2.0}] m1 $m] {
        rect $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y0 + $grow}]
        rect $layer [expr {$x0 - $grow}] [expr {$y1 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
        rect $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x0 + $grow}] [expr {$y1 + $grow}]
        rect $layer [expr {$x1 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

proc unit_width {l nf} {
    return [expr {$nf * $l + ($nf - 1) * 2 * $::sd_offset + 2 * $::diff_end}]
}

proc row_width {l nf count} {
    return [expr {$count * [unit_width $l $nf] + ($count - 1) * $::unit_gap}]
}

# The kit's generator draws at the origin of the cell being edited, so each
# size is drawn once in a cell of its own and placed as an instance. The new
# cell is left open for the caller to measure.
proc generate {name kind w l nf topc botc} {
    set p [sg13g2::sg13_hv_${kind}_defaults]
    foreach {key value} [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 doports 0 \
            guard 0 topc $topc botc $botc] {
        dict set p $key $value
    }
    load $name
    box values 0 0 0 0
    sg13g2::sg13_hv_${kind}_draw $p
}

# One unit centred at (x, y)
proc draw_unit {kind x y w l nf} {
    set name [string map {. p} "casrail_${kind}_w${w}_l${l}_nf${nf}"]
    if {![dict exists $::drawn $name]} {
        generate $name $kind $w $l $nf 1 1
        load $::cell
        dict set ::drawn $name 1
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# Contact stripes of one unit: {x net}, drains on even stripes.
proc stripes {x l nf drain source} {
    set step [expr {$l + 2 * $::sd_offset}]
    set first [expr {$x - $nf * $step / 2.0}]
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend out [expr {$first + $k * $step}] [expr {$k % 2 ? $source : $drain}]
    }
    return $out
}

proc fingers {x l nf} {
    set step [expr {$l + 2 * $::sd_offset}]
    set out {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend out [expr {$x + ($k - ($nf - 1) / 2.0) * $step}]
    }
    return $out
}

# The generator's gate contact Metal1 on a gate under 0.61 um is below the
# minimum area (M1.d), so both contacts of every finger get a taller pad.
proc gate_pads {x y w l nf} {
    if {$l >= 0.61} return
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    foreach fx [fingers $x $l $nf] {
        foreach gy [list [expr {$y + $w / 2.0 + $::pc_offset}] [expr {$y - $w / 2.0 - $::pc_offset}]] {
            rect m1 [expr {$fx - $half}] [expr {$gy - 0.105}] [expr {$fx + $half}] [expr {$gy + 0.105}]
        }
    }
}

# Dummy: gate, drain and source joined in Metal1 above the diffusion.
proc tie_dummy {x y w l nf} {
    set top [expr {$y + $w / 2.0 + $::pc_offset}]
    set list [stripes $x $l $nf - -]
    set x0 [lindex $list 0]
    set x1 [lindex $list end-1]
    rect m1 [expr {$x0 - 0.13}] [expr {$top - 0.08}] [expr {$x1 + 0.13}] [expr {$top + 0.08}]
    foreach {sx net} $list {
        rect m1 [expr {$sx - 0.13}] [expr {$y + $w / 2.0 - 0.2}] [expr {$sx + 0.13}] [expr {$top + 0.08}]
    }
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

# A label with a port number becomes a port of the cell.
proc label_at {name layer x y {port ""}} {
    setbox [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    if {$port ne ""} {
        select area label
        port make $port
        port $name class inout
    }
}
