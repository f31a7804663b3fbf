# vtc_tank layout: the drawn core, tail above the quad and the bank below it

drc off
random seed 1

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Instances take the schematic's names, so that the nets that the cells
# label keep their schematic names when the whole is flattened
proc place {name instance x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [snap $x]um [snap $y]um
    identify $instance
}

proc square {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cell edges and pins, in each cell's own coordinates
set core_top 30.1
set core_bottom -17.68
set core_riser 18.235
set core_bar 4.0
set core_bar_end -2.3
set foot_ring -16.68
set foot_ring_x 15.175
set foot_source -13.11
set tail_bottom -36.0
set tail_sheet 8.7
set tail_strap 10.58
set tail_pbias -10.5
set tail_settle -1.5
set tail_left -105.5
set cf_bottom -40.6
set bank_top 106.65
set bank_bottom -144.5
set bank_bar 18.0
set bank_bar_half 4.0
set bank_spine -38.0
set bank_en 0.8
set bank_vss 0.0
set bank_unit_pitch 21.5
set bank_node_x 8.3
set bank_node_y 0.725
set vss_spine 39.5

set gap 3.0
set tail_y [expr {$core_top + $gap - $tail_bottom}]
set bank_y [expr {$core_bottom - 1.0 - $bank_top}]

load vtc_tank
box values 0 0 0 0
place vtc_core xcore 0 0
place vtc_tail xtail 0 $tail_y
place vtc_bank xbank 0 $bank_y

# tail: TopMetal1 from the tail's sheet down into the gap, across it, and
# down through via stacks onto the quad's two tail risers. Each stack carries
# half the tail current, so it has four TopVia1 cuts and a 1.2 um riser.
set bar_low [expr {$core_top + 0.2}]
set bar_high [expr {$core_top + 2.9}]
rect m6 [expr {-$tail_strap}] $bar_low $tail_strap [expr {$tail_y - $tail_sheet + 1.0}]
rect m6 [expr {-$core_riser - 1.3}] $bar_low [expr {$core_riser + 1.3}] $bar_high
set stack_y [expr {($bar_low + $bar_high) / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $core_riser}]
    rect m3 [expr {$x - 0.6}] [expr {$core_top - 0.6}] [expr {$x + 0.6}] $stack_y
    foreach layer {m3 m4 m5} {
        square $layer $x $stack_y 1.1
    }
    square via3 $x $stack_y 1.0
    square via4 $x $stack_y 1.0
    square via5 $x $stack_y 0.73
}

# vss: the quad's outer ring up to the tail's substrate ring
foreach side {-1 1} {
    set x [expr {$side * 14.0}]
    rect m1 [expr {$x - 0.3}] [expr {$core_top - 1.0}] [expr {$x + 0.3}] [expr {$tail_y + $tail_bottom + 1.0}]
}

