# ----------------------------------------------------------------------------
# casrail_trim.tcl  Layout of the offset trim DAC and shifters
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] casrail_units.tcl]
source [file join [file dirname [info script]] casrail_shift.tcl]
source [file join [file dirname [info script]] casrail_rows.tcl]

# ----------------------------------------------------------------------------
# Spacings, um
# ----------------------------------------------------------------------------

# unit array
set pitch_x      20.0
set pitch_y      5.5
set columns      9
set rows         11
set unit_w       0.5
set unit_l       18
set half_l       36
set tap_drop     1.3
set first_track  1.0
set bit_step     0.5
set spine_gap    1.0
set spine_pitch  0.6
set array_margin 1.0

# sign switch island and its columns into the channel
set island_x     3.00
set island_inner 1.20
set island_outer 3.00
set island_dac   11.00
set island_half  11.60
set island_sign  12.20
set island_signb 12.80
set island_vdd   13.50
set island_clear 6.60
set halo_clear   12.0

# small devices and channel
set device_gap   0.60
set group_gap    1.20
set wire_w       0.20
set pad_long     0.72
set via_half     0.10
set sd_inset     0.215
set sd_outside   0.35
set track_pitch  0.50
set track_end    0.40
set track_space  0.80
set channel_edge 1.00
set rail_clear   1.60
set well_edge    1.00
set row_x0       16.0
set column_clear 0.41

# shifters, pins from the cell's lower left corner
set shift_x0     14.0
set shift_pins   [dict create in 2.60 outb 6.64 out 16.24]
set hold_dx      10.0
set holdb_dx     11.0

# ----------------------------------------------------------------------------
# Wires and devices
# ----------------------------------------------------------------------------

proc hline {layer x0 x1 y} {
    set w [expr {$::wire_w / 2.0}]
    set end [expr {$::via_half + 0.045}]
    rect $layer [expr {min($x0, $x1) - $end}] [expr {$y - $w}] [expr {max($x0, $x1) + $end}] \
        [expr {$y + $w}]
}

proc bar {x0 x1 y} {
    rect m1 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.08}] [expr {max($x0, $x1) + 0.13}] \
        [expr {$y + 0.08}]
}

proc gate_y {y w side} {
    return [expr {$side eq "t" ? $y + $w / 2.0 + $::pc_offset : $y - $w / 2.0 - $::pc_offset}]
}

