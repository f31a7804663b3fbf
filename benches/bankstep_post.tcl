# bankstep: lowest bank switch-node voltage and its settling after an enable edge and code steps
source [file join [file dirname [info script]] .. tools wave.tcl]

set nodes {a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7}
set band 0.050
set reference 20e-9

# The one crossing of a logic input through half the supply, in the given direction
proc edge {t x direction what} {
    lassign [wave::range $t $x] low high
    set times [wave::crossings $t $x -level [expr {($low + $high) / 2.0}] -edge $direction]
    if {[llength $times] != 1} {
        error "[llength $times] $direction edges of $what, exactly one expected"
    }
    lindex $times 0
}

# Lowest voltage over the nodes between two times, with the node that reached it
proc lowest {t values from to} {
    global nodes
    set result ""
    foreach node $nodes {
        set minimum [lindex [wave::range $t [dict get $values $node] -from $from -to $to] 0]
        if {$result eq "" || $minimum < [lindex $result 0]} {
            set result [list $minimum $node]
        }
    }
    return $result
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
    set longest ""
    foreach node $nodes {
        set x [dict get $values $node]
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
    list {*}[lowest $t $values $event $stop] {*}$longest
}

proc report {name result} {
    lassign $result minimum lowNode settle slowNode
    wave::note [format "%s: lowest %.4f V at %s, back within 50 mV after %.1f ns at %s" \
        $name $minimum $lowNode [expr {$settle * 1e9}] $slowNode]
    wave::figure switch_min_v $minimum {%.4f}
    wave::figure switch_settle_ns [expr {$settle * 1e9}] {%.1f}
}

wave::run {
    set folder [wave::folder $argv]

    foreach {run direction} {up rising down falling} {
        set names [concat time en d2 outp outn $nodes]
        set vectors [wave::load [file join $folder bankstep_$run.raw] {*}$names]
        set values [dict create]
        foreach name $names vector $vectors {
            dict set values $name $vector
        }
        set t [dict get $values time]
        set tank [wave::subtract [dict get $values outp] [dict get $values outn]]
        set step [edge $t [dict get $values d2] $direction "d2 in the $run run"]
        set stop [lindex $t end]

        if {$run eq "up"} {
            set enable [edge $t [dict get $values en] rising "en in the $run run"]
            if {$step <= $enable} {
                error "the code step in the up run comes before the enable edge"
            }
            report "enable at code 000" [window $t $tank $values $enable $step]
            report "code 000 to 111" [window $t $tank $values $step $stop]
        } else {
            # The down run starts enabled, so en must stay high throughout
            lassign [wave::range $t [dict get $values en]] low high
            if {$low < 0.5 * $high} {
                error "en falls to [format %.3f $low] V in the down run, which must run enabled"
            }
            report "code 111 to 000" [window $t $tank $values $step $stop]
        }
    }
}
