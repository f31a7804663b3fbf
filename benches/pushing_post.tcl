# pushing: frequency against supply at the band's ends
source [file join [file dirname [info script]] .. tools wave.tcl]

# A tenth of a millivolt between pg and pbias moves the figure by about
# 0.7 MHz/V at fast, code 000, and by less at code 111, whose tank at 1.08 V
# and slow process still grows into the window and leaves pg up to 0.18 mV off
set landingLimit 0.25e-3

wave::run {
    set folder [wave::folder $argv]
    set supplies {1080 1140 1200 1260 1320}

    foreach code {000 111} {
        foreach millivolts $supplies {
            lassign [wave::load [file join $folder pushing_c${code}_v$millivolts.raw] time outp outn pg pbias] \
                t outp outn pg pbias
            lassign [wave::window $t 12e-9] from to
            set tank [wave::subtract $outp $outn]
            wave::settled $t $tank -from $from -to $to
            wave::cycles $t $tank -from $from -to $to -minimum 18

            # MT's gate must sit on pbias, or the tail current is off by a step
            # that the filter holds for hundreds of ns
            set landing [expr {[wave::mean $t $pg -from $from -to $to] - [wave::mean $t $pbias -from $from -to $to]}]
            if {abs($landing) > $landingLimit} {
                error [format "code %s at %d mV: pg sits %.3f mV from pbias in the window, more than %.2f mV" \
                    $code $millivolts [expr {$landing * 1e3}] [expr {$landingLimit * 1e3}]]
            }

            set frequency($millivolts) [expr {[wave::frequency $t $tank -from $from -to $to] / 1e6}]
            wave::note [format "code %s at %d mV: %.3f MHz, pg %+.3f mV from pbias" \
                $code $millivolts $frequency($millivolts) [expr {$landing * 1e3}]]
        }
        foreach lower [lrange $supplies 0 end-1] higher [lrange $supplies 1 end] {
            set slope [expr {($frequency($higher) - $frequency($lower)) * 1e3 / ($higher - $lower)}]
            wave::figure pushing_mhz_per_v [expr {abs($slope)}]
        }
    }
}
