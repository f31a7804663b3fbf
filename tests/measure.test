# Crossings, cycles and the figures made from them

# Known answers

test "measure: frequency of a 1.8 GHz sine within 0.01 ppm" {
    set t [cases::grid 2e-12 30e-9]
    set x [cases::sine $t 1.8e9 0.4 0.3]
    set frequency [wave::frequency $t $x]
    near [expr {($frequency / 1.8e9 - 1.0) * 1e6}] 0.0 0.01 "error in ppm"
}

test "measure: frequency of an offset sine at its own level" {
    set t [cases::grid 2e-12 20e-9]
    set x [cases::sine $t 1.75e9 0.3 1.1 0.6]
    near [wave::frequency $t $x -level 0.6] 1.75e9 20.0 frequency
    near [wave::frequency $t $x -level 0.6 -from 5e-9 -to 15e-9] 1.75e9 20.0 "frequency from 5 to 15 ns"
}

test "measure: crossings of a sine are counted and placed" {
    set t [cases::grid 2e-12 10e-9]
    set x [cases::sine $t 1.8e9 0.4 0.3]
    set rising [wave::crossings $t $x]
    set falling [wave::crossings $t $x -edge falling]
    set both [wave::crossings $t $x -edge both]
    same [llength $rising] 18 "rising crossings"
    same [llength $falling] 18 "falling crossings"
    same [llength $both] 36 "crossings of both edges"
    set period [expr {1.0 / 1.8e9}]
    set first [expr {(1.0 - 0.3 / (2.0 * acos(-1.0))) * $period}]
    near [lindex $rising 0] $first 1e-15 "first rising crossing"
    near [lindex $falling 0] [expr {$first - 0.5 * $period}] 1e-15 "first falling crossing"
    near [lindex $both 0] [lindex $falling 0] 0.0 "first of both edges"
}

test "measure: crossings only inside the window" {
    set t [cases::grid 2e-12 10e-9]
    set x [cases::sine $t 1e9 0.4 0.3]
    same [llength [wave::crossings $t $x -from 2.5e-9 -to 6.5e-9]] 4 "rising crossings from 2.5 to 6.5 ns"
}

test "measure: a sample exactly at the level counts as high" {
    set t {0.0 1.0 2.0 3.0 4.0}
    set x {-1.0 0.0 1.0 0.0 -1.0}
    same [wave::crossings $t $x -edge rising] 1.0 rising
    same [wave::crossings $t $x -edge falling] 3.0 falling
}

test "measure: an unknown edge or option fails" {
    set t {0.0 1.0 2.0}
    set x {-1.0 1.0 -1.0}
    fails {wave::crossings $t $x -edge up} "edge must be*"
    fails {wave::crossings $t $x -lvl 0.5} "unknown option -lvl*"
    fails {wave::crossings $t $x -level} "options come in pairs*"
}

test "measure: duty of a 30 % pulse train" {
    set t [cases::grid 2e-12 10e-9]
    set x [cases::pulses $t 1.8e9 30.0]
    set duty [wave::duty $t $x -level 0.6]
    near [dict get $duty duty] 30.0 1e-6 duty
    near [dict get $duty worst] 30.0 1e-6 worst
    foreach cycle [dict get $duty cycles] {
        near $cycle 30.0 1e-6 "cycle duty"
    }
}

test "measure: duty of a 70 % pulse train" {
    set t [cases::grid 2e-12 10e-9]
    set x [cases::pulses $t 1.8e9 70.0]
    set duty [wave::duty $t $x -level 0.6]
    near [dict get $duty duty] 70.0 1e-6 duty
    near [dict get $duty worst] 70.0 1e-6 worst
}

test "measure: duty of a sine is 50 % at its mean" {
    set t [cases::grid 2e-12 10e-9]
    set x [cases::sine $t 1.8e9 0.6 0.3 0.6]
    near [dict get [wave::duty $t $x -level 0.6] duty] 50.0 1e-4 duty
    near [dict get [wave::duty $t $x -level 0.9] duty] [expr {100.0 / 3.0}] 1e-3 "duty at 0.9 V"
}

test "measure: too few cycles fail" {
    set t [cases::grid 2e-12 1.2e-9]
    set x [cases::sine $t 1.8e9 0.4 0.3]
    fails {wave::duty $t $x -minimum 3} "1 whole cycles*at least 3 needed"
    fails {wave::frequency $t $x} "2 rising crossings, at least 3 needed*"
    fails {wave::cycles $t [cases::constant $t 1.0]} "0 whole cycles*"
}

