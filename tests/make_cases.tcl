# Synthetic ngspice raw files and waveforms for the tests

namespace eval cases {
    variable folder [file join [file dirname [file normalize [info script]]] cases]
    variable pi [expr {acos(-1.0)}]
}

# A fresh folder under tests/cases
proc cases::folder {name} {
    variable folder
    set path [file join $folder $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Sample times 0, step, ... up to stop
proc cases::grid {step stop} {
    set count [expr {int(round($stop / $step))}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# Raw writer

# Write a dict of vector name and values, time first, the way ngspice does:
# point-major little-endian doubles after Binary:, or one value a line after
# Values: with the point number leading each point.
proc cases::write {path vectors {format binary}} {
    set names [dict keys $vectors]
    set points [llength [dict get $vectors [lindex $names 0]]]
    set header [list \
        "Title: synthetic case" \
        "Date: [clock format [clock seconds] -format {%a %b %d %H:%M:%S  %Y}]" \
        "Plotname: Transient Analysis" \
        "Flags: real" \
        "No. Variables: [llength $names]" \
        "No. Points: $points" \
        "Variables:"]
    set loop {}
    set index 0
    foreach name $names {
        set values [dict get $vectors $name]
        if {[llength $values] != $points} {
            error "vector $name has [llength $values] points, $points expected"
        }
        if {$index == 0} {
            set type time
        } elseif {[string match -nocase i(*) $name]} {
            set type current
        } else {
            set type voltage
        }
        lappend header "\t$index\t$name\t$type"
        lappend loop value$index $values
        incr index
    }

    set channel [open $path wb]
    try {
        if {$format eq "binary"} {
            puts $channel [join [concat $header Binary:] \n]
            set flat {}
            foreach {*}$loop "lappend flat [join [lmap {slot values} $loop {string cat $ $slot}]]"
            puts -nonewline $channel [binary format q* $flat]
        } else {
            puts $channel [join [concat $header Values:] \n]
            set point 0
            set slots [lmap {slot values} $loop {set slot}]
            foreach {*}$loop {
                set first 1
                foreach slot $slots {
                    set text [format %.15e [set $slot]]
                    if {$first} {
                        puts $channel " $point\t$text"
                        set first 0
                    } else {
                        puts $channel "\t$text"
                    }
                }
                puts $channel ""
                incr point
            }
        }
    } finally {
        close $channel
    }
    return $path
}

# Cut the last bytes off a file
proc cases::truncate {path bytes} {
    set size [file size $path]
    set channel [open $path r+]
    chan truncate $channel [expr {$size - $bytes}]
    close $channel
    return $path
}

# Replace the first occurrence of a header text
proc cases::edit {path from to} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set at [string first $from $data]
    if {$at < 0} {
        error "no '$from' in $path"
    }
    set data [string replace $data $at [expr {$at + [string length $from] - 1}] $to]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# Waveforms

proc cases::constant {times value} {
    lmap time $times {set value}
}

proc cases::sine {times frequency amplitude {phase 0.0} {offset 0.0}} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    lmap time $times {expr {$offset + $amplitude * sin($omega * $time + $phase)}}
}

# Carrier with phase modulation beta sin(2 pi fm (t - start) + modulation),
# unmodulated before start
proc cases::modulated {times frequency amplitude beta {fm 100e6} {modulation 0.0} {start 0.0} {phase 0.3}} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set omegaM [expr {2.0 * $pi * $fm}]
    lmap time $times {
        if {$time < $start} {
            set shift [expr {$beta * sin($modulation)}]
        } else {
            set shift [expr {$beta * sin($omegaM * ($time - $start) + $modulation)}]
        }
        expr {$amplitude * sin($omega * $time + $phase + $shift)}
    }
}

# Supply of level volts with a ripple at fm from start and a tone at the carrier
proc cases::supply {times level ripple {fm 100e6} {start 0.0} {carrierRipple 0.0} {carrier 1.8e9}} {
    variable pi
    set omegaM [expr {2.0 * $pi * $fm}]
    set omegaC [expr {2.0 * $pi * $carrier}]
    lmap time $times {
        set value [expr {$level + $carrierRipple * sin($omegaC * $time + 0.7)}]
        if {$time >= $start} {
            set value [expr {$value + $ripple * sin($omegaM * ($time - $start))}]
        }
        set value
    }
}

# Trapezoid pulse train from low to high, duty in percent at mid level
proc cases::pulses {times frequency duty {low 0.0} {high 1.2} {edge 20e-12} {delay 100e-12}} {
    set period [expr {1.0 / $frequency}]
    set width [expr {$duty / 100.0 * $period}]
    lmap time $times {
        set into [expr {fmod($time - $delay + 10.0 * $period, $period)}]
        if {$into < 0.5 * $edge} {
            set share [expr {0.5 + $into / $edge}]
        } elseif {$into < $width - 0.5 * $edge} {
            set share 1.0
        } elseif {$into < $width + 0.5 * $edge} {
            set share [expr {0.5 - ($into - $width) / $edge}]
        } elseif {$into > $period - 0.5 * $edge} {
            set share [expr {0.5 - ($period - $into) / $edge}]
        } else {
            set share 0.0
        }
        expr {$low + $share * ($high - $low)}
    }
}

# Single-ended pair about a common mode from a differential signal
proc cases::pair {differential common} {
    list [lmap value $differential {expr {$common + 0.5 * $value}}] \
        [lmap value $differential {expr {$common - 0.5 * $value}}]
}

proc cases::add {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

# Clock from a list of edge times, low before the first, with ramps centred
# on each edge
proc cases::edgeClock {times edges {high 1.2} {ramp 20e-12}} {
    lmap time $times {
        set index [lsearch -sorted -real -bisect $edges [expr {$time + 0.5 * $ramp}]]
        set level [expr {($index + 1) % 2}]
        if {$index >= 0} {
            set into [expr {$time - [lindex $edges $index] + 0.5 * $ramp}]
            if {$into < $ramp} {
                set share [expr {$into / $ramp}]
                set level [expr {$level ? $share : 1.0 - $share}]
            }
        }
        expr {$high * $level}
    }
}

# Edge times of a 50 % clock from start until stop, with the pulses at the
# given indices set to the given shares of the period. Pulse 2k is the high
# pulse of cycle k and 2k+1 its low pulse.
proc cases::clockEdges {start stop {changes {}} {frequency 1.8e9}} {
    set period [expr {1.0 / $frequency}]
    set count [expr {int(floor(($stop - $start) / $period)) * 2}]
    set widths [lrepeat $count [expr {0.5 * $period}]]
    foreach {index share} $changes {
        lset widths $index [expr {$share * $period}]
    }
    set edges [list $start]
    foreach width [lrange $widths 0 end-1] {
        lappend edges [expr {[lindex $edges end] + $width}]
    }
    return $edges
}
