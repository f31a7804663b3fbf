# vtc_core layout: cross-coupled quad, foot switch and guard rings

drc off
random seed 1

set pitch 0.51
set gap 0.21
set row_offset 5.07
set ring_offset 1.0
set ring_rise 3.87
set riser 0.44
set strap_inner 0.3
set strap_outer 1.15
set bus_inner 0.3
set bus_outer 1.9
set column 0.6

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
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

# Device cells

# Every cell holds one generated device centred on its origin, with a drain
# strap, a source strap and full gate straps on Metal2. The even strips,
# outer ones included, are the sources, so the drain has the fewer junctions.
# flip = 1 puts the drain strap below the centre line, -1 above it.
proc device_cell {name type nf flip {dummy 0}} {
    global gap strap_inner strap_outer
    load $name
    set params [dict merge [sg13g2::${type}_defaults] \
        [list w 5 l 0.13 nf $nf guard 0 conn_gates 1 topc 1 botc 1 \
             viasrc 0 viadrn 0 viagate 100 doports 0 diffcov 50]]
    sg13g2::${type}_draw $params

    set hw [half_width $nf]
    set first [strip_x $nf 0]
    set last [strip_x $nf $nf]
    rect m2 [expr {$first + 0.3}] -2.865 [expr {$last - 0.3}] -2.575
    rect m2 [expr {$first + 0.3}] 2.575 [expr {$last - 0.3}] 2.865

    set drain_y [lsort -real [list [expr {-$strap_outer * $flip}] [expr {-$strap_inner * $flip}]]]
    set source_y [lsort -real [list [expr {$strap_inner * $flip}] [expr {$strap_outer * $flip}]]]
    lassign $drain_y dy1 dy2
    lassign $source_y sy1 sy2

    # Source strap reaches half the gap so that neighbours merge
    rect m2 [expr {-$hw - $gap / 2.0}] $sy1 [expr {$hw + $gap / 2.0}] $sy2
    if {!$dummy} {
        rect m2 [expr {[strip_x $nf 1] - 0.13}] $dy1 [expr {[strip_x $nf [expr {$nf - 1}]] + 0.13}] $dy2
    }

    for {set s 0} {$s <= $nf} {incr s} {
        set x [strip_x $nf $s]
        if {$dummy} {
            # Dummy strips and gate all tie to the source strap
            rect m1 [expr {$x - 0.13}] -2.825 [expr {$x + 0.13}] -1.0
            rect via1 [expr {$x - 0.13}] $sy1 [expr {$x + 0.13}] $sy2
        } elseif {$s % 2 == 0} {
            rect via1 [expr {$x - 0.13}] $sy1 [expr {$x + 0.13}] $sy2
        } else {
            rect via1 [expr {$x - 0.13}] $dy1 [expr {$x + 0.13}] $dy2
        }
    }
    save $name
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [snap $x]um [snap $y]um
}

# Guard rings

# The kit's ring procedures draw on the box outline. Metal1 is widened to
# half a micron so that the rings carry vias where straps cross them.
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

# Via from a Metal2 strap down to a ring side, beside the ring's contacts
proc ring_tap {x side y1 y2} {
    set inner [expr {$x - $side * 0.75}]
    rect m1 [expr {min($x, $inner)}] $y1 [expr {max($x, $inner)}] $y2
    set v1 [expr {$x - $side * 0.65}]
    set v2 [expr {$x - $side * 0.2}]
    rect via1 [expr {min($v1, $v2)}] $y1 [expr {max($v1, $v2)}] $y2
}

# Via stack from a Metal4 bus up to a TopMetal2 bar
proc tank_stack {x y} {
    rect m5 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect via4 [expr {$x - 1.1}] [expr {$y - 0.8}] [expr {$x + 1.1}] [expr {$y + 0.8}]
    rect via5 [expr {$x - 0.73}] [expr {$y - 0.73}] [expr {$x + 0.73}] [expr {$y + 0.73}]
    rect via6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
}

