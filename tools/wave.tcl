# Waveform measurements on ngspice raw files

package require Tcl 8.6
package provide wave 1.0

namespace eval wave {
    variable figures {}
}

# Raw files

# Read the first plot of an ngspice raw file, binary or ASCII, into a dict of
# lower-case vector names and value lists. Complex data keeps the real part.
proc wave::raw {path} {
    if {![file isfile $path]} {
        error "no raw file $path"
    }
    set channel [open $path rb]
    try {
        set header [Header $channel $path]
        set body [read $channel]
    } finally {
        close $channel
    }

    set count [dict get $header variables]
    set points [dict get $header points]
    set width [expr {[dict get $header complex] ? 2 : 1}]
    set needed [expr {$points * $count * $width}]
    if {[dict get $header section] eq "Binary:"} {
        set bytes [expr {8 * $needed}]
        if {[string length $body] < $bytes} {
            error "$path is truncated: [string length $body] data bytes, $bytes expected for $points points of $count vectors"
        }
        binary scan $body q$needed flat
    } else {
        set flat [AsciiValues $body $points $count [dict get $header complex] $path]
    }

    set slots {}
    for {set index 0} {$index < $count * $width} {incr index} {
        lappend slots v$index
    }
    set vectors [dict create]
    set index 0
    foreach name [dict get $header names] {
        set key [string tolower $name]
        if {![dict exists $vectors $key]} {
            dict set vectors $key [lmap $slots $flat [list set v[expr {$index * $width}]]]
        }
        incr index
    }
    return $vectors
}

# Parse the header up to the Binary: or Values: line and leave the channel there
proc wave::Header {channel path} {
    set count ""
    set points ""
    set complex 0
    set names {}
    while {[gets $channel line] >= 0} {
        set line [string trimright $line \r]
        if {$line in {Binary: Values:}} {
            if {$count eq "" || $points eq ""} {
                error "garbled header in $path: No. Variables or No. Points is missing"
            }
            if {[llength $names] != $count} {
                error "garbled header in $path: [llength $names] variables listed, $count declared"
            }
            return [dict create variables $count points $points complex $complex names $names section $line]
        }
        switch -regexp -matchvar match -- $line {
            {^No\. Variables:\s*(.*)$} {
                set count [Count [lindex $match 1] "No. Variables" $path]
            }
            {^No\. Points:\s*(.*)$} {
                set points [Count [lindex $match 1] "No. Points" $path]
            }
            {^Flags:\s*(.*)$} {
                set flags [string tolower [lindex $match 1]]
                if {"unpadded" in $flags} {
                    error "$path holds unpadded vectors, which are not supported"
                }
                set complex [expr {"complex" in $flags}]
            }
            {^Variables:\s*(.*)$} {
                if {$count eq ""} {
                    error "garbled header in $path: Variables: comes before No. Variables"
                }
                set first [string trim [lindex $match 1]]
                for {set index 0} {$index < $count} {incr index} {
                    if {$index == 0 && $first ne ""} {
                        set entry $first
                    } elseif {[gets $channel entry] < 0} {
                        error "garbled header in $path: the variable list ends early"
                    }
                    if {![regexp {^\s*(\d+)\s+(\S+)} $entry -> number name] || $number != $index} {
                        error "garbled header in $path: bad variable line '[string trim $entry]'"
                    }
                    lappend names $name
                }
            }
        }
    }
    error "garbled header in $path: no Binary: or Values: section"
}

proc wave::Count {text field path} {
    set text [string trim $text]
    if {![string is digit -strict $text] || $text == 0} {
        error "garbled header in $path: $field is '$text'"
    }
    return [scan $text %d]
}

