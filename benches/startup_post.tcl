# startup: start-up, clock release and bank switch nodes after the enable edge and the code step, against a settled run
source [file join [file dirname [info script]] .. tools wave.tcl]

set nodes {a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7}

# The frequency 300 ns after the enable edge is read over the 20 ns before
# that point, and the settled frequency over the last 24 ns of the seeded run,
# whose levels are read over its last 12 ns.
set settleTime 300e-9
set settleWindow 20e-9
set seededWindow 24e-9
set levelWindow 12e-9

# The seeded run is settled once the halves of its window agree
set amplitudeDrift 0.002
set periodDrift 20e-6

# A switch node has settled once its cycle means stay within band of its level
# over the last 20 ns of the window.
set band 0.050
set reference 20e-9

# The seeded run must carry the state of the enable run before its code step
set amplitudeMatch 0.01
set switchMatch 0.002

# Vectors of a raw file as a dict by name, time included
proc load {path names} {
    set values [dict create]
    foreach name [concat time $names] vector [wave::load $path time {*}$names] {
        dict set values $name $vector
    }
    return $values
}

# The first samples of every vector up to time stop
proc before {values stop} {
    set last [lsearch -sorted -increasing -real -bisect [dict get $values time] $stop]
    dict map {name vector} $values {lrange $vector 0 $last}
}

# Fail unless the mean amplitude and the period over the two halves of the
# window agree. The deck's 12 ps step moves single zero crossings by up to
# 0.1 ps and single peaks by up to 0.3 %, which groups of five cycles would
# read as drift.
proc settledHalves {t tank from to} {
    global amplitudeDrift periodDrift
    set middle [expr {($from + $to) / 2.0}]
    foreach part {first second} start [list $from $middle] end [list $middle $to] {
        set amplitudes [dict get [wave::envelope $t $tank -from $start -to $end] amplitudes]
        if {[llength $amplitudes] < 10} {
            error [format "%d cycles in the %s half of the window, at least 10 expected" [llength $amplitudes] $part]
        }
        set amplitude($part) [expr {[tcl::mathop::+ {*}$amplitudes] / [llength $amplitudes]}]
        set period($part) [expr {1.0 / [wave::frequency $t $tank -from $start -to $end]}]
    }
    set amplitudeApart [expr {2.0 * abs($amplitude(second) - $amplitude(first)) / ($amplitude(first) + $amplitude(second))}]
    set periodApart [expr {2.0 * abs($period(second) - $period(first)) / ($period(first) + $period(second))}]
    if {$amplitudeApart > $amplitudeDrift} {
        error [format "amplitude not settled: %.4f V over the first half, %.4f V over the second (%.3f %% apart, %.3f %% allowed)" \
            $amplitude(first) $amplitude(second) [expr {100 * $amplitudeApart}] [expr {100 * $amplitudeDrift}]]
    }
    if {$periodApart > $periodDrift} {
        error [format "period not settled: %.4f ps over the first half, %.4f ps over the second (%.1f ppm apart, %.1f ppm allowed)" \
            [expr {$period(first) * 1e12}] [expr {$period(second) * 1e12}] [expr {1e6 * $periodApart}] [expr {1e6 * $periodDrift}]]
    }
}

# Mean of x over the whole tank cycles between from and to
proc cycleMean {t tank x from to} {
    set cycles [wave::cycles $t $tank -from $from -to $to -minimum 5]
    wave::mean $t $x -from [lindex $cycles 0 0] -to [lindex $cycles end 1]
}

# The code step: the one crossing of each bit that moves, the same step for
# all of them, and the codes before and after it
proc codeStep {t bits half} {
    set times {}
    set from ""
    set to ""
    foreach bit $bits name {d2 d1 d0} {
        set crossings [wave::crossings $t $bit -level $half -edge both]
        if {[llength $crossings] > 1} {
            error "[llength $crossings] edges of $name, at most one expected"
        }
        lappend times {*}$crossings
        append from [expr {[lindex $bit 0] > $half}]
        append to [expr {[lindex $bit end] > $half}]
    }
    if {![llength $times]} {
        error "no code step: the code stays at $from"
    }
    set first [tcl::mathfunc::min {*}$times]
    if {[tcl::mathfunc::max {*}$times] - $first > 1e-9} {
        error "the bits of the code step lie more than 1 ns apart"
    }
    list $first $from $to
}

