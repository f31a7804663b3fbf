# band: frequency, steps, swing, duty, power and headroom at every code
source [file join [file dirname [info script]] .. tools wave.tcl]

wave::run {
    set folder [wave::folder $argv]
    set codes {000 001 010 011 100 101 110 111}

    foreach code $codes {
        lassign [wave::load [file join $folder band_c$code.raw] time outp outn clk vdd tail isup] \
            t outp outn clk vdd tail isup
        lassign [wave::window $t 12e-9] from to
        set tank [wave::subtract $outp $outn]
        wave::settled $t $tank -from $from -to $to
        wave::cycles $t $tank -from $from -to $to -minimum 18

        set frequency($code) [expr {[wave::frequency $t $tank -from $from -to $to] / 1e6}]
        set supply [wave::mean $t $vdd -from $from -to $to]
        set half [expr {$supply / 2.0}]
        set amplitude [tcl::mathfunc::min {*}[dict get [wave::envelope $t $tank -from $from -to $to] amplitudes]]
        set duty [dict get [wave::duty $t $clk -level $half -from $from -to $to] worst]
        set clockSwing [dict get [wave::swing $t $clk -level $half -from $from -to $to] smallest]
        set power [wave::mean $t [wave::multiply $vdd $isup] -from $from -to $to]
        set headroom [expr {$supply - [wave::mean $t $tail -from $from -to $to]}]
        lassign [wave::range $t $vdd -from $from -to $to] low high

        wave::note [format "code %s: %.2f MHz, %.3f V tank, %.2f %% duty, %.2f mW" \
            $code $frequency($code) $amplitude $duty [expr {$power * 1e3}]]
        wave::figure duty_pct $duty
        wave::figure clk_swing_pct [expr {100.0 * $clockSwing / $supply}]
        wave::figure tank_swing_v $amplitude {%.4f}
        wave::figure power_mw [expr {$power * 1e3}]
        wave::figure tail_vsd_mv [expr {$headroom * 1e3}] {%.1f}
        wave::figure vdd_ripple_mv [expr {($high - $low) * 1e3 / 2.0}]
    }

    # steps fall as the code rises, so each is the lower code's frequency less the next
    foreach lower [lrange $codes 0 end-1] higher [lrange $codes 1 end] {
        wave::figure step_mhz [expr {$frequency($lower) - $frequency($higher)}]
    }
    set all [lmap code $codes {set frequency($code)}]
    wave::figure f_top_mhz [tcl::mathfunc::max {*}$all]
    wave::figure f_bottom_mhz [tcl::mathfunc::min {*}$all]
    wave::figure f_nominal_mhz $frequency(011)
}
