# Phase-modulation spur

proc dbc {beta} {
    expr {20.0 * log10(abs($beta) / 2.0)}
}

proc betaFor {level} {
    expr {2.0 * pow(10.0, $level / 20.0)}
}

# A differential tank at 1.8 GHz modulated by beta at 100 MHz, and a supply
# with the given ripple at 100 MHz and 5 mV at the carrier, over 30 ns at 2 ps.
# The carrier tone leaks about 15 uV into the 30 ns ripple fit, so ripple
# checks allow 20 to 30 uV.
proc spurCase {beta ripple args} {
    set options [dict merge {-modulation 0.4 -carrier 1.8e9 -step 2e-12} $args]
    set t [cases::grid [dict get $options -step] 30e-9]
    set supply [cases::supply $t 1.2 $ripple 100e6 0.0 0.005 [dict get $options -carrier]]
    set tank [cases::modulated $t [dict get $options -carrier] 0.8 $beta 100e6 [dict get $options -modulation]]
    lassign [cases::pair $tank 0.6] outp outn
    set outp [cases::add $outp [lmap value $supply {expr {0.5 * ($value - 1.2)}}]]
    set outn [cases::add $outn [lmap value $supply {expr {0.5 * ($value - 1.2)}}]]
    list $t [wave::subtract $outp $outn] $supply
}

test "spur: -55 dBc at 10 mV reads -55 dBc" {
    lassign [spurCase [betaFor -55.0] 0.010] t tank supply
    set result [wave::spur $t $tank $supply]
    near [dict get $result spur] -55.0 0.1 spur
    near [dict get $result raw] -55.0 0.1 "spur as simulated"
    near [dict get $result ripple] 10.0 0.02 "ripple in mV"
    # the modulation pulls the straight-line carrier estimate by a few ppm,
    # which the fit's own linear term takes up
    near [dict get $result carrier] 1.8e9 36e3 carrier
    same [dict get $result crossings] 54 crossings
}

test "spur: -40 dBc with both edges" {
    lassign [spurCase [betaFor -40.0] 0.010] t tank supply
    set result [wave::spur $t $tank $supply -edges both]
    near [dict get $result spur] -40.0 0.1 spur
    same [dict get $result crossings] 108 crossings
}

test "spur: the spur is scaled to exactly 10 mV" {
    lassign [spurCase [betaFor -50.0] 0.0104] t tank supply
    set result [wave::spur $t $tank $supply]
    near [dict get $result ripple] 10.4 0.02 "ripple in mV"
    near [dict get $result raw] -50.0 0.1 "spur as simulated"
    near [dict get $result spur] [expr {-50.0 + 20.0 * log10(10.0 / 10.4)}] 0.05 "spur at 10 mV"
}

test "spur: -45 dBc is not read as -51 dBc" {
    lassign [spurCase [betaFor -45.0] 0.010] t tank supply
    set result [wave::spur $t $tank $supply]
    near [dict get $result spur] -45.0 0.1 spur
    near [dict get $result beta] [betaFor -45.0] [expr {0.02 * [betaFor -45.0]}] beta
}

test "spur: sign and phase of the modulation do not matter" {
    set beta [betaFor -55.0]
    foreach sign {1.0 -1.0} {
        foreach modulation {0.0 1.5708 3.0 4.5} {
            lassign [spurCase [expr {$sign * $beta}] 0.010 -modulation $modulation] t tank supply
            near [dict get [wave::spur $t $tank $supply -edges both] spur] -55.0 0.1 \
                "spur for sign $sign at $modulation rad"
        }
    }
}

test "spur: an inverted tank reads the same" {
    lassign [spurCase [betaFor -55.0] 0.010] t tank supply
    set inverted [lmap value $tank {expr {-$value}}]
    near [dict get [wave::spur $t $inverted $supply] spur] -55.0 0.1 spur
}

test "spur: a carrier off 1.8 GHz reads the same" {
    lassign [spurCase [betaFor -55.0] 0.010 -carrier 1.7431e9] t tank supply
    set result [wave::spur $t $tank $supply]
    near [dict get $result spur] -55.0 0.1 spur
    near [dict get $result carrier] 1.7431e9 36e3 carrier
}

test "spur: an unmodulated tank has no spur to speak of" {
    lassign [spurCase 0.0 0.010] t tank supply
    set result [wave::spur $t $tank $supply]
    if {[dict get $result spur] > -100.0} {
        error "spur of an unmodulated tank is [dict get $result spur] dBc"
    }
}

test "spur: 9 mV of ripple fails" {
    lassign [spurCase [betaFor -55.0] 0.009] t tank supply
    set message [fails {wave::spur $t $tank $supply} "supply ripple at 100 MHz is * mV, outside 9.500 to 10.500 mV"]
    near [lindex $message 6] 9.0 0.03 "ripple in mV"
}

test "spur: 11 mV of ripple fails" {
    lassign [spurCase [betaFor -55.0] 0.011] t tank supply
    set message [fails {wave::spur $t $tank $supply} "supply ripple at 100 MHz is * mV, outside 9.500 to 10.500 mV"]
    near [lindex $message 6] 11.0 0.03 "ripple in mV"
}

test "spur: 9.6 and 10.4 mV of ripple pass" {
    foreach ripple {0.0096 0.0104} {
        lassign [spurCase [betaFor -55.0] $ripple] t tank supply
        near [dict get [wave::spur $t $tank $supply] ripple] [expr {$ripple * 1e3}] 0.02 "ripple in mV"
    }
}

test "spur: a window with too few crossings fails" {
    lassign [spurCase [betaFor -55.0] 0.010] t tank supply
    fails {wave::spur $t $tank $supply -from 0 -to 20e-9} "36 zero crossings*at least 50 needed"
    fails {wave::spur $t $tank $supply -edges falling} "edges must be rising or both*"
}