# A row's supply carried to the channel, for a gate or source on it
proc tie {row net} {
    set x [ongrid [expr {$::cursor($row) + 0.4}]]
    set ::cursor($row) [expr {$x + 0.4 + $::device_gap}]
    lappend ::terminals [list $net $row $x rail]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

open_cell casrail_trim
set devices    {}
set terminals  {}
set entries    {}
set tracks     [dict create]
set diffusion_centre [dict create]
set blocked_m4 {}
for {set k 0} {$k < 8} {incr k} {
    foreach which {out outb} {
        lappend blocked_m4 [expr {$shift_x0 + $k * $shift::width + [dict get $shift_pins $which]}]
    }
}
lappend blocked_m4 [expr {$shift_x0 + $hold_dx}] [expr {$shift_x0 + $holdb_dx}]
set cursor(n)  $row_x0
set cursor(p)  $row_x0
set far(n)     0
set far(p)     0

# PMOS below the channel and NMOS above it. The NMOS terminals keep clear of
# the shifters' Metal4 columns, which rise through the channel from below.
set n_below      0
set rail_nets(n) {vss}
set rail_nets(p) {vdd}
set shared_nets  {}

# ----------------------------------------------------------------------------
# Placement of the small devices
# ----------------------------------------------------------------------------

# hold detector
# The pull-up's source is on vdd. The diode that once fed it left its
# place empty, so the devices after it keep their positions.
skip p [expr {[unit_width 1 1] + $device_gap}]
place p xhup  pmos 0.3 10  1 hold    vddd   vdd
place p xhkp  pmos 1   0.5 1 holdb   hold   vdd
place n xhdn  nmos 1   0.5 1 hold    vddd   hn
place n xhen  nmos 1   0.5 1 hn      en     vss
place n xhkn  nmos 0.5 0.5 1 holdb   hold   vss
skip n $group_gap
skip p $group_gap

# half-step enable
place p xhep1 pmos 1   0.5 1 he1     calhb  vdd
place p xhep2 pmos 1   0.5 1 halfon  zero   he1
place p xhip  pmos 1   0.5 1 halfoff halfon vdd
place n xhen1 nmos 0.5 0.5 1 halfon  calhb  vss
place n xhen2 nmos 0.5 0.5 1 halfon  zero   vss
place n xhin  nmos 0.5 0.5 1 halfoff halfon vss
skip n $group_gap
skip p $group_gap

# NOR of the magnitude bits
set previous vdd
foreach bit {5 4 3 2 1 0} {
    set node [expr {$bit == 0 ? "zero" : "z$bit"}]
    place p xzp$bit pmos 1   0.5 1 $node bit$bit $previous
    place n xzn$bit nmos 0.5 0.5 1 zero  bit$bit vss
    set previous $node
}
skip n $group_gap
skip p $group_gap

# Bit switches with the half-step switch and its dummies between them, so
# the dac and half tracks run the same length.
set between {xdh1 xdh2 xdh3 xdh4 xdh5 xswh}
foreach bit {5 4 3 2 1 0} other $between {
    place p xsw$bit pmos 0.5 1 1 dac bit${bit}b u$bit
    if {$other eq "xswh"} {
        place p xswh pmos 0.5 1 1 half halfoff uh
    } else {
        place p $other pmos 0.5 1 1 half vdd vss
    }
    place n xdm$bit nmos 0.5 1 1 u$bit bit${bit}b vss
}
place n xdump nmos 0.5 1 1 uh halfoff vss

# supplies for the dummies' gates and sources
tie p vdd
tie n vss

set n_right [expr {$cursor(n) - $device_gap}]
set p_right [expr {$cursor(p) - $device_gap}]

# ----------------------------------------------------------------------------
# Unit array pattern
# ----------------------------------------------------------------------------

# 7 by 9 units in a ring of dummies. Position k of the first 31 in row-major
# order takes bit 5 less the trailing zeros of k + 1, the centre takes bit
# 0, and every other unit the bit of its mirror through the centre.
proc trailing_zeros {n} {
    set count 0
    while {$n % 2 == 0} {
        set n [expr {$n / 2}]
        incr count
    }
    return $count
}

set active_columns [expr {$columns - 2}]
set active_rows    [expr {$rows - 2}]
set count          [expr {$active_columns * $active_rows}]
for {set k 0} {$k < $count} {incr k} {
    if {$k < $count / 2} {
        set bit_of($k) [expr {5 - [trailing_zeros [expr {$k + 1}]]}]
    } elseif {$k == $count / 2} {
        set bit_of($k) 0
    } else {
        set bit_of($k) $bit_of([expr {$count - 1 - $k}])
    }
}

# ----------------------------------------------------------------------------
# Shifters and channel
# ----------------------------------------------------------------------------

# xls6 to xls0 and xlsc along the bottom, rails on those of the cell
set shifters {xls6 trim6 sign signb xls5 trim5 bit5 bit5b xls4 trim4 bit4 bit4b \
              xls3 trim3 bit3 bit3b xls2 trim2 bit2 bit2b xls1 trim1 bit1 bit1b \
              xls0 trim0 bit0 bit0b xlsc cal calh calhb}
set p_rail       $shift::vdd_y
set shift_right  [expr {$shift_x0 + 8 * $shift::width}]
set shift_via_y  [expr {$shift::height + 0.3}]
set k 0
foreach {name pin out outb} $shifters {
    set x [expr {$shift_x0 + $k * $shift::width}]
    foreach net [list $out $outb] which {out outb} {
        if {$net ne "calh"} {
            entry $net m4 [expr {$x + [dict get $shift_pins $which]}] $shift_via_y
        }
    }
    incr k
}

# hold and holdb rise from the shifters' Metal3 lines, vddd from the end of
# their vddd rail
set hold_x   [expr {$shift_x0 + $hold_dx}]
set holdb_x  [expr {$shift_x0 + $holdb_dx}]
set vddd_x   12.50
entry hold  m4 $hold_x  $shift::hold_y
entry holdb m4 $holdb_x $shift::holdb_y
entry vddd  m4 $vddd_x  $shift::vddd_y

# the array's bit lines come down on spines right of the array
set array_left   0.50
set unit_x0      [expr {$array_left + $array_margin + [unit_width $unit_l 1] / 2.0}]
set array_right  [expr {$unit_x0 + ($columns - 1) * $pitch_x + [unit_width $unit_l 1] / 2.0 + $array_margin}]
foreach net {u0 u1 u2 u3 u4 u5 uh} {
    set spine($net) [ongrid [expr {$array_right + $spine_gap + [llength [array names spine]] * $spine_pitch}]]
}

# heights below the channel, then the channel's size
set p_edge [ongrid [expr {$p_rail + $far(p) + $rail_clear}]]
set track0 [ongrid [expr {$p_edge + $pc_offset + $channel_edge}]]

# island and spine columns, their far ends set once the heights are known
foreach {net layer x} [list dac m2 $island_dac half m4 $island_half sign m2 $island_sign \
        signb m2 $island_signb] {
    entry $net $layer $x axis
}
foreach net {u0 u1 u2 u3 u4 u5 uh} {
    entry $net m2 $spine($net) array
}

# dac and half take the two lowest tracks over the same span, with two
# empty ones above, so that each meets the other and little else.
set track_count [assign_tracks {} {half dac} 4]
set last_track  [expr {$track0 + ($track_count - 1) * $track_pitch}]
set n_edge      [ongrid [expr {$last_track + $channel_edge + $pc_offset}]]
set n_rail      [ongrid [expr {$n_edge + $far(n) + $rail_clear}]]
set rail_y      [dict create n $n_rail p $p_rail]
set axis        [ongrid [expr {max(($track0 + $last_track) / 2.0, $p_rail + $island_clear)}]]

# The array keeps Magic's coupling halo clear of dp_p and dp_m.
set base_y [ongrid [expr {max($n_rail + 3.0, $axis + $halo_clear)}]]
set unit_y0 [ongrid [expr {$base_y + $tap_drop + 1.0}]]
proc row_y {r} {
    return [expr {$::unit_y0 + $r * $::pitch_y}]
}

# far ends of the island and spine columns
set entries [lmap entry $entries {
    lassign $entry net layer x y
    set y [string map [list axis $axis array [row_y 1]] $y]
    list $net $layer $x $y
}]

# ----------------------------------------------------------------------------
# Rows, channel and taps
# ----------------------------------------------------------------------------

draw_devices
draw_tracks
set runs [vertical_runs]
draw_runs $runs

# The PMOS row's well joins the shifters' vdd well and takes their taps. A
# tap strip drawn over theirs would misalign the contact cuts (CntB.b).
rect m1 [expr {$shift_x0 - 0.7}] [expr {$p_rail - 0.2}] [expr {$shift_right + 6.0}] [expr {$p_rail + 0.2}]
strip $row_x0 [expr {max($n_right, $shift_right) + 6.0}] $n_rail hvpsd hvpsc
rect nwell [expr {$row_x0 - $well_edge}] [expr {$p_rail - 0.84}] [expr {$p_right + $well_edge}] \
    [expr {$p_edge + $well_edge}]

# ----------------------------------------------------------------------------
# Shifters
# ----------------------------------------------------------------------------

set k 0
foreach {name pin out outb} $shifters {
    set x [expr {$shift_x0 + $k * $shift::width}]
    shift_place $name $x 0
    foreach which {out outb} {
        set px [expr {$x + [dict get $shift_pins $which]}]
        column m2 $px [expr {$shift::height - 0.3}] $shift_via_y
        if {$which eq "out" && $out eq "calh"} {
            continue
        }
        cut via2 $px $shift_via_y
        hline m3 [expr {$px - 0.22}] [expr {$px + 0.22}] $shift_via_y
        cut via3 $px $shift_via_y
    }
    incr k
}

# hold and holdb, from their lines; vddd, its rail out to the left
cut via3 $hold_x $shift::hold_y
cut via3 $holdb_x $shift::holdb_y
rect m1 [expr {$vddd_x - 0.3}] [expr {$shift::vddd_y - 0.2}] [expr {$shift_x0 + 0.5}] \
    [expr {$shift::vddd_y + 0.2}]
stack $vddd_x $shift::vddd_y

# vss, the shifters' rail out to the right and up to the rows' rail
set vss_x [expr {$shift_right + 5.0}]
rect m1 [expr {$shift_right - 0.5}] [expr {$shift::vss_y - 0.2}] [expr {$vss_x + 0.3}] \
    [expr {$shift::vss_y + 0.2}]
stack $vss_x $shift::vss_y
stack $vss_x $n_rail
column m4 $vss_x $shift::vss_y $n_rail

# ----------------------------------------------------------------------------
# Sign switch island
# ----------------------------------------------------------------------------

# xhp and xsp above the axis and xsm and xhm below it, mirror images, so that
# dp_p and dp_m meet the same wiring within Magic's coupling halo (8 um).
# Each gate line runs out past that halo before it joins its pair.
set x $island_x
set left  [expr {$x - 0.5 - $sd_offset}]
set right [expr {$x + 0.5 + $sd_offset}]
set island [list xhp $island_outer t sign xsp $island_inner b signb \
                xsm -$island_inner t sign xhm -$island_outer b signb]
foreach {name dy side gate} $island {
    set y [expr {$axis + $dy}]
    device pmos $x $y 0.5 1 1 $side
    via1 $left $y vert
    via1 $right $y vert
    set gy [gate_y $y 0.5 $side]
    set end [set island_$gate]
    bar [expr {$x - 0.3}] $end $gy
    via1 $end $gy horz
    lappend gate_ends($gate) $gy
}
foreach gate {sign signb} {
    column m2 [set island_$gate] {*}$gate_ends($gate)
}

# dp_p and dp_m out to the left edge
foreach net {dp_p dp_m} sign {1 -1} {
    set y0 [expr {$axis + $sign * $island_inner}]
    set y1 [expr {$axis + $sign * $island_outer}]
    column m2 $left $y0 $y1
    set y [expr {($y0 + $y1) / 2.0}]
    hline m2 0.2 $left $y
    set port_y($net) $y
}

# dac, on Metal2 along the axis
column m2 $right [expr {$axis - $island_inner}] [expr {$axis + $island_inner}]
hline m2 $right $island_dac $axis

# half, on Metal3 past the dac and Metal4 along the axis
foreach dy [list $island_outer -$island_outer] {
    set y [expr {$axis + $dy}]
    cut via2 $right $y
    column m2 $right [expr {$y - 0.215}] [expr {$y + 0.215}]
}
column m3 $right [expr {$axis - $island_outer}] [expr {$axis + $island_outer}]
cut via3 $right $axis
hline m4 $right $island_half $axis

# well and taps, joined to vdd past the halo
set tap_x0 [expr {$x - 1.3}]
set tap_x1 [expr {$x + 1.3}]
foreach sign {1 -1} {
    set y [expr {$axis + $sign * 5.0}]
    strip $tap_x0 $tap_x1 $y hvnsd hvnsc
    rect m1 $tap_x1 [expr {$y - 0.2}] [expr {$island_vdd + 0.2}] [expr {$y + 0.2}]
}
rect m1 [expr {$island_vdd - 0.2}] [expr {$p_rail - 0.2}] [expr {$island_vdd + 0.2}] [expr {$axis + 5.2}]
rect nwell [expr {$tap_x0 - 0.84}] [expr {$axis - 5.84}] [expr {$tap_x1 + 0.84}] [expr {$axis + 5.84}]

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------

set gate_dy [expr {$unit_w / 2.0 + $pc_offset}]
set stripe_dx [expr {$unit_l / 2.0 + $sd_offset}]
set uh_y [row_y $rows]
set strip_x0 [expr {$array_left + 0.3}]
set strip_x1 [expr {$array_right - 0.3}]

for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    strip $strip_x0 $strip_x1 [expr {$y - $tap_drop}] hvnsd hvnsc
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$unit_x0 + $c * $pitch_x}]
        device pmos $x $y $unit_w $unit_l 1 t
        set source [expr {$x - $stripe_dx}]
        set drain  [expr {$x + $stripe_dx}]
        strap $source [expr {$y - $tap_drop}] $y
        if {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $columns - 1} {
            # dummy, tied whole to vdd
            bar $source $drain [expr {$y + $gate_dy}]
            strap $source $y [expr {$y + $gate_dy}]
            strap $drain [expr {$y - $tap_drop}] [expr {$y + $gate_dy}]
            continue
        }
        set k [expr {($r - 1) * $active_columns + $c - 1}]
        set bit $bit_of($k)
        set ty [expr {$y + $first_track + $bit * $bit_step}]
        via1 $drain $y vert
        column m2 $drain $y $ty
        via2 $drain $ty
        label_at u$bit m1 $drain $y
        lappend row_bits($r) $bit $drain
    }

    # gate bar across the active units of the row
    if {$r > 0 && $r < $rows - 1} {
        set x0 [expr {$unit_x0 + $pitch_x - $unit_l / 2.0}]
        set x1 [expr {$unit_x0 + ($columns - 2) * $pitch_x + $unit_l / 2.0}]
        rect m1 $x0 [expr {$y + $gate_dy - 0.08}] $x1 [expr {$y + $gate_dy + 0.08}]
        foreach bit [lsort -unique [dict keys $row_bits($r)]] {
            set xs {}
            foreach {b x} $row_bits($r) {
                if {$b == $bit} {
                    lappend xs $x
                }
            }
            set ty [expr {$y + $first_track + $bit * $bit_step}]
            rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ty - 0.145}] \
                [expr {$spine(u$bit) + 0.25}] [expr {$ty + 0.145}]
            via2 $spine(u$bit) $ty
            lappend spine_top(u$bit) $ty
        }
    }
}