# Lowest voltage of the nodes from the event to stop, and the time from the event
# to the end of the last tank cycle whose mean is more than band from the node's
# level over the last 20 ns before stop. Levels are means over whole cycles, so
# the carrier leaves no residue in them. A node still moving at stop fails.
proc window {t tank values event stop} {
    global nodes band reference
    set cycles [wave::cycles $t $tank -from $event -to $stop -minimum 20]
    set from [expr {$stop - $reference}]
    set middle [expr {$stop - $reference / 2.0}]
    set lowest ""
    set longest ""
    foreach node $nodes {
        set x [dict get $values $node]
        set minimum [lindex [wave::range $t $x -from $event -to $stop] 0]
        if {$lowest eq "" || $minimum < [lindex $lowest 0]} {
            set lowest [list $minimum $node]
        }
        set means {}
        set early {}
        set late {}
        foreach cycle $cycles {
            lassign $cycle start end
            set mean [wave::mean $t $x -from $start -to $end]
            lappend means $mean
            if {$start >= $from && $end <= $middle} {
                lappend early $mean
            } elseif {$start >= $middle} {
                lappend late $mean
            }
        }
        if {[llength $early] < 5 || [llength $late] < 5} {
            error "fewer than five whole cycles in each half of the last [format %.0f [expr {$reference * 1e9}]] ns before [format %.1f [expr {$stop * 1e9}]] ns"
        }
        set early [expr {[tcl::mathop::+ {*}$early] / [llength $early]}]
        set late [expr {[tcl::mathop::+ {*}$late] / [llength $late]}]
        set level [expr {($early + $late) / 2.0}]
        if {abs($late - $early) > 0.2 * $band} {
            error [format "%s still moves at %.1f ns: %.4f V, then %.4f V over the last %.0f ns" \
                $node [expr {$stop * 1e9}] $early $late [expr {$reference * 1e9}]]
        }
        set settle 0.0
        foreach cycle $cycles mean $means {
            if {abs($mean - $level) > $band} {
                set settle [expr {[lindex $cycle 1] - $event}]
            }
        }
        if {$longest eq "" || $settle > [lindex $longest 0]} {
            set longest [list $settle $node]
        }
    }
    list {*}$lowest {*}$longest
}

# First clock edge after the enable edge, the first high pulse, and the duty
# of the first 20 whole cycles
proc release {t clk level enable edges pulses} {
    set first [dict get $edges first]
    set high [lsearch -inline -index 2 [dict get $pulses pulses] 1]
    set duties [lrange [dict get [wave::duty $t $clk -level $level -from [expr {$first - 1e-12}]] cycles] 0 19]
    format "clk released %.2f ns after the enable edge, first high pulse %.1f ps of a %.1f ps period, duty of the first 20 cycles %.2f to %.2f %%, %d early edges, %d runt pulses" \
        [expr {($first - $enable) * 1e9}] [expr {[lindex $high 1] * 1e12}] [expr {[dict get $pulses period] * 1e12}] \
        [tcl::mathfunc::min {*}$duties] [tcl::mathfunc::max {*}$duties] [dict get $edges count] [dict get $pulses count]
}