# pbias and settle: down from the tail's pins and out to the left edge on Metal2
foreach x [list $tail_pbias $tail_settle] y [list [expr {$core_top + 2.3}] [expr {$core_top + 1.5}]] {
    set pin_bottom [expr {$tail_y + $tail_bottom}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$pin_bottom + 0.3}]
    square via2 $x $y
    rect m2 $tail_left [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# en: the bank's en line up onto the quad's en pin
set bank_edge [expr {$bank_y + $bank_top}]
rect m4 [expr {$bank_en - 0.15}] [expr {$bank_edge - 0.3}] [expr {$bank_en + 0.15}] [expr {$core_bottom + 0.45}]
square via3 $bank_en [expr {$core_bottom + 0.3}]

# vss: the bank's vss line up onto the foot switch's ring, beside the en risers
set x -1.5
rect m4 [expr {$bank_vss - 0.15}] [expr {$bank_edge - 0.3}] [expr {$bank_vss + 0.15}] [expr {$bank_edge + 0.3}]
rect m4 [expr {$x - 0.15}] [expr {$bank_edge}] [expr {$bank_vss + 0.15}] [expr {$bank_edge + 0.3}]
rect m4 [expr {$x - 0.15}] [expr {$bank_edge}] [expr {$x + 0.15}] [expr {$foot_ring + 0.33}]
rect m1 [expr {$x - 0.3}] [expr {$foot_ring - 0.75}] [expr {$x + 0.3}] $foot_ring
square via1 $x [expr {$foot_ring - 0.5}]
rect m2 [expr {$x - 0.15}] [expr {$foot_ring - 0.65}] [expr {$x + 0.15}] [expr {$foot_ring + 0.33}]
rect m3 [expr {$x - 0.15}] [expr {$foot_ring - 0.12}] [expr {$x + 0.15}] [expr {$foot_ring + 0.38}]
square via2 $x [expr {$foot_ring + 0.13}]
square via3 $x [expr {$foot_ring + 0.13}]

# vss: the foot switch's source strap out past its ring on both sides, up to
# a Metal5 bar under the quad and down a Metal5 spine beside the bank to the
# vss pin. The tail current returns this way, not over the bank's narrow vss
# line.
foreach side {-1 1} {
    set inner [expr {$side * ($foot_ring_x)}]
    set outer [expr {$side * ($foot_ring_x + 3.0)}]
    rect m2 [expr {min($inner, $outer)}] [expr {$foot_source - 1.65}] [expr {max($inner, $outer)}] $foot_source
    set x1 [expr {$side * ($foot_ring_x + 1.1)}]
    set x2 [expr {$side * ($foot_ring_x + 2.9)}]
    foreach layer {via2 via3 via4} {
        rect $layer [expr {min($x1, $x2)}] [expr {$foot_source - 1.55}] [expr {max($x1, $x2)}] [expr {$foot_source - 0.1}]
    }
}
set vss_bar [expr {$foot_source - 1.65}]
rect m5 [expr {-$foot_ring_x - 3.0}] $vss_bar [expr {$vss_spine + 1.5}] [expr {$vss_bar + 2.0}]
rect m5 [expr {$vss_spine - 1.5}] [expr {$bank_y + $bank_bottom}] [expr {$vss_spine + 1.5}] [expr {$vss_bar + 2.0}]

# vdd: a Metal5 strap from C_F's bottom plate down to the bank's vdd spine
rect m5 [expr {$bank_spine - 1.0}] [expr {$bank_edge - 2.0}] [expr {$bank_spine + 1.0}] [expr {$tail_y + $cf_bottom + 1.0}]

# outp and outn: the quad's bars down and out onto the bank's bars, the same
# for both
foreach side {-1 1} {
    set inner [expr {$side * ($core_bar - 2.0)}]
    set outer [expr {$side * ($core_bar + 2.0)}]
    set far [expr {$side * ($bank_bar + $bank_bar_half)}]
    rect m7 [expr {min($inner, $outer)}] [expr {$bank_edge + 3.0}] [expr {max($inner, $outer)}] $core_bar_end
    rect m7 [expr {min($inner, $far)}] [expr {$bank_edge - 1.0}] [expr {max($inner, $far)}] [expr {$bank_edge + 3.0}]
}

# The bank's switch nodes, named as the bank names them. Units of one bit
# can't be told apart, and only labels of the top cell name a net.
foreach unit {4 5 2 1 3 6 7} index {0 1 2 3 4 5 6} {
    set y [expr {$bank_y + (3 - $index) * $bank_unit_pitch}]
    foreach net [list a$unit b$unit] side {-1 1} {
        set x [expr {$side * $bank_node_x}]
        set yn [expr {$y - $side * $bank_node_y}]
        rect m4 [expr {$x - 0.3}] [expr {$yn - 0.3}] [expr {$x + 0.3}] [expr {$yn + 0.3}]
        label xbank_$net c m4
    }
}

# Ports: the coil's leads land on the bars' lower ends

set bottom [expr {$bank_y + $bank_bottom}]
foreach net {outp outn} side {-1 1} {
    set x [expr {$side * $bank_bar}]
    pin $net m7 [expr {$x - $bank_bar_half}] $bottom [expr {$x + $bank_bar_half}] [expr {$bottom + 4.0}]
}
pin tail m6 [expr {-$tail_strap}] [expr {$bar_high + 2.0}] $tail_strap [expr {$bar_high + 4.0}]
foreach net {d2 d1 d0 vb} x {-52.7 -53.9 -55.1 -51.5} {
    pin $net m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.6}]
}
pin en m5 [expr {$bank_en - 0.15}] $bottom [expr {$bank_en + 0.15}] [expr {$bottom + 0.6}]
pin vss m5 [expr {$vss_spine - 1.5}] $bottom [expr {$vss_spine + 1.5}] [expr {$bottom + 2.0}]
foreach net {pbias settle} y [list [expr {$core_top + 2.3}] [expr {$core_top + 1.5}]] {
    pin $net m2 $tail_left [expr {$y - 0.15}] [expr {$tail_left + 0.6}] [expr {$y + 0.15}]
}
pin vdd m5 [expr {$bank_spine - 1.0}] 0 [expr {$bank_spine + 1.0}] 2.0

save vtc_tank
select top cell
puts "vtc_tank bbox [box values]"
gds write vtc_tank
quit -noprompt
