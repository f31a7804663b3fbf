# vtc_tail layout: tail source MT, gate filter R_F and C_F, tail capacitor C_T and settling switch

drc off
random seed 1

set pitch 0.88
set gap 0.21
set row_pitch 6.0
set rows {9.0 1 3.0 1 -3.0 -1 -9.0 -1}
set strap_inner 0.3
set strap_outer 1.15
set riser 0.44
set switch_w 8.0
set mt_nf 27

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

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [snap $x]um [snap $y]um
}

# Device cells

# MT rows as in vtc_core: one generated device centred on its origin with
# drain, source and full gate straps on Metal2. Even strips are sources.
# flip = 1 puts the drain strap below the centre line, -1 above it.
proc mt_cell {name nf flip {dummy 0}} {
    global gap strap_inner strap_outer
    load $name
    set params [dict merge [sg13g2::sg13_lv_pmos_defaults] \
        [list w 5 l 0.5 nf $nf guard 0 conn_gates 1 topc 1 botc 1 \
             viasrc 0 viadrn 0 viagate 100 doports 0 diffcov 50]]
    sg13g2::sg13_lv_pmos_draw $params

    set hw [half_width $nf]
    set first [strip_x $nf 0]
    set last [strip_x $nf $nf]
    rect m2 [expr {$first + 0.3}] -2.865 [expr {$last - 0.3}] -2.575
    rect m2 [expr {$first + 0.3}] 2.575 [expr {$last - 0.3}] 2.865

    set drain_y [lsort -real [list [expr {-$strap_outer * $flip}] [expr {-$strap_inner * $flip}]]]
    set source_y [lsort -real [list [expr {$strap_inner * $flip}] [expr {$strap_outer * $flip}]]]
    lassign $drain_y dy1 dy2
    lassign $source_y sy1 sy2

    rect m2 [expr {-$hw - $gap / 2.0}] $sy1 [expr {$hw + $gap / 2.0}] $sy2
    if {!$dummy} {
        # Odd strips are drains; with an odd finger count the last strip is one
        set last_drain [expr {$nf % 2 ? $nf : $nf - 1}]
        rect m2 [expr {[strip_x $nf 1] - 0.13}] $dy1 [expr {[strip_x $nf $last_drain] + 0.13}] $dy2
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

# Switch devices, one finger each with the kit's gate via. The kit's strip
# vias come too close to the gate via on a finger as short as MNT's, whose
# strip vias are drawn in the top cell instead.
proc switch_cell {name type w top {strips 100}} {
    load $name
    set params [dict merge [sg13g2::${type}_defaults] \
        [list w $w l 0.13 nf 1 guard 0 topc $top botc [expr {1 - $top}] doports 0 \
             viasrc $strips viadrn $strips]]
    sg13g2::${type}_draw $params
    save $name
}

proc rppd_cell {name} {
    load $name
    set params [dict merge [sg13g2::rppd_defaults] {w 0.5 l 50 bar 0 guard 0}]
    sg13g2::rppd_draw $params
    save $name
}

proc mim_cell {name w l nx} {
    load $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l nx $nx]]
    save $name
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

# Metal2 jog from a switch strip to a Metal3 vertical at x, with its via
proc jog {x_strip x y} {
    rect m2 [expr {min($x_strip, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($x_strip, $x) + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via between Metal3 and a Metal4 line at a crossing
proc cross34 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vline {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

# Cells

mt_cell vtc_tail_mt_up $mt_nf 1
mt_cell vtc_tail_mt_down $mt_nf -1
mt_cell vtc_tail_mt_dummy_up 2 1 1
mt_cell vtc_tail_mt_dummy_down 2 -1 1
switch_cell vtc_tail_msp sg13_lv_pmos $switch_w 0
switch_cell vtc_tail_mpt sg13_lv_pmos 1 0
switch_cell vtc_tail_msn sg13_lv_nmos $switch_w 1
switch_cell vtc_tail_mnt sg13_lv_nmos 0.5 1 0
rppd_cell vtc_tail_rf
mim_cell vtc_tail_cf 40 80 2
mim_cell vtc_tail_ct 52 52 1

load vtc_tail
box values 0 0 0 0

# MT: four rows of 27 fingers with a two-finger dummy at each end, mirrored
# about the centre line so that the drain straps face the middle

set hu [half_width $mt_nf]
set hd [half_width 2]
set xd [expr {$hu + $gap + $hd}]
set row_edge [expr {$xd + $hd}]
foreach {yr flip} $rows {
    set suffix [expr {$flip > 0 ? "up" : "down"}]
    place vtc_tail_mt_$suffix 0 $yr
    place vtc_tail_mt_dummy_$suffix [expr {-$xd}] $yr
    place vtc_tail_mt_dummy_$suffix $xd $yr
}

# Switch devices: MSP and MPT in MT's well below it, MSN and MNT under them
# outside the well. Strips sit 0.255 either side of each centre.

set x_wide -9.0
set x_small -5.0
set y_p -18.0
set y_n -29.0
set switch_gate [expr {$switch_w / 2.0 + 0.125}]
place vtc_tail_msp $x_wide $y_p
place vtc_tail_mpt $x_small $y_p
place vtc_tail_msn $x_wide $y_n
place vtc_tail_mnt $x_small $y_n

# Gate vias grown away from the strips to the least Metal2 area
foreach {x y dir} [list $x_wide [expr {$y_p - $switch_gate}] -1 $x_small [expr {$y_p - 0.625}] -1 \
        $x_wide [expr {$y_n + $switch_gate}] 1 $x_small [expr {$y_n + 0.375}] 1] {
    set near [expr {$y - $dir * 0.145}]
    set far [expr {$y + $dir * 0.75}]
    rect m2 [expr {$x - 0.1}] [expr {min($near, $far)}] [expr {$x + 0.1}] [expr {max($near, $far)}]
}

# MNT's strip vias
foreach side {-1 1} {
    set x [expr {$x_small + $side * 0.255}]
    rect via1 [expr {$x - 0.1}] [expr {$y_n - 0.23}] [expr {$x + 0.1}] [expr {$y_n - 0.03}]
}

# Rings: MT's n-well reaches down over the switch pmos, and the substrate
# ring takes in the well, R_F and the switch nmos

set well_x [expr {$row_edge + 1.0}]
set well_top [expr {9.0 + 3.87}]
set well_bottom -23.6
ring nwell [expr {-$well_x}] $well_bottom $well_x $well_top

set x_rf -19.6
set rf_end 25.24
set y_pbias -24.0
set y_rf [expr {$y_pbias + $rf_end}]
set y_pg [expr {$y_rf + $rf_end}]
place vtc_tail_rf $x_rf $y_rf

set sub_left -22.0
set sub_right [expr {$well_x + 1.14}]
set sub_top [expr {$y_pg + 1.5}]
set sub_bottom -35.0
ring sub $sub_left $sub_bottom $sub_right $sub_top
set top [expr {$sub_top + 1.0}]
set bottom [expr {$sub_bottom - 1.0}]

# vdd: source straps out to the well ring, and on the left on to a spine
# that carries vdd up to C_F's bottom plate

set spine_vdd -17.35
foreach {yr flip} $rows {
    set sy [lsort -real [list [expr {$yr + $strap_inner * $flip}] [expr {$yr + $strap_outer * $flip}]]]
    rect m2 [expr {$spine_vdd - 0.3}] [lindex $sy 0] [expr {$well_x + 0.3}] [lindex $sy 1]
    foreach side {-1 1} {
        ring_tap [expr {$side * $well_x}] $side {*}$sy
    }
    rect via2 [expr {$spine_vdd - 0.3}] [lindex $sy 0] [expr {$spine_vdd + 0.3}] [lindex $sy 1]
}
set spine_y [expr {9.0 + $strap_outer}]
foreach layer {m3 m4 m5} {
    rect $layer [expr {$spine_vdd - 0.3}] [expr {-$spine_y}] [expr {$spine_vdd + 0.3}] $spine_y
}
rect via3 [expr {$spine_vdd - 0.3}] [expr {-$spine_y}] [expr {$spine_vdd + 0.3}] $spine_y
rect via4 [expr {$spine_vdd - 0.3}] [expr {-$spine_y}] [expr {$spine_vdd + 0.3}] $spine_y

# tail: Metal3 bars over the drain straps, then Metal4, Metal5 and
# TopMetal1 sheets over the rows, and TopMetal1 on to C_T's top plate

# pg risers sit just outside the rows' last strips; the tail bars stop
# 0.33 um short of them
set pg_x [expr {[strip_x $mt_nf $mt_nf] - 0.75}]
set bar_x [expr {$pg_x - 0.55}]
foreach {yr flip} $rows {
    set dy [lsort -real [list [expr {$yr - $strap_inner * $flip}] [expr {$yr - $strap_outer * $flip}]]]
    foreach layer {m3 via2 via3} {
        rect $layer [expr {-$bar_x}] [lindex $dy 0] $bar_x [lindex $dy 1]
    }
}
set sheet_y [expr {9.0 - $strap_inner}]
foreach layer {m4 via4 m5} {
    rect $layer [expr {-$bar_x}] [expr {-$sheet_y}] $bar_x $sheet_y
}
# TopVia1 cuts keep only 0.1 um inside the painted area, and TopMetal1 must
# enclose them by 0.42 um
set inset 0.35
rect via5 [expr {-$bar_x + $inset}] [expr {-$sheet_y + $inset}] [expr {$bar_x - $inset}] [expr {$sheet_y - $inset}]

# pg: a riser on each side over every gate strap, the left one on up to
# R_F and C_F

foreach side {-1 1} {
    set x [expr {$side * $pg_x}]
    set y2 [expr {$side < 0 ? $y_pg : 11.865}]
    vline m3 $x -11.865 $y2 $riser
    foreach {yr flip} $rows {
        foreach edge {-1 1} {
            set y [expr {$yr + $edge * 2.72}]
            rect via2 [expr {$x - $riser / 2.0}] [expr {$y - 0.145}] [expr {$x + $riser / 2.0}] [expr {$y + 0.145}]
        }
    }
}

# Switch wiring. Strips jog out on Metal2 to Metal3 verticals, gates meet
# on Metal4 lines between the two rows.

set x_pbias [expr {$x_wide - 1.5}]
set x_pg [expr {$x_wide + 1.5}]
set x_settle_b [expr {$x_small + 1.5}]
set x_vdd [expr {$x_small - 1.2}]
set x_settle -1.5
set y_settle_b -23.0
set y_settle -24.3

# pbias and pg: MSP and MSN strips, MSN's pg vertical going on to MT's
# lowest gate strap
jog [expr {$x_wide - 0.255}] $x_pbias $y_p
jog [expr {$x_wide - 0.255}] $x_pbias $y_n
jog [expr {$x_wide + 0.255}] $x_pg $y_p
jog [expr {$x_wide + 0.255}] $x_pg $y_n
vline m3 $x_pbias $bottom [expr {$y_p + 0.15}]
vline m3 $x_pg [expr {$y_n - 0.15}] -11.575
rect via2 [expr {$x_pg - 0.15}] -11.865 [expr {$x_pg + 0.15}] -11.575

# pbias on to R_F's lower end
hline m2 $y_pbias [expr {$x_rf - 0.18}] [expr {$x_pbias + 0.15}]
rect via2 [expr {$x_pbias - 0.1}] [expr {$y_pbias - 0.1}] [expr {$x_pbias + 0.1}] [expr {$y_pbias + 0.1}]

# settle_b: MPT and MNT drains, MSP's gate
jog [expr {$x_small + 0.255}] $x_settle_b $y_p
jog [expr {$x_small + 0.255}] $x_settle_b [expr {$y_n - 0.18}]
vline m3 $x_settle_b [expr {$y_n - 0.33}] [expr {$y_p + 0.15}]
hline m4 $y_settle_b [expr {$x_wide - 0.15}] [expr {$x_settle_b + 0.15}]
cross34 $x_settle_b $y_settle_b
set msp_gate [expr {$y_p - $switch_gate}]
rect via2 [expr {$x_wide - 0.1}] [expr {$msp_gate - 0.145}] [expr {$x_wide + 0.1}] [expr {$msp_gate + 0.145}]
vline m3 $x_wide [expr {$msp_gate + 0.145}] [expr {$y_settle_b - 0.15}] 0.2
cross34 $x_wide $y_settle_b

# settle: MPT's lower gate down to MNT's gate, MSN's gate over on Metal4
set mpt_gate [expr {$y_p - 0.625}]
set mnt_gate [expr {$y_n + 0.375}]
set msn_gate [expr {$y_n + $switch_gate}]
foreach {x y} [list $x_small $mpt_gate $x_small $mnt_gate $x_wide $msn_gate] {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}
vline m3 $x_small [expr {$mnt_gate - 0.145}] [expr {$mpt_gate + 0.145}] 0.2
vline m3 $x_wide [expr {$msn_gate - 0.145}] [expr {$y_settle + 0.15}] 0.2
hline m4 $y_settle [expr {$x_wide - 0.15}] [expr {$x_settle + 0.15}]
cross34 $x_wide $y_settle
cross34 $x_small $y_settle
cross34 $x_settle $y_settle
vline m3 $x_settle $bottom [expr {$y_settle + 0.15}]

# vdd to MPT's source through MT's lowest source strap
jog [expr {$x_small - 0.255}] $x_vdd $y_p
vline m3 $x_vdd [expr {$y_p - 0.15}] -9.3
rect via2 [expr {$x_vdd - 0.15}] -10.15 [expr {$x_vdd + 0.15}] -9.3

# vss to MNT's source, down its strip to the substrate ring
set x_vss [expr {$x_small - 0.255}]
rect m2 [expr {$x_vss - 0.15}] [expr {$sub_bottom - 0.25}] [expr {$x_vss + 0.15}] [expr {$y_n - 0.03}]
rect m1 [expr {$x_vss - 0.3}] [expr {$sub_bottom - 0.25}] [expr {$x_vss + 0.3}] [expr {$sub_bottom + 0.75}]
rect via1 [expr {$x_vss - 0.1}] [expr {$sub_bottom + 0.3}] [expr {$x_vss + 0.1}] [expr {$sub_bottom + 0.65}]

# Capacitors

# C_F on the left in two halves side by side, since one MIM may cover at
# most 5625 um2. Bottom plates join on the vdd spine and across the gap,
# top plates across the gap and over to a stack on the pg line at R_F's
# upper end.
set cf_half 41.5
set x_cf [expr {$sub_left - 0.5 - $cf_half}]
place vtc_tail_cf $x_cf 0
rect m5 [expr {$x_cf + $cf_half - 1.0}] [expr {-$spine_y}] [expr {$spine_vdd + 0.3}] $spine_y
rect m5 [expr {$x_cf - 1.0}] -40.0 [expr {$x_cf + 1.0}] 40.0
rect m6 [expr {$x_cf - 1.5}] [expr {$y_pg - 1.1}] [expr {$x_cf + 1.5}] [expr {$y_pg + 1.1}]

set x_stack -20.9
hline m3 $y_pg [expr {$x_stack - 0.6}] [expr {$pg_x * -1 + $riser / 2.0}] 0.6
rect via2 [expr {$x_rf - 0.1}] [expr {$y_pg - 0.1}] [expr {$x_rf + 0.1}] [expr {$y_pg + 0.1}]
foreach layer {m3 via3 m4 via4 m5} {
    rect $layer [expr {$x_stack - 0.6}] [expr {$y_pg - 0.6}] [expr {$x_stack + 0.6}] [expr {$y_pg + 0.6}]
}
rect via5 [expr {$x_stack - 0.31}] [expr {$y_pg - 0.31}] [expr {$x_stack + 0.31}] [expr {$y_pg + 0.31}]
rect m6 [expr {$x_cf + $cf_half - 2.0}] [expr {$y_pg - 1.1}] [expr {$x_stack + 0.8}] [expr {$y_pg + 1.1}]

# R_F's upper end grown to the least Metal2 area
rect m2 [expr {$x_rf - 0.3}] [expr {$y_pg - 0.28}] [expr {$x_rf + 0.3}] [expr {$y_pg + 0.28}]

# C_T on the right, its bottom plate on a vss spine at the substrate ring
# and its top plate joined to the tail sheet
set ct_half 26.6
set x_ct [expr {$sub_right + 1.0 + $ct_half}]
place vtc_tail_ct $x_ct 0
set spine_vss [expr {$sub_right + 0.6}]
rect m1 [expr {$sub_right}] [expr {-$spine_y}] [expr {$spine_vss + 0.3}] $spine_y
rect via1 [expr {$spine_vss - 0.2}] [expr {-$spine_y}] [expr {$spine_vss + 0.2}] $spine_y
foreach layer {m2 via2 m3 via3 m4 via4} {
    rect $layer [expr {$spine_vss - 0.3}] [expr {-$spine_y}] [expr {$spine_vss + 0.3}] $spine_y
}
rect m5 [expr {$spine_vss - 0.3}] [expr {-$spine_y}] [expr {$x_ct - $ct_half + 1.0}] $spine_y
rect m6 [expr {-$bar_x}] [expr {-$sheet_y}] [expr {$x_ct - $ct_half + 2.0}] $sheet_y

# Ports

pin vdd m5 [expr {$x_cf + $cf_half}] [expr {-$spine_y}] [expr {$spine_vdd - 0.3}] $spine_y
pin vss m5 [expr {$spine_vss - 0.3}] [expr {-$spine_y}] [expr {$x_ct - $ct_half}] $spine_y
pin tail m6 [expr {-$bar_x}] [expr {-$sheet_y}] $bar_x $sheet_y
pin pbias m3 [expr {$x_pbias - 0.15}] $bottom [expr {$x_pbias + 0.15}] [expr {$bottom + 0.6}]
pin settle m3 [expr {$x_settle - 0.15}] $bottom [expr {$x_settle + 0.15}] [expr {$bottom + 0.6}]

save vtc_tail
select top cell
puts "vtc_tail bbox [box values]"
gds write vtc_tail
quit -noprompt