# Quad

# Rows hold dummy, left unit, right unit, dummy. Row 1 is above the channel
# with A on the left, row 2 below it with A on the right, so each device's
# two units sit on a diagonal. A is MP1 or MN1 (drain outp, gate outn).
# The channel carries outp on its upper Metal4 bus and outn on its lower one.
# Each unit drops three risers to the bus next to it and three to the far
# bus, so outp and outn get the same wiring. Far risers of the two rows use
# different slots.
proc quad {unit nf yq} {
    global gap row_offset riser strap_inner strap_outer bus_inner bus_outer
    set hu [half_width $nf]
    set hd [half_width 2]
    set xu [expr {$gap / 2.0 + $hu}]
    set xd [expr {1.5 * $gap + 2 * $hu + $hd}]
    set y1 [expr {$yq + $row_offset}]
    set y2 [expr {$yq - $row_offset}]

    place ${unit}_up [expr {-$xu}] $y1
    place ${unit}_up $xu $y1
    place ${unit}_down [expr {-$xu}] $y2
    place ${unit}_down $xu $y2
    place ${unit}_dummy_up [expr {-$xd}] $y1
    place ${unit}_dummy_up $xd $y1
    place ${unit}_dummy_down [expr {-$xd}] $y2
    place ${unit}_dummy_down $xd $y2

    set bus_x [expr {2 * $hu + $gap / 2.0}]
    set upper [list [expr {$yq + $bus_inner}] [expr {$yq + $bus_outer}]]
    set lower [list [expr {$yq - $bus_outer}] [expr {$yq - $bus_inner}]]
    rect m4 [expr {-$bus_x}] [lindex $upper 0] $bus_x [lindex $upper 1]
    rect m4 [expr {-$bus_x}] [lindex $lower 0] $bus_x [lindex $lower 1]

    # Nine slots over the drain strap, classes near, far row 1, far row 2
    set reach [expr {[strip_x $nf [expr {$nf - 1}]] + 0.13 - $riser / 2.0}]
    set slot_pitch [expr {floor($reach / 4.0 * 200.0) / 200.0}]
    set slots {}
    for {set k 0} {$k < 9} {incr k} {
        lappend slots [expr {($k - 4) * $slot_pitch}] [lindex {near far1 far2} [expr {$k % 3}]]
    }

    # unit centre, row, side (1 row 1, -1 row 2), A or B
    foreach {xc yr side dev} [list \
            [expr {-$xu}] $y1 1 A  $xu $y1 1 B \
            [expr {-$xu}] $y2 -1 B  $xu $y2 -1 A] {
        set mirror [expr {$xc > 0}]
        set near_bus [expr {$side > 0 ? $upper : $lower}]
        set far_bus [expr {$side > 0 ? $lower : $upper}]
        set far_class [expr {$side > 0 ? "far1" : "far2"}]
        # drain goes to the bus of its own net, near for A in row 1
        set drain_near [expr {($dev eq "A") == ($side > 0)}]
        foreach {offset class} $slots {
            if {$class ne "near" && $class ne $far_class} continue
            set x [expr {$mirror ? $xc - $offset : $xc + $offset}]
            set xa [expr {$x - $riser / 2.0}]
            set xb [expr {$x + $riser / 2.0}]
            set is_near [expr {$class eq "near"}]
            set bus [expr {$is_near ? $near_bus : $far_bus}]
            set is_drain [expr {$is_near == $drain_near}]
            if {$side > 0} {
                set bus_end [lindex $bus 0]
            } else {
                set bus_end [lindex $bus 1]
            }
            if {$is_drain} {
                set top [expr {$yr - $side * $strap_inner}]
                set strap [lsort -real [list [expr {$yr - $side * $strap_outer}] [expr {$yr - $side * $strap_inner}]]]
                rect m3 $xa [expr {min($top, $bus_end)}] $xb [expr {max($top, $bus_end)}]
                rect via2 $xa [lindex $strap 0] $xb [lindex $strap 1]
            } else {
                set top [expr {$yr + $side * 2.865}]
                rect m3 $xa [expr {min($top, $bus_end)}] $xb [expr {max($top, $bus_end)}]
                rect via2 $xa [expr {$yr + 2.575}] $xb [expr {$yr + 2.865}]
                rect via2 $xa [expr {$yr - 2.865}] $xb [expr {$yr - 2.575}]
            }
            rect via3 $xa [lindex $bus 0] $xb [lindex $bus 1]
        }
    }
    return [list $xd $hd $y1 $y2]
}

# Cells

device_cell vtc_core_n_up sg13_lv_nmos 24 1
device_cell vtc_core_n_down sg13_lv_nmos 24 -1
device_cell vtc_core_n_dummy_up sg13_lv_nmos 2 1 1
device_cell vtc_core_n_dummy_down sg13_lv_nmos 2 -1 1
device_cell vtc_core_p_up sg13_lv_pmos 30 1
device_cell vtc_core_p_down sg13_lv_pmos 30 -1
device_cell vtc_core_p_dummy_up sg13_lv_pmos 2 1 1
device_cell vtc_core_p_dummy_down sg13_lv_pmos 2 -1 1
device_cell vtc_core_foot sg13_lv_nmos 20 -1

load vtc_core
box values 0 0 0 0

# NMOS quad at the origin, in its substrate-tie ring

lassign [quad vtc_core_n 24 0.0] xd hd yn1 yn2
set row_n [expr {$xd + $hd}]
set ring_nx [expr {$row_n + $ring_offset}]
set ring_ny [expr {$yn1 + $ring_rise}]
ring sub [expr {-$ring_nx}] [expr {-$ring_ny}] $ring_nx $ring_ny

# Foot switch below, in a ring that shares the quad ring's lower side

set foot_y [expr {-$ring_ny - $ring_rise}]
place vtc_core_foot 0 $foot_y
set ring_fx $ring_nx
set ring_fy [expr {$foot_y - $ring_rise}]
ring sub [expr {-$ring_fx}] $ring_fy $ring_fx [expr {-$ring_ny}]

# PMOS quad above, in its n-well with a tail tie ring and a substrate ring

set well_gap 0.75
set ring_py [expr {$ring_ny + $well_gap + 0.39}]
set yp [expr {$ring_py + $ring_ny}]
lassign [quad vtc_core_p 30 $yp] xd hd yp1 yp2
set row_p [expr {$xd + $hd}]
set ring_px [expr {$row_p + $ring_offset}]
ring nwell [expr {-$ring_px}] $ring_py $ring_px [expr {$yp + $ring_ny}]
set ring_ox [expr {$ring_px + 0.39 + $well_gap}]
set ring_oy [expr {$yp + $ring_ny + 0.39 + $well_gap}]
ring sub [expr {-$ring_ox}] $ring_ny $ring_ox $ring_oy

set top [expr {$ring_oy + 1.0}]
set bottom [expr {$ring_fy - 1.0}]

# Source straps across each row, out to the side verticals. Each vertical
# carries half the tail current, so verticals and their vias are 1.2 um wide
# to keep Metal3 and Via2 under their current density at 110 C.

foreach {yr flip half} [list $yn1 1 $ring_nx $yn2 -1 $ring_nx $yp1 1 $ring_px $yp2 -1 $ring_px] {
    set sy [lsort -real [list [expr {$yr + $strap_inner * $flip}] [expr {$yr + $strap_outer * $flip}]]]
    rect m2 [expr {-$half - $column}] [lindex $sy 0] [expr {$half + $column}] [lindex $sy 1]
    foreach side {-1 1} {
        set x [expr {$side * $half}]
        rect via2 [expr {$x - $column}] [lindex $sy 0] [expr {$x + $column}] [lindex $sy 1]
        if {$half == $ring_px} {
            ring_tap $x $side {*}$sy
        }
    }
}

