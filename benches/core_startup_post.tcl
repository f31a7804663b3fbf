# core_startup: time to 90 % of the final amplitude after the enable edge
source [file join [file dirname [info script]] .. tools wave.tcl]

# The final amplitude is the mean over the last 60 ns, which starts 100 ns
# after the edge, well after the slowest growth.
set finalWindow 60e-9

wave::run {
    set folder [wave::folder $argv]
    foreach code {000 111} {
        lassign [wave::load [file join $folder core_startup_c$code.raw] time outp outn en] t outp outn en
        set tank [wave::subtract $outp $outn]
        if {[catch {wave::startup $t $tank $en -final $finalWindow} growth]} {
            error "code $code: $growth"
        }
        wave::note [format "code %s: enable at %.3f ns, final amplitude %.4f V" \
            $code [expr {[dict get $growth enable] * 1e9}] [dict get $growth level]]
        wave::figure t90_ns [expr {[dict get $growth t90] * 1e9}] {%.2f}
    }
}
