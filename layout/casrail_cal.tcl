# ----------------------------------------------------------------------------
# casrail_cal.tcl  Layout of the calibration gates and readout
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] casrail_units.tcl]
source [file join [file dirname [info script]] casrail_rows.tcl]

# ----------------------------------------------------------------------------
# Spacings, um
# ----------------------------------------------------------------------------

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
set rail_clear   1.20
set well_edge    1.00
set well_gap     2.40
set tap_over     0.84
set column_clear 0.41

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

proc align {args} {
    set x [tcl::mathfunc::max {*}[lmap row $args {set ::cursor($row)}]]
    foreach row $args {
        set ::cursor($row) $x
    }
}

# both rows level, then one group gap on
proc next_group {} {
    align n p
    skip n $::group_gap
    skip p $::group_gap
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

open_cell casrail_cal
set devices          {}
set terminals        {}
set entries          {}
set tracks           [dict create]
set extra_ends       {}
set diffusion_centre [dict create]
set blocked_m4       {}
set cursor(n)        0
set cursor(p)        0
set far(n)           0
set far(p)           0

# NMOS below the channel and PMOS above it. vddd takes both a rail stripe
# and a channel terminal, because the detector and the shifter reach it
# through the channel.
set n_below       1
set rail_nets(n)  {vss}
set rail_nets(p)  {vdd vddd}
set shared_nets   {vddd}

# ----------------------------------------------------------------------------
# Placement, left to right towards the input stage
# ----------------------------------------------------------------------------

# calout NOR, the PMOS in a well of their own on vddd
place p xop1 pmos 2   0.5 1 co1    cmp   vddd
place p xop2 pmos 2   0.5 1 calout rdb   co1
set vddd_right [expr {$cursor(p) - $device_gap}]
skip p [expr {2 * $well_edge + $well_gap}]
set vdd_left $cursor(p)
place n xon1 nmos 0.5 0.5 1 calout cmp   vss
place n xon2 nmos 0.5 0.5 1 calout rdb   vss
align n p

# enable inverter and vddd detector
place p xenp pmos 1   0.5 1 enb    en    vdd
place p xhdi pmos 0.3 1   1 hu     hu    vdd
place p xhup pmos 0.3 10  1 hold   vddd  hu
place p xhkp pmos 1   0.5 1 holdb  hold  vdd
place n xenn nmos 0.5 0.5 1 enb    en    vss
place n xhen nmos 1   0.5 1 hn     en    vss
place n xhdn nmos 1   0.5 1 hold   vddd  hn
place n xhkn nmos 0.5 0.5 1 holdb  hold  vss
next_group

# calhb delay chain
foreach {stage input output} {1 calhb cd1 2 cd1 cd2 3 cd2 cd3 4 cd3 cd4} {
    place p xdp$stage pmos 0.5 8 1 $output $input vdd
    place n xdn$stage nmos 0.3 8 1 $output $input vss
}
next_group

# series gate drive
place p xsap pmos 1   4 1 serp  calhb vdd
place p xsbp pmos 1   4 1 serp  cd4   vdd
place p xsp1 pmos 1   4 1 sern  serp  vdd
place n xsan nmos 1   4 1 serp  calhb sa1
place n xsbn nmos 1   4 1 sa1   cd4   vss
place n xsn1 nmos 0.5 4 1 sern  serp  vss
next_group

# shunt gate drive
place p xhap pmos 2   0.5 1 ha1   calhb vdd
place p xhbp pmos 2   0.5 1 ha    cd4   ha1
place p xhp1 pmos 1   0.5 1 shnp  ha    vdd
place p xhp2 pmos 1   0.5 1 shnn  shnp  vdd
place n xhan nmos 0.5 0.5 1 ha    calhb vss
place n xhbn nmos 0.5 0.5 1 ha    cd4   vss
place n xhn1 nmos 0.5 0.5 1 shnp  ha    vss
place n xhn2 nmos 0.5 0.5 1 shnn  shnp  vss
next_group

# readout
place p xrap pmos 1   0.5 1 rdb   shnn  vdd
place p xrbp pmos 1   0.5 1 rdb   en    vdd
place p xrip pmos 1   0.5 1 rd    rdb   vdd
place p xcps pmos 4   0.5 2 ctop  rdb   vdd
place p xcp  pmos 1.5 1   1 cmp   out   ctop
place n xran nmos 1   0.5 1 rdb   shnn  ra
place n xrbn nmos 1   0.5 1 ra    en    vss
place n xrin nmos 0.5 0.5 1 rd    rdb   vss
place n xclr nmos 0.5 0.5 1 cmp   rdb   vss
place n xctk nmos 0.5 0.5 1 ctop  rdb   vss
place n xcbk nmos 0.5 0.5 1 cbot  rdb   vss
place n xcns nmos 2   0.5 1 cbot  rd    vss
place n xcn  nmos 0.5 1   1 cmp   out   cbot
next_group

# Shunt and series gates at the edge that faces the input stage. Each series
# device has four fingers with inm on the two inner stripes, which holds
# inm's junction to that of two fingers.
place p xshnp pmos 1  0.5 1 inm shnp  inp
place p xserp pmos 10 0.5 4 inn serp inm
place n xshnn nmos 1  0.5 1 inm shnn inp
place n xsern nmos 10 0.5 4 inn sern inm

set n_right [expr {$cursor(n) - $device_gap}]
set p_right [expr {$cursor(p) - $device_gap}]

# ----------------------------------------------------------------------------
# Level shifter
# ----------------------------------------------------------------------------

# The shifter stands left of the rows with its vdd rail in line with theirs.
# Its nets reach the channel through a gutter of columns between the two:
# vddd on Metal2, vss on Metal1 and hold, holdb and calhb on Metal4.
source [file join [file dirname [info script]] casrail_shift.tcl]
set shift_right   -4.60
set shift_left    [expr {$shift_right - $shift::width}]
set gutter        [dict create vddd 0.60 vss 1.20 hold 1.80 holdb 2.40 calhb 3.00]
set shift_pins    [dict create in 2.60 outb 6.64 out 16.24]
foreach net {vddd hold holdb calhb} {
    lappend extra_ends $net [expr {$shift_right + [dict get $gutter $net]}]
}

# ----------------------------------------------------------------------------
# Heights
# ----------------------------------------------------------------------------

set track_count [assign_tracks $extra_ends]
set n_edge       0
set track0       [ongrid [expr {$n_edge + $pc_offset + $channel_edge}]]
set last_track   [expr {$track0 + ($track_count - 1) * $track_pitch}]
set p_edge       [ongrid [expr {$last_track + $channel_edge + $pc_offset}]]
set rail_y       [dict create \
    n [ongrid [expr {$n_edge - $far(n) - $rail_clear}]] \
    p [ongrid [expr {$p_edge + $far(p) + $rail_clear}]]]

# ----------------------------------------------------------------------------
# Devices, taps and wells
# ----------------------------------------------------------------------------

draw_devices
draw_tracks
draw_runs [vertical_runs]

set vss_y  [dict get $rail_y n]
set vdd_y  [dict get $rail_y p]
strip 0 $n_right $vss_y hvpsd hvpsc
strip 0 $vddd_right $vdd_y hvnsd hvnsc
strip $vdd_left $p_right $vdd_y hvnsd hvnsc

set well_bottom [expr {$p_edge - $well_edge}]
set well_top    [expr {$vdd_y + $tap_over}]
rect nwell -$well_edge $well_bottom [expr {$vddd_right + $well_edge}] $well_top
rect nwell [expr {$vdd_left - $well_edge}] $well_bottom [expr {$p_right + $well_edge}] $well_top

# ----------------------------------------------------------------------------
# Level shifter and gutter
# ----------------------------------------------------------------------------

set shift_y [expr {$vdd_y - $shift::vdd_y}]
shift_place xshift $shift_left $shift_y

proc gutter_x {net} {
    return [expr {$::shift_right + [dict get $::gutter $net]}]
}

proc local_y {y} {
    return [expr {$::shift_y + $y}]
}

proc pin_x {pin} {
    return [expr {$::shift_left + [dict get $::shift_pins $pin]}]
}

# vddd, its rail out to a Metal2 column up to the track
set x [gutter_x vddd]
set y [local_y $shift::vddd_y]
rect m1 $shift_right [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
via1 $x $y horz
column m2 $x [expr {$y - 0.5}] [track_y vddd]
cut via2 $x [track_y vddd]

# vss, its rail out to a Metal1 strap down to the block's rail
set x [gutter_x vss]
set y [local_y $shift::vss_y]
rect m1 $shift_right [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
rect m1 [expr {$x - 0.13}] [expr {$vss_y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
rect m1 [expr {$x - 0.13}] [expr {$vss_y - 0.2}] 0 [expr {$vss_y + 0.2}]

# vdd, a Metal2 strap over the vddd rail to the block's vdd rail
set x0 [expr {$shift_right - 0.3}]
set x1 [expr {$vdd_left + 0.3}]
via1 $x0 $vdd_y vert
via1 $x1 $vdd_y vert
rect m2 [expr {$x0 - 0.145}] [expr {$vdd_y - 0.1}] [expr {$x1 + 0.145}] [expr {$vdd_y + 0.1}]

# hold and holdb, their Metal3 lines out to Metal4 columns
foreach net {hold holdb} {
    set x [gutter_x $net]
    set y [local_y [set shift::${net}_y]]
    rect m3 $shift_right [expr {$y - 0.145}] [expr {$x + 0.2}] [expr {$y + 0.145}]
    cut via3 $x $y
    column m4 $x $y [track_y $net]
    cut via3 $x [track_y $net]
}

# calhb, from the top of the outb pin over the cell on Metal3
set pin [pin_x outb]
set y [local_y [expr {$shift::height + 0.4}]]
set x [gutter_x calhb]
column m2 $pin [local_y [expr {$shift::height - 0.3}]] $y
cut via2 $pin $y
rect m3 [expr {$pin - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
cut via3 $x $y
column m4 $x $y [track_y calhb]
cut via3 $x [track_y calhb]

# cal, the in pin down to the block's lower edge
set pin [pin_x in]
set bottom [expr {$vss_y - 0.2}]
rect m2 [expr {$pin - 0.1}] $bottom [expr {$pin + 0.1}] [local_y 0.5]

# calh, a pad over the top of the out pin to carry its name
set pin [pin_x out]
rect m2 [expr {$pin - 0.1}] [local_y [expr {$shift::height - 0.4}]] [expr {$pin + 0.1}] \
    [local_y $shift::height]

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

proc track_label {net {port ""}} {
    lassign [track_span $net] x0 x1
    set x [expr {$port ne "" && $net in {inn inm inp out} ? $x1 - 0.1 : $x0 + 0.1}]
    label_at $net m3 $x [track_y $net] $port
}

# ports in the order of the .subckt line
track_label inn    1
track_label inm    2
track_label inp    3
track_label out    4
label_at cal m2 [pin_x in] [expr {$vss_y - 0.1}] 5
track_label en     6
track_label calout 7
label_at vddd m1 0 $vdd_y 8
label_at vdd  m1 $p_right $vdd_y 9
label_at vss  m1 0 $vss_y 10

# internal nets that the benches set nodesets on
label_at calh m2 [pin_x out] [local_y [expr {$shift::height - 0.1}]]
foreach net {hold holdb calhb cd1 cd2 cd3 cd4 serp sern ha shnp shnn rdb rd cmp} {
    track_label $net
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell
