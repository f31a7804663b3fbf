# startup: time from the enable edge to 90 % of the final tank amplitude
source [file join [file dirname [info script]] .. tools wave.tcl]

wave::run {
    set folder [wave::folder $argv]
    lassign [wave::load [file join $folder startup.raw] time outp outn en] t outp outn en
    set tank [wave::subtract $outp $outn]

    lassign [wave::range $t $en] low high
    set edges [wave::crossings $t $en -level [expr {($low + $high) / 2.0}] -edge rising]
    if {[llength $edges] != 1} {
        error "[llength $edges] rising enable edges, exactly one expected"
    }
    set enable [lindex $edges 0]

    set envelope [wave::envelope $t $tank -from $enable -minimum 1]
    set times [dict get $envelope times]
    set amplitudes [dict get $envelope amplitudes]
    lassign [wave::window $t 100e-9] from to
    set final {}
    foreach time $times amplitude $amplitudes {
        if {$time >= $from} {
            lappend final $amplitude
        }
    }
    if {[llength $final] < 50} {
        error "[llength $final] cycles in the last 100 ns, at least 50 expected"
    }
    set level [expr {[tcl::mathop::+ {*}$final] / [llength $final]}]
    set spread [expr {[tcl::mathfunc::max {*}$final] - [tcl::mathfunc::min {*}$final]}]
    set reached [wave::reach $times $amplitudes [expr {0.9 * $level}]]

    wave::note [format "enable at %.3f ns, final amplitude %.4f V" [expr {$enable * 1e9}] $level]
    wave::figure t90_ns [expr {($reached - $enable) * 1e9}] {%.2f}
    wave::figure envelope_pp_pct [expr {100.0 * $spread / $level}]
}