test "measure: swing of a 0 to 1.2 V square wave" {
    set t [cases::grid 2e-12 10e-9]
    set x [cases::pulses $t 1.8e9 50.0 0.0 1.2]
    set swing [wave::swing $t $x -level 0.6]
    near [dict get $swing smallest] 1.2 1e-12 smallest
    same [llength [dict get $swing cycles]] 17 cycles
}

test "measure: swing and envelope of a sine" {
    set t [cases::grid 2e-12 10e-9]
    set x [cases::sine $t 1.8e9 0.35 0.3]
    near [dict get [wave::swing $t $x] smallest] 0.70 1e-4 swing
    set envelope [wave::envelope $t $x]
    foreach time [dict get $envelope times] amplitude [dict get $envelope amplitudes] {
        near $amplitude 0.35 5e-5 "envelope at $time"
    }
    set period [expr {1.0 / 1.8e9}]
    set first [expr {(1.0 - 0.3 / (2.0 * acos(-1.0))) * $period}]
    near [lindex [dict get $envelope times] 0] [expr {$first + 0.5 * $period}] 1e-15 "first envelope time"
}

test "measure: envelope follows a known amplitude step" {
    set t [cases::grid 2e-12 10e-9]
    set x [lmap time $t value [cases::sine $t 1.8e9 1.0 0.3] {
        expr {($time < 5e-9 ? 0.2 : 0.4) * $value}
    }]
    set envelope [wave::envelope $t $x]
    set amplitudes [dict get $envelope amplitudes]
    near [lindex $amplitudes 0] 0.2 1e-4 "first amplitude"
    near [lindex $amplitudes end] 0.4 1e-4 "last amplitude"
}

test "measure: mean and range of a sine" {
    set t [cases::grid 2e-12 10e-9]
    set x [cases::sine $t 100e6 0.01 0.0 1.2]
    near [wave::mean $t $x] 1.2 1e-9 mean
    near [wave::mean $t $x -from 0 -to 5e-9] [expr {1.2 + 0.02 / acos(-1.0)}] 1e-7 "mean of the first half period"
    lassign [wave::range $t $x] low high
    near $low 1.19 1e-9 low
    near $high 1.21 1e-9 high
}

test "measure: mean weights uneven steps by their length" {
    near [wave::mean {0.0 1.0 3.0 6.0} {0.0 1.0 3.0 6.0}] 3.0 1e-12 "mean of a ramp"
    near [wave::mean {0.0 1.0 3.0 6.0} {0.0 1.0 3.0 6.0} -from 1.0] 3.5 1e-12 "mean from 1"
}

test "measure: window and span" {
    set t [cases::grid 1e-9 10e-9]
    lassign [wave::window $t 4e-9] from to
    near $from 6e-9 1e-20 "window start"
    near $to 10e-9 1e-20 "window end"
    same [wave::span $t 2.5e-9 6.5e-9] {3 6} span
    fails {wave::window $t 20e-9} "the run is 10.000 ns long*"
    fails {wave::span $t 2.2e-9 2.8e-9} "fewer than two samples*"
}

test "measure: subtract and multiply" {
    same [wave::subtract {3.0 5.0} {1.0 1.5}] {2.0 3.5} difference
    same [wave::multiply {3.0 5.0} {1.0 -1.5}] {3.0 -7.5} product
    fails {wave::subtract {1.0 2.0} {1.0}} "vectors differ in length*"
}

test "measure: reach on a known ramp" {
    set times [cases::grid 1e-9 10e-9]
    set values [lmap time $times {expr {$time / 10e-9}}]
    near [wave::reach $times $values 0.95] 9.5e-9 1e-18 "time at 0.95"
    near [wave::reach $times $values 0.45] 4.5e-9 1e-18 "time at 0.45"
    same [wave::reach $times $values -1.0] 0.0 "time at -1"
    fails {wave::reach $times $values 1.5} "the signal ends below*"
    fails {wave::reach {} {} 1.0} "no values*"
}

test "measure: reach takes the last entry, not the first touch" {
    set times {0 1 2 3 4 5 6}
    set values {0.0 0.95 0.85 0.5 0.8 1.0 1.0}
    near [wave::reach $times $values 0.9] 4.5 1e-12 "time at 0.9"
}