proc wave::AsciiValues {body points count complex path} {
    set tokens [regexp -all -inline {\S+} $body]
    set stride [expr {$count + 1}]
    if {[llength $tokens] < $points * $stride} {
        error "$path is truncated: [llength $tokens] values, [expr {$points * $stride}] expected"
    }

    # ngspice ends every value with a newline, and a cut inside the last one
    # can still leave a number (e+00 cut to e+0)
    if {[llength $tokens] == $points * $stride && ![string is space [string index $body end]]} {
        error "$path is truncated inside its last value"
    }
    set flat {}
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] ne $point} {
            error "$path is garbled at point $point: found '[lindex $tokens $position]' for the point number"
        }
        foreach token [lrange $tokens $position+1 $position+$count] {
            set parts [split $token ,]
            if {[llength $parts] != ($complex ? 2 : 1)} {
                error "$path is garbled at point $point: bad value '$token'"
            }
            foreach part $parts {
                if {![string is double -strict $part]} {
                    error "$path is garbled at point $point: bad value '$token'"
                }
                lappend flat [expr {double($part)}]
            }
        }
        incr position $stride
    }
    return $flat
}

# Look a vector up by name, ignoring case. A plain name also finds the v(name)
# or i(name) that ngspice writes for a let-vector of voltage or current type.
proc wave::vector {vectors name} {
    set key [string tolower $name]
    foreach candidate [list $key v($key) i($key)] {
        if {[dict exists $vectors $candidate]} {
            return [dict get $vectors $candidate]
        }
    }
    error "no vector $name among [join [dict keys $vectors] {, }]"
}

# Read a raw file and return the named vectors in order
proc wave::load {path args} {
    set vectors [raw $path]
    lmap name $args {
        try {
            vector $vectors $name
        } on error message {
            error "[file tail $path]: $message"
        }
    }
}

# Windows and arithmetic

proc wave::Options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option $key, expected one of [join [dict keys $defaults] {, }]"
        }
        dict set options $key $value
    }
    return $options
}

proc wave::Time {seconds} {
    format "%.3f ns" [expr {$seconds * 1e9}]
}

# Indices of the first and last samples inside from..to (empty means the ends)
proc wave::span {t from to} {
    if {$from eq ""} {
        set from [lindex $t 0]
    }
    if {$to eq ""} {
        set to [lindex $t end]
    }
    set first [lsearch -sorted -increasing -real -bisect $t $from]
    if {$first < 0 || [lindex $t $first] < $from} {
        incr first
    }
    set last [lsearch -sorted -increasing -real -bisect $t $to]
    if {$last - $first < 1} {
        error "fewer than two samples between [Time $from] and [Time $to]"
    }
    list $first $last
}

# The last length seconds of a run, as {from to}
proc wave::window {t length} {
    set stop [lindex $t end]
    set start [expr {$stop - $length}]
    if {$start < [lindex $t 0]} {
        error "the run is [Time [expr {$stop - [lindex $t 0]}]] long, shorter than the [Time $length] window"
    }
    list $start $stop
}

proc wave::subtract {a b} {
    if {[llength $a] != [llength $b]} {
        error "vectors differ in length ([llength $a] and [llength $b])"
    }
    lmap x $a y $b {expr {$x - $y}}
}

proc wave::multiply {a b} {
    if {[llength $a] != [llength $b]} {
        error "vectors differ in length ([llength $a] and [llength $b])"
    }
    lmap x $a y $b {expr {$x * $y}}
}

# Time-weighted mean over the window (trapezoids, so uneven steps are fine)
proc wave::mean {t x args} {
    set options [Options {-from {} -to {}} $args]
    lassign [span $t [dict get $options -from] [dict get $options -to]] first last
    set area 0.0
    set previous ""
    foreach time [lrange $t $first $last] value [lrange $x $first $last] {
        if {$previous ne ""} {
            set area [expr {$area + 0.5 * ($value + $previousValue) * ($time - $previous)}]
        }
        set previous $time
        set previousValue $value
    }
    expr {$area / ([lindex $t $last] - [lindex $t $first])}
}