# half-step unit above the array, its own tap strip below it
set x [expr {$unit_x0 + ($columns - 1) * $pitch_x / 2.0}]
set y $uh_y
strip $strip_x0 $strip_x1 [expr {$y - $tap_drop}] hvnsd hvnsc
device pmos $x $y $unit_w $half_l 1 t
set source [expr {$x - $half_l / 2.0 - $sd_offset}]
set drain  [expr {$x + $half_l / 2.0 + $sd_offset}]
strap $source [expr {$y - $tap_drop}] $y
rect m1 [expr {$x - $half_l / 2.0}] [expr {$y + $gate_dy - 0.08}] [expr {$x + $half_l / 2.0}] \
    [expr {$y + $gate_dy + 0.08}]
set ty [expr {$y + $first_track}]
via1 $drain $y vert
column m2 $drain $y $ty
via2 $drain $ty
label_at uh m1 $drain $y
rect m3 [expr {$drain - 0.25}] [expr {$ty - 0.145}] [expr {$spine(uh) + 0.25}] [expr {$ty + 0.145}]
via2 $spine(uh) $ty
lappend spine_top(uh) $ty

# spines down to the channel
foreach net {u0 u1 u2 u3 u4 u5 uh} {
    column m2 $spine($net) [row_y 1] [tcl::mathfunc::max {*}$spine_top($net)]
}