# Worst-of picks

test "measure: farthest picks the larger deviation in both orders" {
    same [wave::farthest {48 53} 50] 53 "{48 53}"
    same [wave::farthest {53 48} 50] 53 "{53 48}"
    same [wave::farthest {47 52} 50] 47 "{47 52}"
    same [wave::farthest {52 47} 50] 47 "{52 47}"
    same [wave::farthest {50.5 49 51.2 50} 50.0] 51.2 "four values"
    same [wave::farthest {-3.0 2.0} 0.0] -3.0 "a negative value"
}

test "measure: farthest keeps the first value on a tie" {
    same [wave::farthest {48 52} 50] 48 "{48 52}"
    same [wave::farthest {52 48} 50] 52 "{52 48}"
}

proc unevenPulses {t percents} {
    set period [expr {1.0 / 1.8e9}]
    set delay 100e-12
    lmap time $t {
        set index [expr {int(floor(($time - $delay) / $period))}]
        set percent [lindex $percents [expr {max(0, min($index, [llength $percents] - 1))}]]
        set into [expr {$time - $delay - $index * $period}]
        expr {$into >= 0.0 && $into < $percent / 100.0 * $period ? 1.2 : 0.0}
    }
}

test "measure: worst duty is the cycle farthest from 50 % in both orders" {
    set t [cases::grid 2e-12 3.5e-9]
    set early [wave::duty $t [unevenPulses $t {45 52 52 52 52 52 52}] -level 0.6]
    set late [wave::duty $t [unevenPulses $t {52 52 52 52 52 45 52}] -level 0.6]
    set high [wave::duty $t [unevenPulses $t {48 48 56 48 48 48 48}] -level 0.6]
    near [dict get $early worst] 45.0 0.5 "worst with 45 % first"
    near [dict get $late worst] 45.0 0.5 "worst with 45 % last"
    near [dict get $high worst] 56.0 0.5 "worst with 56 % among 48 %"
}

proc unevenSquare {t highs} {
    set period [expr {1.0 / 1.8e9}]
    set delay 100e-12
    lmap time $t {
        set index [expr {int(floor(($time - $delay) / $period))}]
        set high [lindex $highs [expr {max(0, min($index, [llength $highs] - 1))}]]
        set into [expr {$time - $delay - $index * $period}]
        expr {$into >= 0.0 && $into < 0.5 * $period ? $high : 0.0}
    }
}

test "measure: smallest swing with the smallest cycle first or last" {
    set t [cases::grid 2e-12 3.5e-9]
    set first [wave::swing $t [unevenSquare $t {1.0 1.2 1.2 1.2 1.2 1.2 1.2}] -level 0.5]
    set last [wave::swing $t [unevenSquare $t {1.2 1.2 1.2 1.2 1.2 1.0 1.2}] -level 0.5]
    same [llength [dict get $last cycles]] 6 "whole cycles"
    near [lindex [dict get $last cycles] end] 1.0 1e-12 "last cycle"
    near [dict get $first smallest] 1.0 1e-12 "smallest with the small cycle first"
    near [dict get $last smallest] 1.0 1e-12 "smallest with the small cycle last"
}

# Settling

proc growing {t rate {chirp 0.0}} {
    set omega [expr {2.0 * acos(-1.0) * 1.8e9}]
    set stop [lindex $t end]
    lmap time $t {
        set amplitude [expr {0.4 * (1.0 + $rate * $time)}]
        expr {$amplitude * sin($omega * $time * (1.0 + 0.5 * $chirp * $time / $stop) + 0.3)}
    }
}

test "measure: a steady tone is settled" {
    set t [cases::grid 2e-12 30e-9]
    set result [wave::settled $t [growing $t 0.0]]
    near [dict get $result amplitude] 0.0 2e-4 "amplitude drift"
    near [dict get $result period] 0.0 1e-7 "period drift"
    same [dict get $result cycles] 53 cycles
}

test "measure: an envelope growing 1 % per ns is not settled" {
    set t [cases::grid 2e-12 30e-9]
    fails {wave::settled $t [growing $t 1e7]} "amplitude not settled*"
}

test "measure: an envelope growing 5 % over the window is not settled" {
    set t [cases::grid 2e-12 30e-9]
    fails {wave::settled $t [growing $t [expr {0.05 / 30e-9}]]} "amplitude not settled*"
}