# foot: quad sources down to the foot switch drain

set fd [list [expr {$foot_y + $strap_inner}] [expr {$foot_y + $strap_outer}]]
rect m2 [expr {-$ring_nx - $column}] [lindex $fd 0] [expr {$ring_nx + $column}] [lindex $fd 1]
foreach side {-1 1} {
    set x [expr {$side * $ring_nx}]
    rect m3 [expr {$x - $column}] [lindex $fd 0] [expr {$x + $column}] [expr {$yn1 + $strap_outer}]
    rect via2 [expr {$x - $column}] [lindex $fd 0] [expr {$x + $column}] [lindex $fd 1]
}

# vss: foot switch source to its ring

set fs [list [expr {$foot_y - $strap_outer}] [expr {$foot_y - $strap_inner}]]
rect m2 [expr {-$ring_fx - 0.3}] [lindex $fs 0] [expr {$ring_fx + 0.3}] [lindex $fs 1]
foreach side {-1 1} {
    ring_tap [expr {$side * $ring_fx}] $side {*}$fs
}

# en: risers from both gate straps of the foot switch to the lower edge

foreach s {4 10 16} {
    set x [strip_x 20 $s]
    rect m3 [expr {$x - $riser / 2.0}] $bottom [expr {$x + $riser / 2.0}] [expr {$foot_y + 2.865}]
    rect via2 [expr {$x - $riser / 2.0}] [expr {$foot_y + 2.575}] [expr {$x + $riser / 2.0}] [expr {$foot_y + 2.865}]
    rect via2 [expr {$x - $riser / 2.0}] [expr {$foot_y - 2.865}] [expr {$x + $riser / 2.0}] [expr {$foot_y - 2.575}]
}
set en_x [expr {[strip_x 20 16] + $riser / 2.0}]
rect m3 [expr {-$en_x}] $bottom $en_x [expr {$bottom + 0.6}]

# tail: side verticals from the PMOS rows to the upper edge

foreach side {-1 1} {
    set x [expr {$side * $ring_px}]
    rect m3 [expr {$x - $column}] [expr {$yp2 - $strap_outer}] [expr {$x + $column}] $top
}

# Tank bars on TopMetal2, outp on the left, each landing on its bus in both channels

set bar_x 4.0
set bar_w 4.0
set bus_y [expr {($bus_inner + $bus_outer) / 2.0}]
foreach {sign level} [list -1 $bus_y 1 [expr {-$bus_y}]] {
    set x [expr {$sign * $bar_x}]
    rect m7 [expr {$x - $bar_w / 2.0}] [expr {-$bus_y - 1.2}] [expr {$x + $bar_w / 2.0}] $top
    tank_stack $x $level
    tank_stack $x [expr {$yp + $level}]
}

# Ports

pin outp m7 [expr {-$bar_x - $bar_w / 2.0}] [expr {$top - 2.0}] [expr {-$bar_x + $bar_w / 2.0}] $top
pin outn m7 [expr {$bar_x - $bar_w / 2.0}] [expr {$top - 2.0}] [expr {$bar_x + $bar_w / 2.0}] $top
pin tail m3 [expr {-$ring_px - $column}] [expr {$top - 0.6}] [expr {-$ring_px + $column}] $top
pin en m3 [expr {-$en_x}] $bottom $en_x [expr {$bottom + 0.6}]
pin vss m1 [expr {-$ring_fx}] [expr {$ring_fy - 0.25}] [expr {-$ring_fx + 2.0}] [expr {$ring_fy + 0.25}]

save vtc_core
select top cell
puts "vtc_core bbox [box values]"
gds write vtc_core
quit -noprompt