# pb comb, a spine up the middle column to an exit over the top
set pb_x [expr {$unit_x0 + ($columns - 1) * $pitch_x / 2.0}]
set pb_y [expr {$uh_y + 2.0}]
for {set r 1} {$r < $rows - 1} {incr r} {
    via1 $pb_x [expr {[row_y $r] + $gate_dy}] horz
}
via1 $pb_x [expr {$uh_y + $gate_dy}] horz
column m2 $pb_x [expr {[row_y 1] + $gate_dy}] $pb_y
via2 $pb_x $pb_y
hline m3 0.2 $pb_x $pb_y

# vdd, tap strips joined at both sides and down to the rows' rail
foreach x [list $strip_x0 $strip_x1] {
    rect m1 [expr {$x - 0.2}] [expr {[row_y 0] - $tap_drop - 0.2}] [expr {$x + 0.2}] \
        [expr {$uh_y - $tap_drop + 0.2}]
}
set vdd_x [expr {$shift_right + 3.5}]
set y [expr {[row_y 0] - $tap_drop}]
stack $vdd_x $y
stack $vdd_x $p_rail
column m4 $vdd_x $p_rail $y
rect nwell [expr {$strip_x0 - 0.9}] [expr {[row_y 0] - $tap_drop - 0.9}] [expr {$strip_x1 + 0.9}] \
    [expr {$uh_y + 1.5}]

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