test "measure: a decaying envelope is not settled" {
    set t [cases::grid 2e-12 30e-9]
    fails {wave::settled $t [growing $t [expr {-0.05 / 30e-9}]]} "amplitude not settled*"
}

test "measure: a growth of 0.1 % over the window passes" {
    set t [cases::grid 2e-12 30e-9]
    wave::settled $t [growing $t [expr {0.001 / 30e-9}]]
}

# The chirp is the rise in frequency from start to end of the run, and the
# head and tail groups sit about 90 % of that apart
test "measure: a period drifting 50 ppm is not settled" {
    set t [cases::grid 2e-12 30e-9]
    fails {wave::settled $t [growing $t 0.0 50e-6]} "period not settled*"
    fails {wave::settled $t [growing $t 0.0 -50e-6]} "period not settled*"
}

test "measure: a period drifting 25 ppm is not settled" {
    set t [cases::grid 2e-12 30e-9]
    fails {wave::settled $t [growing $t 0.0 25e-6]} "period not settled*"
}

test "measure: a period drifting 10 ppm passes" {
    set t [cases::grid 2e-12 30e-9]
    set result [wave::settled $t [growing $t 0.0 10e-6]]
    near [dict get $result period] 9e-6 1e-6 "period drift"
}

test "measure: settling needs twelve cycles" {
    set t [cases::grid 2e-12 7e-9]
    fails {wave::settled $t [growing $t 0.0]} "11 whole cycles*at least 12 needed"
}

# Start-up

# en rises through its mid level at 10.5 ns. The tank ramps linearly from
# there to 0.5 V over 20 ns, so it reaches 90 % after 18 ns, and a 2 % dip
# lies in the final 100 ns.
proc startupCase {{edges 1} {stop 160e-9}} {
    set t [cases::grid 5e-12 $stop]
    set tank [lmap time $t value [cases::sine $t 1.8e9 1.0 0.3] {
        set share [expr {min(1.0, max(1e-4, ($time - 10.5e-9) / 20e-9))}]
        if {$time > 100e-9 && $time < 110e-9} {
            set share 0.98
        }
        expr {0.5 * $share * $value}
    }]
    set en [lmap time $t {
        set level [expr {min(1.0, max(0.0, ($time - 10e-9) / 1e-9))}]
        if {$edges > 1 && $time > 60e-9} {
            set level [expr {$time < 61e-9 ? 0.0 : 1.0}]
        }
        expr {1.2 * $level}
    }]
    list $t $tank $en
}

test "measure: start-up of a known ramp" {
    lassign [startupCase] t tank en
    set growth [wave::startup $t $tank $en]
    near [dict get $growth enable] 10.5e-9 1e-12 enable
    near [dict get $growth t90] 18e-9 0.05e-9 t90
    near [dict get $growth spread] 0.01 2e-4 spread
    near [dict get $growth level] 0.499 3e-4 level
}

test "measure: start-up needs exactly one enable edge" {
    lassign [startupCase 2] t tank en
    fails {wave::startup $t $tank $en} "2 rising enable edges, exactly one expected"
}

test "measure: start-up needs enough cycles in the final window" {
    lassign [startupCase] t tank en
    fails {wave::startup $t $tank $en -final 20e-9} "36 cycles in the final 20.000 ns, at least 50 expected"
}

# Clock release

# A 1.8 GHz tank that ramps from nothing at 20 ns to 0.5 V at 60 ns, so it
# passes half its final amplitude at 40 ns
proc rampTank {t} {
    lmap time $t value [cases::sine $t 1.8e9 1.0 0.3] {
        expr {0.5 * min(1.0, max(0.0, ($time - 20e-9) / 40e-9)) * $value}
    }
}

# Edges are 277.8 ps apart, and the first edge sits 139 ps after a whole
# number of half periods from 30 ns, so none lies near 40 ns
test "measure: early edges of a clock released before half amplitude" {
    set t [cases::grid 5e-12 120e-9]
    set tank [rampTank $t]
    set early [wave::early_edges $t $tank [cases::edgeClock $t [cases::clockEdges 30.139e-9 120e-9]] 0.6]
    same [dict get $early count] 36 "edges from 30.1 ns"
    near [dict get $early first] 30.139e-9 1e-15 "first edge"
    near [dict get $early amplitude] 0.5 1e-3 "final amplitude"
    near [dict get $early period] [expr {1.0 / 1.8e9}] 1e-16 "settled period"
    set early [wave::early_edges $t $tank [cases::edgeClock $t [cases::clockEdges 35.139e-9 120e-9]] 0.6]
    same [dict get $early count] 18 "edges from 35.1 ns"
}