wave::run {
    set folder [wave::folder $argv]
    set run [load [file join $folder startup.raw] [concat en d0 d1 d2 clk vdd outp outn $nodes]]
    set seeded [load [file join $folder startup_settled.raw] [concat outp outn $nodes]]
    set t [dict get $run time]
    set tank [wave::subtract [dict get $run outp] [dict get $run outn]]
    dict set run tank $tank
    set half [expr {[wave::mean $t [dict get $run vdd]] / 2.0}]
    set stop [lindex $t end]

    # events
    lassign [codeStep $t [lmap bit {d2 d1 d0} {dict get $run $bit}] $half] step startCode endCode
    set early [before $run $step]
    if {[catch {wave::startup [dict get $early time] [dict get $early tank] [dict get $early en]} growth]} {
        error "before the code step: $growth"
    }
    set enable [dict get $growth enable]
    set level [dict get $growth level]
    set low [lindex [wave::range $t [dict get $run en] -from [expr {$enable + 1e-9}]] 0]
    if {$low < $half} {
        error [format "en falls to %.3f V after the enable edge, and must stay high" $low]
    }
    set point [expr {$enable + $settleTime}]
    if {$step <= $point} {
        error [format "the code step at %.1f ns comes before the point 300 ns after the enable edge" [expr {$step * 1e9}]]
    }
    wave::note [format "code %s: enable edge at %.3f ns, step to code %s at %.3f ns" \
        $startCode [expr {$enable * 1e9}] $endCode [expr {$step * 1e9}]]

    # start-up
    wave::figure t90_ns [expr {[dict get $growth t90] * 1e9}] {%.2f}
    wave::figure envelope_pp_pct [expr {100.0 * [dict get $growth spread] / $level}]

    # clock release up to the code step
    set clk [dict get $run clk]
    set edges [wave::early_edges $t $tank $clk $half -stop $step]
    set pulses [wave::runt_pulses $t $tank $clk $half -stop $step -from $enable -to $step]
    wave::note [release $t $clk $half $enable $edges $pulses]
    wave::figure early_edges [dict get $edges count] %d
    wave::figure runt_pulses [dict get $pulses count] %d

    # bank switch nodes
    set lowest ""
    set longest ""
    foreach event [list $enable $step] end [list $step $stop] name [list "enable at code $startCode" "code $startCode to $endCode"] {
        lassign [window $t $tank $run $event $end] minimum lowNode settle slowNode
        wave::note [format "%s: lowest switch node %.4f V at %s, back within 50 mV after %.1f ns at %s" \
            $name $minimum $lowNode [expr {$settle * 1e9}] $slowNode]
        if {$lowest eq "" || $minimum < $lowest} {
            set lowest $minimum
        }
        if {$longest eq "" || $settle > $longest} {
            set longest $settle
        }
    }
    wave::figure switch_min_v $lowest {%.4f}
    wave::figure switch_settle_ns [expr {$longest * 1e9}] {%.1f}

    # Frequency 300 ns after the enable edge against the seeded run. A seeded
    # run that is not settled, or not in the enable run's state, gives no
    # reference, so this figure alone is left out and its row has no value.
    if {[catch {
        set ts [dict get $seeded time]
        set tankSettled [wave::subtract [dict get $seeded outp] [dict get $seeded outn]]
        lassign [wave::window $ts $seededWindow] seededFrom seededTo
        if {[catch {settledHalves $ts $tankSettled $seededFrom $seededTo} message]} {
            error "seeded run: $message"
        }
        set settled [wave::frequency $ts $tankSettled -from $seededFrom -to $seededTo]
        lassign [wave::window $ts $levelWindow] levelFrom levelTo
        set amplitudes [dict get [wave::envelope $ts $tankSettled -from $levelFrom -to $levelTo] amplitudes]
        set amplitude [expr {[tcl::mathop::+ {*}$amplitudes] / [llength $amplitudes]}]
        if {abs($amplitude - $level) > $amplitudeMatch * $level} {
            error [format "seeded run: amplitude %.4f V against %.4f V before the code step, more than %.1f %% apart" \
                $amplitude $level [expr {100 * $amplitudeMatch}]]
        }
        foreach node $nodes {
            set running [cycleMean $t $tank [dict get $run $node] [expr {$step - $reference}] $step]
            set seededLevel [cycleMean $ts $tankSettled [dict get $seeded $node] $levelFrom $levelTo]
            if {abs($seededLevel - $running) > $switchMatch} {
                error [format "seeded run: %s at %.4f V against %.4f V before the code step, more than %.0f mV apart" \
                    $node $seededLevel $running [expr {1e3 * $switchMatch}]]
            }
        }
        set frequency [wave::frequency $t $tank -from [expr {$point - $settleWindow}] -to $point]
        set error [expr {1e6 * ($frequency - $settled) / $settled}]
    } message]} {
        wave::note "no settled reference: $message"
    } else {
        wave::note [format "final amplitude %.4f V, seeded run %.4f V, %.3f MHz settled, %.3f MHz at 300 ns (%+.1f ppm)" \
            $level $amplitude [expr {$settled / 1e6}] [expr {$frequency / 1e6}] $error]
        wave::figure frequency_error_ppm [expr {abs($error)}] {%.1f}
    }
}