# Smallest and largest sample in the window
proc wave::range {t x args} {
    set options [Options {-from {} -to {}} $args]
    lassign [span $t [dict get $options -from] [dict get $options -to]] first last
    set values [lrange $x $first $last]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Crossings and cycles

# Times where x crosses the level, interpolated linearly between samples.
# A sample exactly at the level counts as high.
proc wave::crossings {t x args} {
    set options [Options {-level 0.0 -edge rising -from {} -to {}} $args]
    set level [dict get $options -level]
    set edge [dict get $options -edge]
    if {$edge ni {rising falling both}} {
        error "edge must be rising, falling or both, not $edge"
    }
    lassign [span $t [dict get $options -from] [dict get $options -to]] first last

    set times {}
    set previous ""
    foreach time [lrange $t $first $last] value [lrange $x $first $last] {
        set high [expr {$value >= $level}]
        if {$previous ne "" && $high != $wasHigh
                && ($edge eq "both" || $high == ($edge eq "rising"))} {
            lappend times [expr {$previous + ($level - $previousValue) * ($time - $previous) / ($value - $previousValue)}]
        }
        set previous $time
        set previousValue $value
        set wasHigh $high
    }
    return $times
}

# Whole cycles between successive rising crossings in the window, each as
# {start end low high fall} with fall the falling crossing inside the cycle
proc wave::cycles {t x args} {
    set options [Options {-level 0.0 -from {} -to {} -minimum 1} $args]
    set level [dict get $options -level]
    lassign [span $t [dict get $options -from] [dict get $options -to]] first last

    set cycles {}
    set start ""
    set previous ""
    foreach time [lrange $t $first $last] value [lrange $x $first $last] {
        set high [expr {$value >= $level}]
        set crossed [expr {$previous ne "" && $high != $wasHigh}]
        if {$crossed} {
            set crossing [expr {$previous + ($level - $previousValue) * ($time - $previous) / ($value - $previousValue)}]
        }
        if {$crossed && $high} {
            if {$start ne ""} {
                lappend cycles [list $start $crossing $low $peak $fall]
            }
            set start $crossing
            set fall ""
            set low $value
            set peak $value
        } elseif {$start ne ""} {
            if {$crossed} {
                set fall $crossing
            }
            if {$value < $low} {
                set low $value
            }
            if {$value > $peak} {
                set peak $value
            }
        }
        set previous $time
        set previousValue $value
        set wasHigh $high
    }

    set minimum [dict get $options -minimum]
    if {[llength $cycles] < $minimum} {
        error "[llength $cycles] whole cycles between [Time [lindex $t $first]] and [Time [lindex $t $last]], at least $minimum needed"
    }
    return $cycles
}

# Least-squares period of evenly numbered crossing times
proc wave::Period {times} {
    set count [llength $times]
    if {$count < 3} {
        error "$count rising crossings, at least 3 needed for a period"
    }
    set origin [lindex $times 0]
    set centre [expr {($count - 1) / 2.0}]
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach time $times {
        set offset [expr {$index - $centre}]
        set numerator [expr {$numerator + $offset * ($time - $origin)}]
        set denominator [expr {$denominator + $offset * $offset}]
        incr index
    }
    expr {$numerator / $denominator}
}

# Frequency in Hz from the rising crossings in the window
proc wave::frequency {t x args} {
    set options [Options {-level 0.0 -from {} -to {}} $args]
    set times [crossings $t $x -edge rising {*}$options]
    expr {1.0 / [Period $times]}
}

# Duty cycle in percent: the window figure is total high time over total
# time of the whole cycles, and worst is the cycle farthest from 50 %
proc wave::duty {t x args} {
    set cycles [cycles $t $x {*}$args]
    set high 0.0
    set percents {}
    foreach cycle $cycles {
        lassign $cycle start end low peak fall
        set high [expr {$high + $fall - $start}]
        lappend percents [expr {100.0 * ($fall - $start) / ($end - $start)}]
    }
    set total [expr {[lindex $cycles end 1] - [lindex $cycles 0 0]}]
    dict create duty [expr {100.0 * $high / $total}] cycles $percents worst [farthest $percents 50.0]
}

# Per-cycle swing (max - min) and the smallest of them
proc wave::swing {t x args} {
    set swings {}
    foreach cycle [cycles $t $x {*}$args] {
        lassign $cycle start end low peak
        lappend swings [expr {$peak - $low}]
    }
    dict create smallest [tcl::mathfunc::min {*}$swings] cycles $swings
}

# Per-cycle amplitude (max - min)/2 of a differential signal, timed at the
# middle of each cycle
proc wave::envelope {t x args} {
    set times {}
    set amplitudes {}
    foreach cycle [cycles $t $x {*}$args] {
        lassign $cycle start end low peak
        lappend times [expr {0.5 * ($start + $end)}]
        lappend amplitudes [expr {0.5 * ($peak - $low)}]
    }
    dict create times $times amplitudes $amplitudes
}

# Fail unless the first and last five cycles of the window agree in mean
# amplitude and mean period
proc wave::settled {t x args} {
    set options [Options {-level 0.0 -from {} -to {} -amplitude 0.002 -period 20e-6} $args]
    set cycles [cycles $t $x -level [dict get $options -level] -minimum 12 \
        -from [dict get $options -from] -to [dict get $options -to]]

    foreach group {head tail} part [list [lrange $cycles 0 4] [lrange $cycles end-4 end]] {
        set sum 0.0
        foreach cycle $part {
            lassign $cycle start end low peak
            set sum [expr {$sum + 0.5 * ($peak - $low)}]
        }
        set amplitude($group) [expr {$sum / 5.0}]
        set period($group) [expr {([lindex $part end 1] - [lindex $part 0 0]) / 5.0}]
    }
    if {$amplitude(head) + $amplitude(tail) <= 0.0} {
        error "no amplitude in the window"
    }
    set amplitudeDrift [expr {2.0 * abs($amplitude(tail) - $amplitude(head)) / ($amplitude(head) + $amplitude(tail))}]
    set periodDrift [expr {2.0 * abs($period(tail) - $period(head)) / ($period(head) + $period(tail))}]
    if {$amplitudeDrift > [dict get $options -amplitude]} {
        error [format "amplitude not settled: %.4f V over the first five cycles, %.4f V over the last five (%.3f %% apart, %.3f %% allowed)" \
            $amplitude(head) $amplitude(tail) [expr {100 * $amplitudeDrift}] [expr {100 * [dict get $options -amplitude]}]]
    }
    if {$periodDrift > [dict get $options -period]} {
        error [format "period not settled: %.4f ps over the first five cycles, %.4f ps over the last five (%.1f ppm apart, %.1f ppm allowed)" \
            [expr {$period(head) * 1e12}] [expr {$period(tail) * 1e12}] [expr {1e6 * $periodDrift}] [expr {1e6 * [dict get $options -period]}]]
    }
    dict create amplitude $amplitudeDrift period $periodDrift cycles [llength $cycles]
}

# Worst-of picks

# The value farthest from the target, the first one on a tie
proc wave::farthest {values target} {
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($worst - $target)} {
            set worst $value
        }
    }
    return $worst
}