test "measure: no early edges from a clock released after half amplitude" {
    set t [cases::grid 5e-12 120e-9]
    set tank [rampTank $t]
    same [dict get [wave::early_edges $t $tank [cases::edgeClock $t [cases::clockEdges 40.139e-9 120e-9]] 0.6] count] 0 "edges from 40.1 ns"
    same [dict get [wave::early_edges $t $tank [cases::edgeClock $t [cases::clockEdges 45.139e-9 120e-9]] 0.6] count] 0 "edges from 45.1 ns"
}

test "measure: a clock relaxing on a still tank is early" {
    set t [cases::grid 5e-12 120e-9]
    set edges [concat {5e-9 14e-9} [cases::clockEdges 45.139e-9 120e-9]]
    set early [wave::early_edges $t [rampTank $t] [cases::edgeClock $t $edges] 0.6]
    same [dict get $early count] 2 "early edges"
    near [lindex [dict get $early edges] 0] 5e-9 1e-15 "first early edge"
    near [lindex [dict get $early edges] 1] 14e-9 1e-15 "second early edge"
}

test "measure: early edges count only up to the stop of the reference" {
    set t [cases::grid 5e-12 140e-9]
    set tank [lmap time $t value [rampTank $t] {expr {$time < 110e-9 ? $value : 0.0}}]
    set clk [cases::edgeClock $t [concat [cases::clockEdges 45.139e-9 110e-9] 112e-9 113e-9]]
    same [dict get [wave::early_edges $t $tank $clk 0.6 -stop 105e-9] count] 0 "early edges up to 105 ns"
}

test "measure: early edges fail on a missing or garbled input" {
    set t [cases::grid 5e-12 120e-9]
    set tank [rampTank $t]
    set clk [cases::edgeClock $t [cases::clockEdges 45.139e-9 120e-9]]
    fails {wave::early_edges $t $tank [lrange $clk 1 end] 0.6} "time, tank and clock differ in length*"
    fails {wave::early_edges $t $tank [lreplace $clk 9000 9000 abc] 0.6} "clock holds*not a finite number"
    fails {wave::early_edges $t $tank [lreplace $clk 9000 9000 NaN] 0.6} "clock holds*not a finite number"
    fails {wave::early_edges $t $tank $clk {}} "clock level holds*"
    fails {wave::early_edges $t [cases::constant $t 0.0] $clk 0.6} "0 whole cycles*"
    fails {wave::early_edges $t $tank $clk 0.6 -final 200e-9} "the reference window*starts before the run"
}

test "measure: a clock that never releases fails" {
    set t [cases::grid 5e-12 120e-9]
    set tank [rampTank $t]
    fails {wave::early_edges $t $tank [cases::constant $t 0.0] 0.6} "clk has 0 rising edges*never released"
    fails {wave::runt_pulses $t $tank [cases::constant $t 1.2] 0.6} "clk has 0 rising edges*never released"
    fails {wave::runt_pulses $t $tank [cases::edgeClock $t [cases::clockEdges 115e-9 120e-9]] 0.6} "clk has * rising edges*never released"
}

# Steady 0.5 V tank at 1.8 GHz and a 50 % clock of count pulses from 10 ns,
# so that it ends low after an odd count, with the pulses at the given
# indices changed to the given shares of the period. Pulse 2k is the high
# pulse of cycle k and 2k+1 its low pulse.
proc runtCase {changes {count 215} {frequency 1.8e9}} {
    set t [cases::grid 5e-12 80e-9]
    set period [expr {1.0 / 1.8e9}]
    set widths [lrepeat $count [expr {0.5 * $period}]]
    foreach {index share} $changes {
        lset widths $index [expr {$share * $period}]
    }
    set edges 10e-9
    foreach width $widths {
        lappend edges [expr {[lindex $edges end] + $width}]
    }
    list $t [cases::sine $t $frequency 0.5 0.3] [cases::edgeClock $t $edges]
}

