# powerup: clock release after ibias appears with en high, and the disable edge, codes 000 and 111
source [file join [file dirname [file normalize [info script]]] .. tools wave.tcl]

# clk must have settled low this long after the disable edge
set quiet 5e-9

wave::run {
    set folder [wave::folder $argv]
    set earlyEdges {}
    set runtPulses {}
    foreach code {000 111} {
        lassign [wave::load [file join $folder powerup_c$code.raw] time outp outn en clk vdd] t outp outn en clk vdd
        set tank [wave::subtract $outp $outn]
        set level [expr {[wave::mean $t $vdd] / 2.0}]

        # disable edge
        if {[lindex $en 0] < $level} {
            error "code $code: en starts low, it must be high from the start"
        }
        set falls [wave::crossings $t $en -level $level -edge falling]
        if {[llength $falls] != 1 || [llength [wave::crossings $t $en -level $level -edge rising]]} {
            error "code $code: en must fall exactly once and never rise"
        }
        set disable [lindex $falls 0]
        if {[lindex $t end] - $disable < 2.0 * $quiet} {
            error "code $code: the run ends [wave::Time [expr {[lindex $t end] - $disable}]] after the disable edge, too short to see clk stop"
        }

        # release before the disable edge, pulses over the whole run
        if {[catch {
            set edges [wave::early_edges $t $tank $clk $level -stop $disable]
            set pulses [wave::runt_pulses $t $tank $clk $level -stop $disable]
        } message]} {
            error "code $code: $message"
        }
        set last [lindex [dict get $pulses pulses] end]
        set stopped [expr {[lindex $last 0] + [lindex $last 1]}]
        if {[lindex $clk end] >= $level || $stopped > $disable + $quiet} {
            error [format "code %s: clk has not settled low %s after the disable edge" $code [wave::Time $quiet]]
        }
        lappend earlyEdges [dict get $edges count]
        lappend runtPulses [dict get $pulses count]

        set high [lsearch -inline -index 2 [dict get $pulses pulses] 1]
        wave::note [format "code %s: clk released at %.2f ns, first high pulse %.1f ps of a %.1f ps period, last edge %.3f ns after the disable edge, shortest pulses %.1f ps high and %.1f ps low, %d early edges, %d runt pulses" \
            $code [expr {[dict get $edges first] * 1e9}] [expr {[lindex $high 1] * 1e12}] [expr {[dict get $pulses period] * 1e12}] \
            [expr {($stopped - $disable) * 1e9}] [expr {[dict get $pulses shortest_high] * 1e12}] [expr {[dict get $pulses shortest_low] * 1e12}] \
            [dict get $edges count] [dict get $pulses count]]
    }
    wave::figure early_edges [tcl::mathfunc::max {*}$earlyEdges] %d
    wave::figure runt_pulses [tcl::mathfunc::max {*}$runtPulses] %d
}