# Time at which values first reach the threshold and stay at or above it,
# interpolated between the last sample below and the one after it
proc wave::reach {times values threshold} {
    if {![llength $values]} {
        error "no values to search"
    }
    set below -1
    set index 0
    foreach value $values {
        if {$value < $threshold} {
            set below $index
        }
        incr index
    }
    if {$below == [llength $values] - 1} {
        error [format "the signal ends below %.4g" $threshold]
    }
    if {$below < 0} {
        return [lindex $times 0]
    }
    lassign [lrange $times $below $below+1] before after
    lassign [lrange $values $below $below+1] low high
    expr {$before + ($threshold - $low) * ($after - $before) / ($high - $low)}
}

# Start-up of a differential tank signal after the one rising edge of en:
# the edge time, the mean amplitude over the final window, its peak-to-peak
# spread, and the time from the edge until the amplitude reaches 90 % of
# that mean and stays there
proc wave::startup {t x en args} {
    set options [Options {-final 100e-9 -minimum 50} $args]
    lassign [range $t $en] low high
    set edges [crossings $t $en -level [expr {($low + $high) / 2.0}] -edge rising]
    if {[llength $edges] != 1} {
        error "[llength $edges] rising enable edges, exactly one expected"
    }
    set enable [lindex $edges 0]

    set envelope [envelope $t $x -from $enable -minimum 1]
    set times [dict get $envelope times]
    set amplitudes [dict get $envelope amplitudes]
    lassign [window $t [dict get $options -final]] from to
    set final {}
    foreach time $times amplitude $amplitudes {
        if {$time >= $from} {
            lappend final $amplitude
        }
    }
    if {[llength $final] < [dict get $options -minimum]} {
        error "[llength $final] cycles in the final [Time [dict get $options -final]], at least [dict get $options -minimum] expected"
    }
    set level [expr {[tcl::mathop::+ {*}$final] / [llength $final]}]
    set spread [expr {[tcl::mathfunc::max {*}$final] - [tcl::mathfunc::min {*}$final]}]
    set reached [reach $times $amplitudes [expr {0.9 * $level}]]
    dict create enable $enable level $level spread $spread t90 [expr {$reached - $enable}]
}

