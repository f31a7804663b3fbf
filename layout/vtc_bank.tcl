# vtc_bank layout: fixed MIM pair, seven switched units and their bit drivers

drc off
random seed 1

set pitch 0.51
set gap 0.21
set strap_inner 0.3
set strap_outer 1.15

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A rectangle and its image turned by 180 degrees about the origin
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

proc half_width {nf} {
    global pitch
    return [expr {$nf * $pitch / 2.0 + 0.15}]
}

proc strip_x {nf s} {
    global pitch
    return [expr {($s - $nf / 2.0) * $pitch}]
}

proc place {name x y {orient 0}} {
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [snap $x]um [snap $y]um
}

proc square {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

# Device cells

# The switch as in vtc_core: one generated device centred on its origin, with
# a drain strap, a source strap and full gate straps on Metal2. The even
# strips, outer ones included, are the sources. The drain strap lies below
# the centre line.
proc switch_cell {name nf} {
    global gap strap_inner strap_outer
    load $name
    set params [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [list w 5 l 0.13 nf $nf guard 0 conn_gates 1 topc 1 botc 1 \
             viasrc 0 viadrn 0 viagate 100 doports 0 diffcov 50]]
    sg13g2::sg13_lv_nmos_draw $params

    set hw [half_width $nf]
    rect m2 [expr {[strip_x $nf 0] + 0.3}] -2.865 [expr {[strip_x $nf $nf] - 0.3}] -2.575
    rect m2 [expr {[strip_x $nf 0] + 0.3}] 2.575 [expr {[strip_x $nf $nf] - 0.3}] 2.865
    rect m2 [expr {-$hw - $gap / 2.0}] $strap_inner [expr {$hw + $gap / 2.0}] $strap_outer
    rect m2 [expr {[strip_x $nf 1] - 0.13}] -$strap_outer [expr {[strip_x $nf [expr {$nf - 1}]] + 0.13}] -$strap_inner
    for {set s 0} {$s <= $nf} {incr s} {
        set x [strip_x $nf $s]
        if {$s % 2 == 0} {
            rect via1 [expr {$x - 0.13}] $strap_inner [expr {$x + 0.13}] $strap_outer
        } else {
            rect via1 [expr {$x - 0.13}] -$strap_outer [expr {$x + 0.13}] -$strap_inner
        }
    }
    save $name
}

proc mos_cell {name type w l gate_side {contact 0.22}} {
    load $name
    set top [expr {$gate_side eq "top"}]
    set params [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf 1 guard 0 topc $top botc [expr {1 - $top}] doports 0 \
             viasrc 100 viadrn 100 viagate 100 gate_to_polycont $contact]]
    sg13g2::sg13_lv_${type}_draw $params
    save $name
}

proc rppd_cell {name l} {
    load $name
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 0.5 l $l bar 0 guard 0]]
    save $name
}

proc mim_cell {name side} {
    load $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    save $name
}

# Guard rings

