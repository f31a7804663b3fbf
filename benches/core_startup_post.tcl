# core_startup: time to 90 % of the final amplitude after the enable edge
source [file join [file dirname [info script]] .. tools wave.tcl]

# The final amplitude is the mean over the last 36 ns of each run, at least
# 56 cycles at the slow corner. The amplitude peaks just after the growth
# and then sinks by a few percent as the bank and tail settle, so a window
# soon after the peak reads a later t90, never an earlier one. A window that
# still grows holds no final amplitude and fails.
set finalWindow 36e-9
set growthLimit 0.005

wave::run {
    set folder [wave::folder $argv]
    foreach code {000 111} {
        lassign [wave::load [file join $folder core_startup_c$code.raw] time outp outn en] t outp outn en
        set tank [wave::subtract $outp $outn]
        if {[catch {wave::startup $t $tank $en -final $finalWindow} growth]} {
            error "code $code: $growth"
        }

        # growth left in the final window
        lassign [wave::window $t $finalWindow] from to
        set amplitudes [dict get [wave::envelope $t $tank -from $from -minimum 10] amplitudes]
        set head [expr {[tcl::mathop::+ {*}[lrange $amplitudes 0 4]] / 5.0}]
        set tail [expr {[tcl::mathop::+ {*}[lrange $amplitudes end-4 end]] / 5.0}]
        if {$tail > (1.0 + $growthLimit) * $head} {
            error [format "code %s: the amplitude still grows over the final %.0f ns, from %.4f V to %.4f V" \
                $code [expr {$finalWindow * 1e9}] $head $tail]
        }

        wave::note [format "code %s: enable at %.3f ns, final amplitude %.4f V, %+.2f %% over the final window" \
            $code [expr {[dict get $growth enable] * 1e9}] [dict get $growth level] [expr {100.0 * ($tail / $head - 1.0)}]]
        wave::figure t90_ns [expr {[dict get $growth t90] * 1e9}] {%.2f}
    }
}