# Clock release

# Fail unless every value is a finite number. A sum is the quick test, since
# a comparison with a garbled string is a string comparison in Tcl.
proc wave::Finite {name values} {
    if {![llength $values] || [catch {tcl::mathop::+ {*}$values} sum] || ![string is double -strict $sum]
            || [catch {expr {abs($sum) < Inf}} finite] || !$finite} {
        error "$name holds no values or a value that is not a finite number"
    }
}

# Settled tank amplitude and period over the final window before stop, which
# must also hold at least minimum rising clock edges, or the clock never
# released
proc wave::Reference {t tank clk level options} {
    if {[llength $tank] != [llength $t] || [llength $clk] != [llength $t]} {
        error "time, tank and clock differ in length ([llength $t], [llength $tank] and [llength $clk])"
    }
    Finite time $t
    Finite tank $tank
    Finite clock $clk
    Finite "clock level" $level
    set stop [dict get $options -stop]
    if {$stop eq ""} {
        set stop [lindex $t end]
    }
    set from [expr {$stop - [dict get $options -final]}]
    if {$from < [lindex $t 0]} {
        error "the reference window of [Time [dict get $options -final]] starts before the run"
    }
    set amplitudes [dict get [envelope $t $tank -from $from -to $stop -minimum 3] amplitudes]
    set amplitude [expr {[tcl::mathop::+ {*}$amplitudes] / [llength $amplitudes]}]
    if {$amplitude <= 0.0} {
        error "no tank amplitude between [Time $from] and [Time $stop]"
    }
    set period [expr {1.0 / [frequency $t $tank -from $from -to $stop]}]
    set count [llength [crossings $t $clk -level $level -edge rising -from $from -to $stop]]
    if {$count < [dict get $options -minimum]} {
        error "clk has $count rising edges between [Time $from] and [Time $stop], at least [dict get $options -minimum] expected, so it never released"
    }
    dict create amplitude $amplitude period $period stop $stop
}

# Clock edges, rising and falling, up to stop while the tank's amplitude is
# below share of its settled value. The amplitude at an edge is interpolated
# between the per-cycle envelope points and held flat beyond the first and
# the last.
proc wave::early_edges {t tank clk level args} {
    set options [Options {-final 40e-9 -stop {} -minimum 10 -share 0.5} $args]
    set reference [Reference $t $tank $clk $level $options]
    set stop [dict get $reference stop]
    set threshold [expr {[dict get $options -share] * [dict get $reference amplitude]}]

    set envelope [envelope $t $tank -to $stop -minimum 1]
    set times [dict get $envelope times]
    set amplitudes [dict get $envelope amplitudes]
    set last [expr {[llength $times] - 1}]
    set edges [crossings $t $clk -level $level -edge both -to $stop]
    set early {}
    set index 0
    foreach edge $edges {
        while {$index < $last && [lindex $times $index+1] <= $edge} {
            incr index
        }
        lassign [lrange $times $index $index+1] before after
        lassign [lrange $amplitudes $index $index+1] low high
        if {$edge <= $before || $index == $last} {
            set amplitude $low
        } else {
            set amplitude [expr {$low + ($high - $low) * ($edge - $before) / ($after - $before)}]
        }
        if {$amplitude < $threshold} {
            lappend early $edge
        }
    }
    dict create count [llength $early] edges $early first [lindex $edges 0] \
        amplitude [dict get $reference amplitude] period [dict get $reference period]
}