# The kit's ring procedures draw on the box outline. Metal1 is widened to
# half a micron so that the rings carry vias where taps cross them.
proc ring {kind x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    if {$kind eq "nwell"} {
        sg13g2::nwell_draw
    } else {
        sg13g2::subconn_guard_draw
    }
    rect m1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}]
    rect m1 [expr {$x1 - 0.25}] [expr {$y2 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect m1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
    rect m1 [expr {$x2 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# Via from a ring side up to Metal2, beside the ring's contacts; side 1 is a
# lower side, -1 an upper one
proc ring_tap {x y side} {
    set inner [expr {$y + $side * 0.75}]
    rect m1 [expr {$x - 0.3}] [expr {min($y, $inner)}] [expr {$x + 0.3}] [expr {max($y, $inner)}]
    square via1 [expr {$x}] [expr {$y + $side * 0.45}]
    rect m2 [expr {$x - 0.15}] [expr {min($y, $inner)}] [expr {$x + 0.15}] [expr {max($y, $inner)}]
}

# Unit

# Each unit is turned onto itself by 180 degrees about its centre, which
# takes CA to CB, a to b and outp to outn. CA sits under the outp bar on
# the left, the switch in two halves of ten fingers in the middle, MUA above
# it and MUB below, and the bias resistors run the unit's width, RA above
# and RB below. The control lines cross the unit on Metal4 over the switch.

set cap_x 18.0
set unit_cap 16.6
set plate [expr {$unit_cap / 2.0 + 0.6}]
set top_plate [expr {$unit_cap / 2.0 - 0.2}]
set bias_y 9.95
set bias_head 24.24
set lift_x 2.8
set lift_y 4.2
set jumper_x 3.9
set ring_x 6.6
set ring_y 6.3
set gate_y 2.72
set window_y 5.4
set vdd_y 4.64
set bar_x 18.0
set bar_half 4.0

switch_cell vtc_bank_switch 10
mos_cell vtc_bank_lift nmos 3 0.5 top
rppd_cell vtc_bank_bias 48
mim_cell vtc_bank_unit_cap $unit_cap

load vtc_bank_unit
box values 0 0 0 0
set half_x [expr {$gap / 2.0 + [half_width 10]}]
place vtc_bank_switch [expr {-$half_x}] 0
place vtc_bank_switch $half_x 0 180
place vtc_bank_lift [expr {-$lift_x}] $lift_y 270
place vtc_bank_lift $lift_x [expr {-$lift_y}] 90
place vtc_bank_bias 0 $bias_y 90
place vtc_bank_bias 0 [expr {-$bias_y}] 270
place vtc_bank_unit_cap [expr {-$cap_x}] 0
place vtc_bank_unit_cap $cap_x 0 180
ring sub [expr {-$ring_x}] [expr {-$ring_y}] $ring_x $ring_y

# a: switch straps joined across both halves, out to CA's bottom plate. An
# on unit passes about 0.9 mA rms of tank current, so each via has four cuts.
set strap_end [expr {[strip_x 10 9] + 0.13 + $half_x}]
set stack_x [expr {-$cap_x + $plate + 0.8}]
both m2 [expr {$stack_x - 0.5}] $strap_inner $strap_end $strap_outer
set strap_mid [expr {($strap_inner + $strap_outer) / 2.0}]
both m5 [expr {-$cap_x + $plate - 0.1}] $strap_inner [expr {$stack_x + 0.55}] $strap_outer
foreach cut {via2 via3 via4} {
    both $cut [expr {$stack_x - 0.5}] $strap_inner [expr {$stack_x + 0.5}] $strap_outer
}

# gate: both halves' straps joined
set gate_end [expr {[strip_x 10 10] - 0.3 + $half_x}]
both m2 [expr {-$gate_end}] 2.575 $gate_end 2.865

# a: MUA's lower strip down to the strap
set lift_strip [expr {$lift_y - 0.44}]
both m2 [expr {-$jumper_x - 0.15}] [expr {$lift_strip - 0.15}] [expr {-$jumper_x + 0.15}] [expr {$lift_strip + 0.15}]
both m3 [expr {-$jumper_x - 0.15}] $strap_inner [expr {-$jumper_x + 0.15}] [expr {$lift_strip + 0.15}]
both via2 [expr {-$jumper_x - 0.1}] [expr {$lift_strip - 0.1}] [expr {-$jumper_x + 0.1}] [expr {$lift_strip + 0.1}]
both via2 [expr {-$jumper_x - 0.1}] [expr {$strap_mid - 0.1}] [expr {-$jumper_x + 0.1}] [expr {$strap_mid + 0.1}]

# window: MUA's gate up and across the control lines
set lift_gate [expr {-$lift_x - 1.625}]
both m2 [expr {$lift_gate - 0.35}] [expr {$lift_y - 0.15}] [expr {$lift_gate + 0.145}] [expr {$lift_y + 0.15}]
both via2 [expr {$lift_gate - 0.1}] [expr {$lift_y - 0.1}] [expr {$lift_gate + 0.1}] [expr {$lift_y + 0.1}]
both m3 [expr {$lift_gate - 0.15}] [expr {$lift_y - 0.15}] [expr {$lift_gate + 0.15}] [expr {$window_y + 0.15}]
both m3 -4.95 [expr {$window_y - 0.15}] 4.95 [expr {$window_y + 0.15}]

# vdd: MUA's upper strip to the vdd line
set vdd_x 1.6
both m2 [expr {-$vdd_x - 0.15}] [expr {$vdd_y - 0.15}] [expr {-$vdd_x + 0.15}] [expr {$vdd_y + 0.15}]
both m3 [expr {-$vdd_x - 0.15}] [expr {$vdd_y - 0.25}] [expr {-$vdd_x + 0.15}] [expr {$vdd_y + 0.25}]
foreach cut {via2 via3} {
    both $cut [expr {-$vdd_x - 0.1}] [expr {$vdd_y - 0.1}] [expr {-$vdd_x + 0.1}] [expr {$vdd_y + 0.1}]
}

# vss: ring to the vss line at the centre
foreach side {-1 1} {
    set y [expr {$side * $ring_y}]
    ring_tap 0 $y [expr {-$side}]
    rect m2 -0.15 [expr {$y - 0.2}] 0.15 [expr {$y + 0.2}]
    rect m3 -0.15 [expr {$y - 0.25}] 0.15 [expr {$y + 0.25}]
    square via2 0 $y
    square via3 0 $y
}

# RA: the a end up to CA's bottom plate, the feed end to a stub across the
# control lines
both m5 [expr {-$bias_head - 0.3}] [expr {$plate - 0.1}] [expr {-$bias_head + 0.3}] [expr {$bias_y + 0.3}]
foreach layer {m3 m4} {
    both $layer [expr {-$bias_head - 0.3}] [expr {$bias_y - 0.3}] [expr {-$bias_head + 0.3}] [expr {$bias_y + 0.3}]
}
foreach cut {via2 via3 via4} {
    both $cut [expr {-$bias_head - 0.1}] [expr {$bias_y - 0.1}] [expr {-$bias_head + 0.1}] [expr {$bias_y + 0.1}]
}
both via2 [expr {$bias_head - 0.1}] [expr {$bias_y - 0.1}] [expr {$bias_head + 0.1}] [expr {$bias_y + 0.1}]
foreach x [list [expr {-$bias_head}] $bias_head] {
    both m2 [expr {$x - 0.2}] [expr {$bias_y - 0.2}] [expr {$x + 0.2}] [expr {$bias_y + 0.2}]
}
both m3 -4.95 [expr {$bias_y - 0.15}] [expr {$bias_head + 0.185}] [expr {$bias_y + 0.15}]

# outp: TopVia2 from the bar onto CA's top plate
both m7 [expr {-$bar_x - $bar_half}] [expr {-$top_plate}] [expr {-$bar_x + $bar_half}] $top_plate
both via6 [expr {-$bar_x - $bar_half + 0.5}] [expr {-$top_plate + 0.5}] [expr {-$bar_x + $bar_half - 0.5}] [expr {$top_plate - 0.5}]
save vtc_bank_unit

# Fixed pair

# CFP sits under the outp bar and CFN, turned by 180 degrees, under the outn
# bar. Each bottom plate crosses the gap between them, CFP's in the upper
# half and CFN's in the lower, and climbs to the other's top plate.
set fixed_cap 29.0
mim_cell vtc_bank_fixed_cap $fixed_cap
set fixed_plate [expr {$fixed_cap / 2.0 + 0.6}]
set fixed_top [expr {$fixed_cap / 2.0 - 0.2}]

proc fixed_pair {} {
    global cap_x fixed_plate fixed_top bar_x bar_half
    load vtc_bank_fixed
    box values 0 0 0 0
    place vtc_bank_fixed_cap [expr {-$cap_x}] 0
    place vtc_bank_fixed_cap $cap_x 0 180
    set inner [expr {$cap_x - $fixed_plate}]
    both m5 [expr {-$inner - 0.1}] 3.0 [expr {$inner - 0.65}] 11.0
    both m6 [expr {-$inner + 1.0}] 3.0 [expr {$cap_x - $fixed_top + 0.05}] 11.0
    both via5 [expr {-$inner + 1.5}] 3.5 [expr {$inner - 0.85}] 10.5
    both m7 [expr {-$bar_x - $bar_half}] [expr {-$fixed_top}] [expr {-$bar_x + $bar_half}] $fixed_top
    both via6 [expr {-$bar_x - $bar_half + 0.5}] [expr {-$fixed_top + 0.5}] [expr {-$bar_x + $bar_half - 0.5}] [expr {$fixed_top - 0.5}]
    save vtc_bank_fixed
}
fixed_pair

# Drivers

# Each device of a driver is drawn one finger at a time in its own column,
# with its gate contact below. The strips jog out at the top to Metal3
# risers beside the device, and the three risers run down to Metal4 tracks
# under the row, one track for each net. The kit puts the gate contact of a
# short finger so close to its strips that their Metal1 and Metal2 are too
# near, so the contact is drawn 0.18 um further out.

set track_pitch 0.6
set row_nets {vdd vss vb d en gate stack code slow late on sense nor window feed}

# name, kind, well, w, l, left strip, gate, right strip, copies
proc driver_devices {units} {
    list \
        MPG pmos vdd 0.5 0.13 gate d vdd 1 \
        MPE pmos vdd 0.5 0.13 gate en vdd 1 \
        MPC pmos vdd 0.5 0.13 code gate vdd 1 \
        MPL pmos vdd 1 0.13 late slow vdd 1 \
        MP2 pmos vdd 4 0.13 on late vdd $units \
        MPB pmos vdd 0.3 0.5 sense on vdd 1 \
        MPW1 pmos vdd 2 0.13 nor code vdd $units \
        MPW2 pmos vdd 2 0.13 window sense nor $units \
        MP3 pmos vb 8 0.13 feed on vb $units \
        MNG nmos vss 0.5 0.13 gate d stack 1 \
        MNE nmos vss 0.5 0.13 stack en vss 1 \
        MNC nmos vss 0.5 0.13 code gate vss 1 \
        MNL nmos vss 0.5 0.13 late slow vss 1 \
        MN2 nmos vss 2 0.13 on late vss $units \
        MNB nmos vss 2 0.13 sense on vss 1 \
        MNW1 nmos vss 0.5 0.13 window code vss 1 \
        MNW2 nmos vss 0.5 0.13 window sense vss 1 \
        MN3 nmos vss 0.5 1 feed on vss $units \
        MNU nmos vss 0.3 4 vdd on feed $units
}

proc cell_name {kind w l} {
    return vtc_bank_[string map {. p} "${kind}_${w}_$l"]
}

# Riser offset from the device centre for a gate length
proc riser_offset {l} {
    return [expr {max(0.6, $l / 2.0 + 0.34)}]
}

# Places one driver row with its gate contacts at y_g from x_start. Returns
# a dict of net and the x of each riser, with the row's extent.
proc driver_row {units y_g x_start} {
    global row_nets
    set taps [dict create]
    foreach net $row_nets {
        dict set taps $net {}
    }
    set group ""
    set cursor [expr {$x_start + 0.25 + 1.0}]
    set groups {}
    foreach {name kind well w l left gate right copies} [driver_devices $units] {
        if {$well ne $group} {
            if {$group ne ""} {
                lappend groups [list $group $first $cursor $wmax]
                set cursor [expr {$cursor + 2.0 + ($group ne "vss" && $well ne "vss" ? 1.0 : 0.0) + 2.0}]
            }
            set group $well
            set first $cursor
            set wmax 0
        }
        set wmax [expr {max($wmax, $w)}]
        set r [riser_offset $l]
        set cell [cell_name $kind $w $l]
        for {set k 0} {$k < $copies} {incr k} {
            set x [expr {$cursor + $r + 0.15}]
            place $cell $x [expr {$y_g + $w / 2.0 + 0.215}]
            set strip [expr {$l / 2.0 + 0.07}]
            set jog [expr {$y_g + $w + 0.22}]
            foreach side {-1 1} net [list $left $right] {
                rect m2 [expr {min($x + $side * $strip, $x + $side * ($r + 0.15))}] [expr {$jog - 0.2}] \
                    [expr {max($x + $side * $strip, $x + $side * ($r + 0.15))}] [expr {$jog + 0.2}]
                square via2 [expr {$x + $side * $r}] $jog
                dict lappend taps $net [list [expr {$x + $side * $r}] [expr {$jog + 0.15}]]
                # A 0.3 um finger's strips are under Metal1's least area
                if {$w < 0.5} {
                    set xs [expr {$x + $side * ($l / 2.0 + 0.19)}]
                    rect m1 [expr {$xs - 0.15}] [expr {$y_g + $w + 0.1}] [expr {$xs + 0.15}] [expr {$y_g + $w + 0.6}]
                }
            }
            rect m2 [expr {$x - 0.15}] [expr {$y_g - 0.4}] [expr {$x + 0.15}] [expr {$y_g + 0.145}]
            square via2 $x $y_g
            dict lappend taps $gate [list $x [expr {$y_g + 0.15}]]
            set cursor [expr {$cursor + 2.0 * ($r + 0.15) + 0.25}]
        }
    }
    lappend groups [list $group $first $cursor $wmax]

    # Rings, each tied to its own track
    foreach entry $groups {
        lassign $entry net x1 x2 wmax
        set x1 [expr {$x1 - 1.0}]
        set x2 [expr {$x2 - 0.25 + 1.0}]
        set y1 [expr {$y_g - 0.9}]
        set y2 [expr {$y_g + $wmax + 1.3}]
        ring [expr {$net eq "vss" ? "sub" : "nwell"}] $x1 $y1 $x2 $y2
        set x [expr {$x1 + 0.45}]
        ring_tap $x $y1 1
        rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] $y1
        square via2 $x $y1
        dict lappend taps $net [list $x [expr {$y1 + 0.15}]]
        set right $x2
    }
    return [list $taps [expr {$right + 0.25}]]
}

proc track_y {y_g net} {
    global row_nets track_pitch
    return [expr {$y_g - 1.75 - $track_pitch * [lsearch $row_nets $net]}]
}

# Risers down to the tracks, and each track across all that it reaches.
# Extra reach is a list of net and x.
proc tracks {y_g taps extra} {
    global row_nets
    foreach {net x} $extra {
        dict lappend taps $net [list $x {}]
    }
    foreach net $row_nets {
        set y [track_y $y_g $net]
        set xs {}
        foreach tap [dict get $taps $net] {
            lassign $tap x top
            lappend xs $x
            if {$top ne ""} {
                vline m3 $x [expr {$y - 0.15}] $top
                square via3 $x $y
            }
        }
        if {[llength $xs]} {
            hline m4 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        }
    }
}

proc name_net {net bit} {
    if {$net in {vdd vss vb en}} {
        return $net
    }
    if {$net eq "d"} {
        return $bit
    }
    return ${net}_$bit
}

foreach kind {pmos nmos} {
    foreach {w l} {0.3 0.5 0.5 0.13 1 0.13 2 0.13 4 0.13 8 0.13 0.5 1 0.3 4} {
        mos_cell [cell_name $kind $w $l] $kind $w $l bottom 0.4
    }
}
rppd_cell vtc_bank_delay 96
mim_cell vtc_bank_delay_cap 8

# Bank

load vtc_bank
box values 0 0 0 0

# Units top to bottom, bit0's in the middle
set unit_pitch 21.5
set unit_bits {d2 d2 d1 d0 d1 d2 d2}
set unit_reach [expr {$bias_y + 0.5}]
foreach bit $unit_bits index {0 1 2 3 4 5 6} {
    place vtc_bank_unit 0 [expr {(3 - $index) * $unit_pitch}]
}
set stack_top [expr {3 * $unit_pitch + $unit_reach}]
set stack_bottom [expr {-$stack_top}]

set fixed_y [expr {$stack_top + 1.5 + $fixed_plate}]
place vtc_bank_fixed 0 $fixed_y
set top [expr {$fixed_y + $fixed_plate + 0.5}]

# Control lines over the units, Metal4, one for each net
set lines {feed_d0 feed_d1 feed_d2 window_d0 vdd on_d0 vss en vdd on_d1 on_d2 window_d1 window_d2}
proc line_x {index} {
    return [expr {-4.8 + 0.8 * $index}]
}
foreach net $lines index [lsort -integer [lsearch -all $lines *]] {
    set y2 [expr {$net in {en vss} ? $top : $stack_top}]
    vline m4 [line_x $index] $stack_bottom $y2
}

# Each unit's taps onto the lines of its bit, and its switch nodes named as
# in the schematic, since units of one bit could not be told apart
foreach bit $unit_bits index {0 1 2 3 4 5 6} unit {4 5 2 1 3 6 7} {
    set yu [expr {(3 - $index) * $unit_pitch}]
    foreach side {1 -1} net [list a$unit b$unit] {
        set x [expr {$side * $stack_x}]
        set y [expr {$yu + $side * $strap_mid}]
        box values [snap [expr {$x - 0.3}]]um [snap [expr {$y - 0.3}]]um [snap [expr {$x + 0.3}]]um [snap [expr {$y + 0.3}]]um
        paint m4
        label $net c m4
    }
    set x [line_x [lsearch $lines on_$bit]]
    foreach side {-1 1} {
        set y [expr {$yu + $side * $gate_y}]
        square via2 $x $y
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        square via3 $x $y
        square via3 [line_x [lsearch $lines window_$bit]] [expr {$yu + $side * $window_y}]
        square via3 [line_x [lsearch $lines feed_$bit]] [expr {$yu + $side * $bias_y}]
    }
}

# Drivers below the units, bit2's first
set x_start -50.0
set row_pitch 23.0
set y_g [expr {$stack_bottom - 1.5 - 8 - 1.55}]
set vb_x [expr {$x_start - 1.5}]
set rows {}
foreach bit {d2 d1 d0} units {4 2 1} r {0 1 2} {
    lassign [driver_row $units $y_g $x_start] taps row_end
    set code_x [expr {$x_start - 2.1 - 1.2 * $r}]
    set d_x [expr {$x_start - 2.7 - 1.2 * $r}]
    set cap_center [expr {max($row_end + 6.1, 30.0)}]
    set slow_x [expr {$cap_center - 6.1}]
    set extra [list vb $vb_x code $code_x d $d_x slow $slow_x vss [expr {$cap_center + 5.2}] vdd -38.0]
    foreach net $lines index [lsort -integer [lsearch -all $lines *]] {
        foreach row_net $row_nets {
            if {[name_net $row_net $bit] eq $net} {
                lappend extra $row_net [line_x $index]
            }
        }
    }
    tracks $y_g $taps $extra

    # Line taps on this row
    foreach net $lines index [lsort -integer [lsearch -all $lines *]] {
        foreach row_net $row_nets {
            if {[name_net $row_net $bit] eq $net} {
                square via4 [line_x $index] [track_y $y_g $row_net]
            }
        }
    }
    square via4 -38.0 [track_y $y_g vdd]
    square via3 $vb_x [track_y $y_g vb]

    # RD below the tracks, its ends out to the code and slow columns
    set y_rd [expr {[track_y $y_g feed] - 1.2}]
    set rd_x [expr {$code_x + 1.0 + 48.24}]
    place vtc_bank_delay $rd_x $y_rd 90
    hline m2 $y_rd $code_x [expr {$rd_x - 48.24}]
    hline m2 $y_rd [expr {$rd_x + 48.24}] $slow_x
    foreach x [list $code_x $slow_x] net {code slow} {
        square m2 $x $y_rd 0.15
        square via2 $x $y_rd
        vline m3 $x [expr {$y_rd - 0.15}] [expr {[track_y $y_g $net] + 0.15}]
        square via3 $x [track_y $y_g $net]
    }

    # CX at the row's end: slow up to its top plate, the bottom plate to vss
    set cap_y [expr {$y_g - 5.95}]
    place vtc_bank_delay_cap $cap_center $cap_y
    set y [track_y $y_g slow]
    square via4 $slow_x $y
    square m5 $slow_x $y 0.6
    square via5 $slow_x $y 0.31
    rect m6 [expr {$slow_x - 1.1}] [expr {$y - 1.1}] [expr {$cap_center - 3.0}] [expr {$y + 1.1}]
    set y [track_y $y_g vss]
    rect m5 [expr {$cap_center + 4.5}] [expr {$y - 0.3}] [expr {$cap_center + 5.6}] [expr {$y + 0.3}]
    square via4 [expr {$cap_center + 5.2}] $y

    # d down to the lower edge
    lappend rows [list $bit $d_x [track_y $y_g d]]
    set last_y_g $y_g
    set y_g [expr {$y_g - $row_pitch}]
}
set bottom [expr {$last_y_g - 12.5}]

# Lines carry on down over the drivers on Metal5
foreach net $lines index [lsort -integer [lsearch -all $lines *]] {
    set x [line_x $index]
    square via4 $x [expr {$stack_bottom + 0.15}]
    vline m5 $x $bottom [expr {$stack_bottom + 0.3}]
}

# Inputs
foreach row $rows {
    lassign $row bit x y
    vline m3 $x $bottom [expr {$y + 0.15}]
    square via3 $x $y
}
vline m3 $vb_x $bottom [expr {[track_y [expr {$last_y_g + 2 * $row_pitch}] vb] + 0.15}]

# vdd spine on the left, from the top edge down over the drivers
vline m5 -38.0 [expr {[track_y $last_y_g vdd] - 0.15}] $top 2.0

# Tank bars on TopMetal2, the full height
foreach side {-1 1} {
    rect m7 [expr {$side * $bar_x - $bar_half}] $bottom [expr {$side * $bar_x + $bar_half}] $top
}

# Ports

pin outp m7 [expr {-$bar_x - $bar_half}] $bottom [expr {-$bar_x + $bar_half}] [expr {$bottom + 4.0}]
pin outn m7 [expr {$bar_x - $bar_half}] $bottom [expr {$bar_x + $bar_half}] [expr {$bottom + 4.0}]
foreach row $rows {
    lassign $row bit x
    pin $bit m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.6}]
}
pin vb m3 [expr {$vb_x - 0.15}] $bottom [expr {$vb_x + 0.15}] [expr {$bottom + 0.6}]
foreach net {en vss} {
    set x [line_x [lsearch $lines $net]]
    pin $net m5 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.6}]
}
pin vdd m5 -39.0 [expr {$top - 2.0}] -37.0 $top

save vtc_bank
select top cell
puts "vtc_bank bbox [box values]"
gds write vtc_bank
quit -noprompt
