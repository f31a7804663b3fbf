# powerup: clock release after ibias appears with en high, and the disable edge
source [file join [file dirname [file normalize [info script]]] .. tools wave.tcl]

# clk must have settled low this long after the disable edge
set quiet 5e-9

# Tank amplitude at time, interpolated between the per-cycle envelope points
proc amplitudeAt {envelope time} {
    set times [dict get $envelope times]
    set amplitudes [dict get $envelope amplitudes]
    set index [lsearch -sorted -increasing -real -bisect $times $time]
    if {$index < 0} {
        return [lindex $amplitudes 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $amplitudes end]
    }
    lassign [lrange $times $index $index+1] before after
    lassign [lrange $amplitudes $index $index+1] low high
    expr {$low + ($high - $low) * ($time - $before) / ($after - $before)}
}

wave::run {
    set folder [wave::folder $argv]
    lassign [wave::load [file join $folder powerup.raw] time outp outn en clk vdd] t outp outn en clk vdd
    set tank [wave::subtract $outp $outn]
    set level [expr {[wave::mean $t $vdd] / 2.0}]

    # disable edge
    if {[lindex $en 0] < $level} {
        error "en starts low, it must be high from the start"
    }
    set falls [wave::crossings $t $en -level $level -edge falling]
    if {[llength $falls] != 1 || [llength [wave::crossings $t $en -level $level -edge rising]]} {
        error "en must fall exactly once and never rise"
    }
    set disable [lindex $falls 0]
    if {[lindex $t end] - $disable < 2.0 * $quiet} {
        error "the run ends [wave::Time [expr {[lindex $t end] - $disable}]] after the disable edge, too short to see clk stop"
    }

    # release before the disable edge, pulses over the whole run
    set edges [wave::early_edges $t $tank $clk $level -stop $disable]
    set pulses [wave::runt_pulses $t $tank $clk $level -stop $disable]
    set last [lindex [dict get $pulses pulses] end]
    set stopped [expr {[lindex $last 0] + [lindex $last 1]}]
    if {[lindex $clk end] >= $level || $stopped > $disable + $quiet} {
        error [format "clk has not settled low %s after the disable edge" [wave::Time $quiet]]
    }

    # tank at release against its settled amplitude
    set release [dict get $edges first]
    set envelope [wave::envelope $t $tank -to $disable -minimum 1]
    set share [expr {[amplitudeAt $envelope $release] / [dict get $edges amplitude]}]

    set high [lsearch -inline -index 2 [dict get $pulses pulses] 1]
    wave::note [format "clk released at %.2f ns on a tank at %.1f %% of its settled %.3f V, ran %.1f ns before the disable edge" \
        [expr {$release * 1e9}] [expr {100.0 * $share}] [dict get $edges amplitude] [expr {($disable - $release) * 1e9}]]
    wave::note [format "first high pulse %.1f ps of a %.1f ps period, last edge %.3f ns after the disable edge, shortest pulses %.1f ps high and %.1f ps low" \
        [expr {[lindex $high 1] * 1e12}] [expr {[dict get $pulses period] * 1e12}] [expr {($stopped - $disable) * 1e9}] \
        [expr {[dict get $pulses shortest_high] * 1e12}] [expr {[dict get $pulses shortest_low] * 1e12}]]
    wave::figure early_edges [dict get $edges count] %d
    wave::figure runt_pulses [dict get $pulses count] %d
}