# Clock pulses, high or low, shorter than share of the tank's settled period.
# A pulse lies between two successive edges, so the level before the first
# edge and the level after the last are not pulses. Each pulse is
# {start width high}.
proc wave::runt_pulses {t tank clk level args} {
    set options [Options {-final 40e-9 -stop {} -minimum 10 -share 0.4 -from {} -to {}} $args]
    set reference [Reference $t $tank $clk $level [dict remove $options -from -to -share]]
    set period [dict get $reference period]
    set shortest [expr {[dict get $options -share] * $period}]

    set edges {}
    foreach kind {1 0} edge {rising falling} {
        foreach time [crossings $t $clk -level $level -edge $edge -from [dict get $options -from] -to [dict get $options -to]] {
            lappend edges [list $time $kind]
        }
    }
    set edges [lsort -real -index 0 $edges]
    set pulses {}
    set runts {}
    set narrowest [dict create 1 {} 0 {}]
    foreach current [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lassign $current start high
        set width [expr {[lindex $next 0] - $start}]
        lappend pulses [list $start $width $high]
        if {$width < $shortest} {
            lappend runts [list $start $width $high]
        }
        if {[dict get $narrowest $high] eq "" || $width < [dict get $narrowest $high]} {
            dict set narrowest $high $width
        }
    }
    dict create count [llength $runts] runts $runts pulses $pulses period $period \
        shortest_high [dict get $narrowest 1] shortest_low [dict get $narrowest 0]
}

# Overshoot of a sampled step response in percent of the step. The step
# starts at start, the level before it is the mean over the window before
# start and the final level the mean over the window before stop, and the
# mean over the window before that must lie within settle of the step.
# The overshoot is the largest excursion beyond the final level, in the
# direction of the step, between start and stop.
proc wave::overshoot {times values start stop args} {
    set options [Options {-window 20e-9 -settle 0.02 -minimum 5} $args]
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length ([llength $times] and [llength $values])"
    }
    Finite times $times
    Finite values $values
    Finite "step time" $start
    Finite "end time" $stop
    if {$stop <= $start} {
        error "the response ends at [Time $stop], before its step at [Time $start]"
    }
    set window [dict get $options -window]
    set before [WindowMean $times $values [expr {$start - $window}] $start [dict get $options -minimum]]
    set after [WindowMean $times $values [expr {$stop - $window}] $stop [dict get $options -minimum]]
    set earlier [WindowMean $times $values [expr {$stop - 2.0 * $window}] [expr {$stop - $window}] [dict get $options -minimum]]
    set step [expr {$after - $before}]
    if {$step == 0.0} {
        error "no step at [Time $start]"
    }
    if {abs($after - $earlier) > [dict get $options -settle] * abs($step)} {
        error [format "not settled after the step at %s: %.1f %% of the step over the last %s" \
            [Time $start] [expr {100.0 * abs($after - $earlier) / abs($step)}] [Time $window]]
    }
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set peak 0.0
    set when ""
    foreach time $times value $values {
        if {$time > $start && $time < $stop && ($value - $after) * $sign > $peak} {
            set peak [expr {($value - $after) * $sign}]
            set when $time
        }
    }
    dict create overshoot [expr {100.0 * $peak / abs($step)}] before $before after $after \
        step $step peak $when
}