test "measure: a clean clock has no runt pulses" {
    lassign [runtCase {}] t tank clk
    set runts [wave::runt_pulses $t $tank $clk 0.6]
    same [dict get $runts count] 0 runts
    near [dict get $runts shortest_high] [expr {0.5 / 1.8e9}] 1e-15 "shortest high pulse"
    near [dict get $runts shortest_low] [expr {0.5 / 1.8e9}] 1e-15 "shortest low pulse"
    near [lindex [dict get $runts pulses] 0 0] 10e-9 1e-15 "first pulse start"
    same [lindex [dict get $runts pulses] 0 2] 1 "first pulse is high"
}

test "measure: runt pulses just under 40 % of the period, high and low" {
    set period [expr {1.0 / 1.8e9}]
    lassign [runtCase {0 0.36}] t tank clk
    set runts [wave::runt_pulses $t $tank $clk 0.6]
    same [dict get $runts count] 1 "runts with a short first high pulse"
    near [dict get $runts shortest_high] [expr {0.36 * $period}] 1e-15 "shortest high pulse"
    same [lindex [dict get $runts runts] 0 2] 1 "the runt is high"
    lassign [runtCase {21 0.36}] t tank clk
    set runts [wave::runt_pulses $t $tank $clk 0.6]
    same [dict get $runts count] 1 "runts with a short low pulse"
    near [dict get $runts shortest_low] [expr {0.36 * $period}] 1e-15 "shortest low pulse"
    same [lindex [dict get $runts runts] 0 2] 0 "the runt is low"
}

test "measure: pulses just over 40 % of the period are not runts" {
    set period [expr {1.0 / 1.8e9}]
    lassign [runtCase {0 0.44 21 0.44}] t tank clk
    set runts [wave::runt_pulses $t $tank $clk 0.6]
    same [dict get $runts count] 0 runts
    near [dict get $runts shortest_high] [expr {0.44 * $period}] 1e-15 "shortest high pulse"
    near [dict get $runts shortest_low] [expr {0.44 * $period}] 1e-15 "shortest low pulse"
}

test "measure: shortest pulses in both orders" {
    set period [expr {1.0 / 1.8e9}]
    foreach changes {{0 0.30 60 0.38 21 0.34 81 0.20} {0 0.38 60 0.30 21 0.20 81 0.34}} {
        lassign [runtCase $changes] t tank clk
        set runts [wave::runt_pulses $t $tank $clk 0.6]
        same [dict get $runts count] 4 "runts of $changes"
        near [dict get $runts shortest_high] [expr {0.30 * $period}] 1e-15 "shortest high pulse of $changes"
        near [dict get $runts shortest_low] [expr {0.20 * $period}] 1e-15 "shortest low pulse of $changes"
    }
}

test "measure: the levels before the first edge and after the last are not pulses" {
    lassign [runtCase {} 215] t tank clk
    set low [wave::runt_pulses $t $tank $clk 0.6]
    lassign [runtCase {} 216] t tank clk
    set high [wave::runt_pulses $t $tank $clk 0.6]
    same [dict get $low count] 0 "runts with clk ending low"
    same [dict get $high count] 0 "runts with clk ending high"
    same [expr {[llength [dict get $high pulses]] - [llength [dict get $low pulses]]}] 1 "extra pulse"
}

test "measure: the runt limit follows the tank's settled period" {
    lassign [runtCase {}] t tank clk
    set slow [wave::runt_pulses $t [cases::sine $t 0.9e9 0.5 0.3] $clk 0.6]
    same [dict get $slow count] [llength [dict get $slow pulses]] "runts against a 0.9 GHz tank"
    near [dict get $slow period] [expr {1.0 / 0.9e9}] 1e-16 "settled period"
}

test "measure: runt pulses fail on a missing or garbled input" {
    lassign [runtCase {}] t tank clk
    fails {wave::runt_pulses $t [lrange $tank 0 end-1] $clk 0.6} "time, tank and clock differ in length*"
    fails {wave::runt_pulses $t [lreplace $tank 100 100 x] $clk 0.6} "tank holds*not a finite number"
    fails {wave::runt_pulses $t $tank $clk 0.6 -gap 1} "unknown option -gap*"
}

# Duty track

