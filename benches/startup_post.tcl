# startup: amplitude, frequency and clock release after the enable edge, codes 000 and 111
source [file join [file dirname [info script]] .. tools wave.tcl]

# The frequency 300 ns after the edge is read over the 20 ns before that
# point, and the settled frequency over the last 40 ns of the run, once the
# last 80 ns have been checked for settling.
set settleTime 300e-9
set settleWindow 20e-9
set finalWindow 40e-9
set steadyWindow 80e-9

# First edge after the enable edge, the first high pulse, and the duty of
# the first 20 whole cycles
proc release {code t clk level enable edges pulses} {
    set first [dict get $edges first]
    set high [lsearch -inline -index 2 [dict get $pulses pulses] 1]
    set duties [lrange [dict get [wave::duty $t $clk -level $level -from [expr {$first - 1e-12}]] cycles] 0 19]
    format "code %s: clk released %.2f ns after the enable edge, first high pulse %.1f ps of a %.1f ps period, duty of the first 20 cycles %.2f to %.2f %%, %d early edges, %d runt pulses" \
        $code [expr {($first - $enable) * 1e9}] [expr {[lindex $high 1] * 1e12}] [expr {[dict get $pulses period] * 1e12}] \
        [tcl::mathfunc::min {*}$duties] [tcl::mathfunc::max {*}$duties] [dict get $edges count] [dict get $pulses count]
}

wave::run {
    set folder [wave::folder $argv]
    set earlyEdges {}
    set runtPulses {}
    foreach code {000 111} {
        lassign [wave::load [file join $folder startup_c$code.raw] time outp outn en clk vdd] t outp outn en clk vdd
        set tank [wave::subtract $outp $outn]

        if {[catch {wave::startup $t $tank $en} growth]} {
            error "code $code: $growth"
        }
        set enable [dict get $growth enable]
        set level [dict get $growth level]

        # frequency
        lassign [wave::window $t $steadyWindow] from to
        wave::settled $t $tank -from $from -to $to
        lassign [wave::window $t $finalWindow] from to
        set stop [expr {$enable + $settleTime}]
        if {$stop > $from} {
            error "code $code: the run ends [wave::Time [expr {$to - $stop}]] after the settling point, too short for a settled reference"
        }
        set settled [wave::frequency $t $tank -from $from -to $to]
        set early [wave::frequency $t $tank -from [expr {$stop - $settleWindow}] -to $stop]
        set error [expr {1e6 * abs($early - $settled) / $settled}]

        wave::note [format "code %s: enable at %.3f ns, final amplitude %.4f V, %.3f MHz settled, %.3f MHz at 300 ns" \
            $code [expr {$enable * 1e9}] $level [expr {$settled / 1e6}] [expr {$early / 1e6}]]
        wave::figure t90_ns [expr {[dict get $growth t90] * 1e9}] {%.2f}
        wave::figure envelope_pp_pct [expr {100.0 * [dict get $growth spread] / $level}]
        wave::figure frequency_error_ppm $error {%.1f}

        # clock release
        set level [expr {[wave::mean $t $vdd] / 2.0}]
        if {[catch {
            set edges [wave::early_edges $t $tank $clk $level]
            set pulses [wave::runt_pulses $t $tank $clk $level]
        } message]} {
            error "code $code: $message"
        }
        lappend earlyEdges [dict get $edges count]
        lappend runtPulses [dict get $pulses count]
        wave::note [release $code $t $clk $level $enable $edges $pulses]
    }
    wave::figure early_edges [tcl::mathfunc::max {*}$earlyEdges] %d
    wave::figure runt_pulses [tcl::mathfunc::max {*}$runtPulses] %d
}