proc wave::WindowMean {times values from to minimum} {
    set picked {}
    foreach time $times value $values {
        if {$time >= $from && $time < $to} {
            lappend picked $value
        }
    }
    if {[llength $picked] < $minimum} {
        error "[llength $picked] samples between [Time $from] and [Time $to], at least $minimum needed"
    }
    expr {[tcl::mathop::+ {*}$picked] / [llength $picked]}
}

# Duty cycle in percent over successive groups of whole cycles, each timed
# at the middle of its group, to follow a duty that moves slowly
proc wave::duty_track {t x args} {
    set options [Options {-level 0.0 -group 1 -from {} -to {} -minimum 1} $args]
    set group [dict get $options -group]
    if {![string is integer -strict $group] || $group < 1} {
        error "group must be a positive whole number of cycles, not $group"
    }
    set cycles [cycles $t $x -level [dict get $options -level] -from [dict get $options -from] \
        -to [dict get $options -to] -minimum [expr {$group * [dict get $options -minimum]}]]
    set times {}
    set duties {}
    for {set index 0} {$index + $group <= [llength $cycles]} {incr index $group} {
        set high 0.0
        foreach cycle [lrange $cycles $index [expr {$index + $group - 1}]] {
            lassign $cycle start end low peak fall
            set high [expr {$high + $fall - $start}]
        }
        set start [lindex $cycles $index 0]
        set end [lindex $cycles [expr {$index + $group - 1}] 1]
        lappend times [expr {0.5 * ($start + $end)}]
        lappend duties [expr {100.0 * $high / ($end - $start)}]
    }
    dict create times $times duties $duties
}

# Least squares

# Solve a small linear system by Gaussian elimination with partial pivoting
proc wave::solve {matrix vector} {
    set size [llength $vector]
    set rows {}
    set scale 0.0
    foreach row $matrix value $vector {
        lappend rows [concat $row [list $value]]
        foreach entry $row {
            set scale [expr {max($scale, abs($entry))}]
        }
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-12 * $scale} {
            error "singular least-squares system"
        }
        if {$pivot != $column} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $column]
            lset rows $column $swap
        }
        set top [lindex $rows $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set current [lindex $rows $row]
            set factor [expr {[lindex $current $column] / [lindex $top $column]}]
            lset rows $row [lmap a $current b $top {expr {$a - $factor * $b}}]
        }
    }

    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set current [lindex $rows $row]
        set sum [lindex $current $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $current $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $current $row]}]
    }
    return $solution
}

# Weighted linear least squares through the normal equations
proc wave::fit {rows values {weights {}}} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "[llength $rows] samples for $size unknowns"
    }
    if {$weights eq ""} {
        set weights [lrepeat [llength $rows] 1.0]
    }
    for {set i 0} {$i < $size} {incr i} {
        set right($i) 0.0
        for {set j $i} {$j < $size} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows value $values weight $weights {
        for {set i 0} {$i < $size} {incr i} {
            set weighted [expr {$weight * [lindex $row $i]}]
            set right($i) [expr {$right($i) + $weighted * $value}]
            for {set j $i} {$j < $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $weighted * [lindex $row $j]}]
            }
        }
    }
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            lappend line [expr {$j >= $i ? $normal($i,$j) : $normal($j,$i)}]
        }
        lappend matrix $line
        lappend vector $right($i)
    }
    solve $matrix $vector
}