test "measure: duty track of a known duty step" {
    set t [cases::grid 2e-12 40e-9]
    set period [expr {1.0 / 1.8e9}]
    set edges {}
    for {set rise 0.1e-9} {$rise + $period < 40e-9} {set rise [expr {$rise + $period}]} {
        lappend edges $rise [expr {$rise + ($rise < 20e-9 ? 0.48 : 0.53) * $period}]
    }
    set track [wave::duty_track $t [cases::edgeClock $t $edges] -level 0.6 -group 4]
    set times [dict get $track times]
    set duties [dict get $track duties]
    same [llength $duties] 17 groups
    near [lindex $duties 0] 48.0 1e-6 "first group"
    near [lindex $duties end] 53.0 1e-6 "last group"
    near [lindex $times 0] [expr {0.1e-9 + 2.0 * $period}] 1e-15 "first group time"
    fails {wave::duty_track $t [cases::edgeClock $t $edges] -level 0.6 -group 0} "group must be*"
    fails {wave::duty_track $t [cases::edgeClock $t $edges] -level 0.6 -group 80} "70 whole cycles*at least 80 needed"
}

# Overshoot

# Unit step response of a second-order loop with damping zeta and natural
# frequency 2 pi 20 MHz, or of a first-order lag of 10 ns with zeta empty,
# sampled every nanosecond from a step at 100 ns
proc stepResponse {zeta before step} {
    set omega [expr {2.0 * acos(-1.0) * 20e6}]
    set times [cases::grid 1e-9 600e-9]
    set values [lmap time $times {
        set elapsed [expr {$time - 100e-9}]
        if {$elapsed <= 0.0} {
            set share 0.0
        } elseif {$zeta eq ""} {
            set share [expr {1.0 - exp(-$elapsed / 10e-9)}]
        } else {
            set damped [expr {$omega * sqrt(1.0 - $zeta * $zeta)}]
            set share [expr {1.0 - exp(-$zeta * $omega * $elapsed) / sqrt(1.0 - $zeta * $zeta)
                * sin($damped * $elapsed + acos($zeta))}]
        }
        expr {$before + $step * $share}
    }]
    list $times $values
}

test "measure: overshoot of a second-order step at zeta 0.5 and 0.25" {
    lassign [stepResponse 0.5 0.5 0.007] times values
    set result [wave::overshoot $times $values 100e-9 600e-9]
    near [dict get $result overshoot] 16.3 0.1 "overshoot at zeta 0.5"
    near [dict get $result step] 0.007 1e-6 step
    near [dict get $result before] 0.5 1e-9 "level before"
    near [dict get $result peak] [expr {100e-9 + acos(-1.0) / (2.0 * acos(-1.0) * 20e6 * sqrt(0.75))}] 1e-9 "peak time"
    lassign [stepResponse 0.25 0.5 0.007] times values
    near [dict get [wave::overshoot $times $values 100e-9 600e-9] overshoot] 44.4 0.2 "overshoot at zeta 0.25"
}

test "measure: a first-order step has no overshoot" {
    lassign [stepResponse "" 48.0 2.0] times values
    same [dict get [wave::overshoot $times $values 100e-9 600e-9] overshoot] 0.0 overshoot
}

test "measure: overshoot of a falling step" {
    lassign [stepResponse 0.5 50.0 -0.7] times values
    set result [wave::overshoot $times $values 100e-9 600e-9]
    near [dict get $result overshoot] 16.3 0.1 "overshoot of a falling step"
    near [dict get $result step] -0.7 1e-6 step
    lassign [stepResponse "" 50.0 -0.7] times values
    same [dict get [wave::overshoot $times $values 100e-9 600e-9] overshoot] 0.0 "first-order falling step"
}

test "measure: overshoot fails on an unsettled, missing or garbled response" {
    lassign [stepResponse 0.5 0.5 0.007] times values
    fails {wave::overshoot $times $values 100e-9 160e-9} "not settled after the step*"
    fails {wave::overshoot $times [lrange $values 1 end] 100e-9 600e-9} "times and values differ in length*"
    fails {wave::overshoot $times [lreplace $values 300 300 {}] 100e-9 600e-9} "values holds*not a finite number"
    fails {wave::overshoot $times [cases::constant $times 0.5] 100e-9 600e-9} "no step at*"
    fails {wave::overshoot $times $values 100e-9 90e-9} "the response ends*before its step*"
    fails {wave::overshoot $times $values 100e-9 600e-9 -window 0.5e-9} "0 samples between*"
    fails {wave::overshoot {} {} 100e-9 600e-9} "times holds no values*"
}