proc track_label {net {port ""}} {
    lassign [track_span $net] x0 x1
    label_at $net m3 [expr {$x0 + 0.1}] [track_y $net] $port
}

# ports in the order of the .subckt line
set k 0
foreach {name pin out outb} $shifters {
    set x [expr {$shift_x0 + $k * $shift::width + [dict get $shift_pins in]}]
    label_at $pin m2 $x 0.15 [expr {$k + 1}]
    incr k
}
label_at pb   m3 0.3 $pb_y 9
track_label en 10
label_at dp_p m2 0.3 $port_y(dp_p) 11
label_at dp_m m2 0.3 $port_y(dp_m) 12
label_at vddd m1 [expr {$vddd_x - 0.2}] $shift::vddd_y 13
label_at vdd  m1 [expr {$shift_right + 1.0}] $p_rail 14
label_at vss  m1 [expr {$shift_right + 1.0}] $shift::vss_y 15

# internal nets that the benches set nodesets on
label_at calh m2 [expr {$shift_x0 + 7 * $shift::width + [dict get $shift_pins out]}] \
    [expr {$shift_via_y - 0.1}]
foreach net {hold holdb sign signb bit5 bit4 bit3 bit2 bit1 bit0 bit5b bit4b bit3b bit2b bit1b \
        bit0b calhb dac half} {
    track_label $net
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell
