# pushing: frequency against supply at the band's ends
source [file join [file dirname [info script]] .. tools wave.tcl]

wave::run {
    set folder [wave::folder $argv]
    set supplies {1080 1140 1200 1260 1320}

    foreach code {000 111} {
        foreach millivolts $supplies {
            lassign [wave::load [file join $folder pushing_c${code}_v$millivolts.raw] time outp outn] t outp outn
            lassign [wave::window $t 12e-9] from to
            set tank [wave::subtract $outp $outn]
            wave::settled $t $tank -from $from -to $to
            wave::cycles $t $tank -from $from -to $to -minimum 18
            set frequency($millivolts) [expr {[wave::frequency $t $tank -from $from -to $to] / 1e6}]
            wave::note [format "code %s at %d mV: %.3f MHz" $code $millivolts $frequency($millivolts)]
        }
        foreach lower [lrange $supplies 0 end-1] higher [lrange $supplies 1 end] {
            set slope [expr {($frequency($higher) - $frequency($lower)) * 1e3 / ($higher - $lower)}]
            wave::figure pushing_mhz_per_v [expr {abs($slope)}]
        }
    }
}
