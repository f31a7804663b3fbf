# spur: phase modulation of the tank crossings by 100 MHz supply ripple
source [file join [file dirname [info script]] .. tools wave.tcl]

# The ripple starts at 16 ns, so we check settling just before it and fit the
# last three ripple periods, which leaves the supply network 4 ns to respond.
set settleWindow {6e-9 16e-9}
set fitWindow {20e-9 50e-9}

wave::run {
    set folder [wave::folder $argv]
    foreach code {000} {
        lassign [wave::load [file join $folder spur_c$code.raw] time outp outn vdd] t outp outn vdd
        set tank [wave::subtract $outp $outn]
        lassign $settleWindow from to
        wave::settled $t $tank -from $from -to $to
        lassign $fitWindow from to
        if {[lindex $t end] < $to} {
            error "spur_c$code.raw ends at [lindex $t end] s, before the fit window closes"
        }
        set result [wave::spur $t $tank $vdd -from $from -to $to -edges both]
        wave::note [format "code %s: %.2f mV ripple at the pin, %.2f dBc as simulated, %d crossings" \
            $code [dict get $result ripple] [dict get $result raw] [dict get $result crossings]]
        wave::figure spur_dbc [dict get $result spur] {%.2f}
    }
}
