# startup_mc: start-up time and settled amplitude of one mismatch sample
source [file join [file dirname [info script]] .. tools wave.tcl]

wave::run {
    set folder [wave::folder $argv]
    lassign [wave::load [file join $folder startup_mc.raw] time outp outn en] t outp outn en
    set growth [wave::startup $t [wave::subtract $outp $outn] $en]
    wave::note [format "enable at %.3f ns, final amplitude %.4f V" \
        [expr {[dict get $growth enable] * 1e9}] [dict get $growth level]]
    wave::figure t90_ns [expr {[dict get $growth t90] * 1e9}] {%.2f}
    wave::figure envelope_pp_pct [expr {100.0 * [dict get $growth spread] / [dict get $growth level]}]
}
