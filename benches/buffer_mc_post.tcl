# Clock duty cycle of the buffer over the last 10 ns
source [file join [file dirname [file normalize [info script]]] .. tools wave.tcl]

wave::run {
    set folder [wave::folder $argv]
    lassign [wave::load [file join $folder buffer_mc.raw] time clk vdd] time clk vdd
    lassign [wave::window $time 10e-9] from to

    set level [expr {[wave::mean $time $vdd -from $from -to $to] / 2.0}]
    set duty [wave::duty $time $clk -level $level -from $from -to $to -minimum 10]
    wave::figure duty_pct [dict get $duty duty]
}