# Phase-modulation spur of a differential tank signal x from supply ripple at
# fm. The crossing phase is fitted with a quadratic drift plus a tone at fm,
# and the supply pin with the same model. With -edges both, rising and
# falling crossings each get their own phase offset.
proc wave::spur {t x supply args} {
    set options [Options {-from {} -to {} -fm 100e6 -edges rising -reference 0.010
        -ripple {0.0095 0.0105} -minimum 50} $args]
    set edges [dict get $options -edges]
    if {$edges ni {rising both}} {
        error "edges must be rising or both, not $edges"
    }
    lassign [span $t [dict get $options -from] [dict get $options -to]] first last
    set from [lindex $t $first]
    set to [lindex $t $last]
    set middle [expr {0.5 * ($from + $to)}]
    set half [expr {0.5 * ($to - $from)}]
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * [dict get $options -fm]}]

    set sets [list rising [crossings $t $x -edge rising -from $from -to $to]]
    if {$edges eq "both"} {
        lappend sets falling [crossings $t $x -edge falling -from $from -to $to]
    }
    set used 0
    foreach {kind times} $sets {
        incr used [llength $times]
    }
    if {$used < [dict get $options -minimum]} {
        error "$used zero crossings between [Time $from] and [Time $to], at least [dict get $options -minimum] needed"
    }
    set carrier [expr {1.0 / [Period [dict get $sets rising]]}]

    # crossing phase
    set rows {}
    set phases {}
    set offset 0
    foreach {kind times} $sets {
        set offsets [lrepeat [expr {[llength $sets] / 2}] 0.0]
        lset offsets $offset 1.0
        set origin [lindex $times 0]
        set index 0
        foreach time $times {
            set tau [expr {($time - $middle) / $half}]
            lappend rows [concat $offsets [list $tau [expr {$tau * $tau}] \
                [expr {sin($omega * ($time - $middle))}] [expr {cos($omega * ($time - $middle))}]]]
            lappend phases [expr {2.0 * $pi * ($carrier * ($time - $origin) - $index)}]
            incr index
        }
        incr offset
    }
    set coefficients [fit $rows $phases]
    set beta [expr {hypot([lindex $coefficients end-1], [lindex $coefficients end])}]

    # supply ripple, weighted by each sample's share of the window
    set rows {}
    set weights {}
    set times [lrange $t $first $last]
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        set before [lindex $times [expr {max($index - 1, 0)}]]
        set after [lindex $times [expr {min($index + 1, $count - 1)}]]
        set tau [expr {($time - $middle) / $half}]
        lappend rows [list 1.0 $tau [expr {$tau * $tau}] \
            [expr {sin($omega * ($time - $middle))}] [expr {cos($omega * ($time - $middle))}]]
        lappend weights [expr {0.5 * ($after - $before)}]
    }
    set coefficients [fit $rows [lrange $supply $first $last] $weights]
    set ripple [expr {hypot([lindex $coefficients end-1], [lindex $coefficients end])}]

    lassign [dict get $options -ripple] low high
    if {$ripple < $low || $ripple > $high} {
        error [format "supply ripple at %.4g MHz is %.3f mV, outside %.3f to %.3f mV" \
            [expr {[dict get $options -fm] / 1e6}] [expr {$ripple * 1e3}] [expr {$low * 1e3}] [expr {$high * 1e3}]]
    }
    if {$beta <= 0.0} {
        error "no phase modulation found"
    }
    set raw [expr {20.0 * log10($beta / 2.0)}]
    set scaled [expr {$raw + 20.0 * log10([dict get $options -reference] / $ripple)}]
    dict create spur $scaled ripple [expr {$ripple * 1e3}] beta $beta raw $raw \
        carrier $carrier crossings $used
}

# Post scripts

# Run folder from the first argument or SIGNOFF_DIR
proc wave::folder {arguments} {
    if {[llength $arguments]} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no run folder: give it as the first argument or set SIGNOFF_DIR"
    }
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    return $folder
}

# Queue a figure line; figures are printed only once the whole script succeeds
proc wave::figure {name value {format %.3f}} {
    variable figures
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "figure $name is not a finite number ($value)"
    }
    lappend figures "$name = [format $format $value]"
}

# Print an information line at once. It must never look like a figure.
proc wave::note {text} {
    if {[regexp {^\s*\w+\s*=} $text] || [string match "* = *" $text]} {
        error "information line looks like a figure: $text"
    }
    puts $text
}

# Run a post script body. Any error prints one wave: line on stderr and exits 1.
proc wave::run {script} {
    variable figures {}
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "wave: [lindex [split $message \n] 0]"
        exit 1
    }
    foreach line $figures {
        puts $line
    }
    exit 0
}
