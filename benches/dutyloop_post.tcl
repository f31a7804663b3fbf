# dutyloop: overshoot of clk's duty after the step of the disturbance
source [file join [file dirname [file normalize [info script]]] .. tools wave.tcl]

# Step time of benches/dutyloop.sp and the windows that give the levels
set steps {70e-9}
set levelWindow 20e-9

wave::run {
    set folder [wave::folder $argv]
    lassign [wave::load [file join $folder dutyloop.raw] time clk vdd] t clk vdd
    set level [expr {[wave::mean $t $vdd] / 2.0}]

    # per-cycle duty
    set track [wave::duty_track $t $clk -level $level -from [expr {[lindex $steps 0] - 2 * $levelWindow}]]
    set times [dict get $track times]
    set duties [dict get $track duties]

    set bounds [concat $steps [lindex $t end]]
    foreach start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] {
        if {[catch {wave::overshoot $times $duties $start $stop -window $levelWindow} response]} {
            error [format "step at %.0f ns: %s" [expr {$start * 1e9}] $response]
        }
        if {abs([dict get $response step]) < 0.1} {
            error [format "the step at %.0f ns moves the duty by %.3f %%, too little to judge" \
                [expr {$start * 1e9}] [dict get $response step]]
        }
        wave::note [format "step at %.0f ns: duty %.3f to %.3f %%, peak %.3f ns after the step" \
            [expr {$start * 1e9}] [dict get $response before] [dict get $response after] \
            [expr {([dict get $response peak] eq "" ? 0.0 : [dict get $response peak] - $start) * 1e9}]]
        wave::figure overshoot_pct [dict get $response overshoot] {%.2f}
    }
}
