# Post scripts on synthetic run folders

# Run benches/<bench>_post.tcl on a folder and return its exit status, its
# output and its figures as a list of name and value
proc runPost {bench folder} {
    global root
    set script [file join $root benches ${bench}_post.tcl]
    if {![file isfile $script]} {
        error "no post script $script"
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        lassign [runTcl [list $script]] status output errors
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    dict create status $status output $output errors $errors figures $figures
}

# Values of one figure in print order
proc figures {result name} {
    set values {}
    foreach {key value} [dict get $result figures] {
        if {$key eq $name} {
            lappend values $value
        }
    }
    return $values
}

proc succeeded {result} {
    if {[dict get $result status] != 0} {
        error "exit status [dict get $result status]: [dict get $result errors]"
    }
}

proc failedWith {result pattern} {
    if {[dict get $result status] == 0} {
        error "exit status 0, an error was expected"
    }
    if {[llength [dict get $result figures]]} {
        error "figures printed by a failing run: [dict get $result figures]"
    }
    set errors [dict get $result errors]
    if {![string match $pattern $errors]} {
        error "wrong error '$errors', expected '$pattern'"
    }
}

proc nearAll {values targets tolerance what} {
    if {[llength $values] != [llength $targets]} {
        error "[llength $values] $what figures ($values), [llength $targets] expected"
    }
    set index 0
    foreach value $values target $targets {
        near $value $target $tolerance "$what #$index"
        incr index
    }
}

# A copy of a case folder, less one file if named
proc copyFolder {source name {missing ""}} {
    set folder [cases::folder $name]
    foreach path [glob -directory $source *.raw] {
        if {[file tail $path] ne $missing} {
            file copy $path $folder
        }
    }
    return $folder
}

proc tankPair {t frequency amplitude} {
    cases::pair [cases::sine $t $frequency $amplitude 0.3] 0.6
}

# Band

set bandFrequencies {2100 2060 2025 1985 1950 1912 1880 1845}
set bandDuty {49.0 48.5 51.0 50.5 47.0 52.0 50.0 49.5}

# Code 011 dips to 0.7 V for a few cycles mid-window, and codes 110 and 111
# are 0.4 % low over the first and the last whole cycle of the window, which
# settles. Code 101 has a clock of 0.06 to 1.14 V, the rest run 0 to 1.2 V.
proc bandSet {name frequencies} {
    global bandDuty
    set folder [cases::folder $name]
    set t [cases::grid 4e-12 14e-9]
    set omega [expr {2.0 * acos(-1.0) * 1e6}]
    foreach code {000 001 010 011 100 101 110 111} frequency $frequencies duty $bandDuty {
        set value [scan $code %b]
        set amplitude [expr {0.8 - 0.01 * $value}]
        set tank [lmap time $t {
            set level $amplitude
            if {$value == 3 && $time > 6e-9 && $time < 9e-9} {
                set level 0.7
            } elseif {($value == 6 && $time < 3.1e-9) || ($value == 7 && $time > 12.9e-9)} {
                set level [expr {0.996 * $amplitude}]
            }
            expr {$level * sin($omega * $frequency * $time + 0.3)}
        }]
        lassign [cases::pair $tank 0.6] outp outn
        if {$value == 5} {
            set clk [cases::pulses $t [expr {$frequency * 1e6}] $duty 0.06 1.14]
        } else {
            set clk [cases::pulses $t [expr {$frequency * 1e6}] $duty 0.0 1.2]
        }
        set vdd [cases::sine $t 1.8e9 [expr {0.002 + 0.0001 * $value}] 0.0 1.2]
        set tail [cases::constant $t [expr {0.9 + 0.005 * $value}]]
        set isup [cases::constant $t [expr {0.005 + 0.0001 * $value}]]
        cases::write [file join $folder band_c$code.raw] [dict create time $t \
            v(outp) $outp v(outn) $outn v(clk) $clk v(vdd) $vdd v(tail) $tail i(isup) $isup]
    }
    return $folder
}

set bandFalling [bandSet band_falling $bandFrequencies]
set bandRising [bandSet band_rising [lreverse $bandFrequencies]]

test "post band: figures of a known band" {
    global bandFalling bandFrequencies bandDuty
    set result [runPost band $bandFalling]
    succeeded $result
    nearAll [figures $result step_mhz] {40 35 40 35 38 32 35} 0.002 step_mhz
    nearAll [figures $result f_top_mhz] 2100 0.002 f_top_mhz
    nearAll [figures $result f_bottom_mhz] 1845 0.002 f_bottom_mhz
    nearAll [figures $result f_nominal_mhz] 1985 0.002 f_nominal_mhz
    nearAll [figures $result duty_pct] $bandDuty 0.01 duty_pct
    nearAll [figures $result clk_swing_pct] {100 100 100 100 100 90 100 100} 0.01 clk_swing_pct
    nearAll [figures $result tank_swing_v] {0.80 0.79 0.78 0.70 0.76 0.75 0.73704 0.72708} 0.0002 tank_swing_v
    nearAll [figures $result power_mw] {6.00 6.12 6.24 6.36 6.48 6.60 6.72 6.84} 0.002 power_mw
    nearAll [figures $result tail_vsd_mv] {300 295 290 285 280 275 270 265} 0.1 tail_vsd_mv
    nearAll [figures $result vdd_ripple_mv] {2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7} 0.002 vdd_ripple_mv
}

test "post band: extremes and steps with the band the other way up" {
    global bandRising bandFrequencies
    set result [runPost band $bandRising]
    succeeded $result
    nearAll [figures $result step_mhz] {-35 -32 -38 -35 -40 -35 -40} 0.002 step_mhz
    nearAll [figures $result f_top_mhz] 2100 0.002 f_top_mhz
    nearAll [figures $result f_bottom_mhz] 1845 0.002 f_bottom_mhz
    nearAll [figures $result f_nominal_mhz] 1950 0.002 f_nominal_mhz
}

test "post band: a missing code fails" {
    global bandFalling
    failedWith [runPost band [copyFolder $bandFalling band_missing band_c111.raw]] "wave: no raw file *band_c111.raw"
}

test "post band: a missing vector fails" {
    set folder [cases::folder band_vector]
    set t [cases::grid 4e-12 14e-9]
    lassign [tankPair $t 2e9 0.8] outp outn
    foreach code {000 001 010 011 100 101 110 111} {
        cases::write [file join $folder band_c$code.raw] [dict create time $t v(outp) $outp v(outn) $outn]
    }
    failedWith [runPost band $folder] "wave: band_c000.raw: no vector clk*"
}

test "post band: a growing tank fails" {
    global bandFalling
    set folder [copyFolder $bandFalling band_growing band_c010.raw]
    set t [cases::grid 4e-12 14e-9]
    set tank [lmap time $t value [cases::sine $t 2025e6 1.0 0.3] {expr {0.8 * (1.0 + 1e7 * $time) * $value}}]
    lassign [cases::pair $tank 0.6] outp outn
    set other [wave::raw [file join $bandFalling band_c010.raw]]
    dict set other v(outp) $outp
    dict set other v(outn) $outn
    cases::write [file join $folder band_c010.raw] $other
    failedWith [runPost band $folder] "wave: amplitude not settled*"
}

test "post band: fewer than 18 cycles in the window fails" {
    global bandFalling
    set folder [copyFolder $bandFalling band_short band_c111.raw]
    set t [cases::grid 4e-12 14e-9]
    lassign [tankPair $t 1.2e9 0.72] outp outn
    set other [wave::raw [file join $bandFalling band_c111.raw]]
    dict set other v(outp) $outp
    dict set other v(outn) $outn
    cases::write [file join $folder band_c111.raw] $other
    failedWith [runPost band $folder] "wave: 1? whole cycles between*at least 18 needed"
}

# Pushing

set pushingSupplies {1080 1140 1200 1260 1320}

# Code 000 falls 50 MHz/V, and code 111 is a parabola, 30 MHz/V at 1.2 V
# with 400 MHz/V^2
proc pushingFrequency {code millivolts} {
    set offset [expr {$millivolts / 1000.0 - 1.2}]
    if {$code eq "000"} {
        expr {2050.0 - 50.0 * $offset}
    } else {
        expr {1700.0 + 30.0 * $offset + 400.0 * $offset * $offset}
    }
}

# pg sits landing volts above pbias in every run
proc pushingSet {name {landing 0.0}} {
    global pushingSupplies
    set folder [cases::folder $name]
    set t [cases::grid 4e-12 14e-9]
    set pbias [lmap time $t {expr {0.7}}]
    set pg [lmap time $t {expr {0.7 + $landing}}]
    foreach code {000 111} {
        foreach millivolts $pushingSupplies {
            lassign [tankPair $t [expr {[pushingFrequency $code $millivolts] * 1e6}] 0.8] outp outn
            cases::write [file join $folder pushing_c${code}_v$millivolts.raw] \
                [dict create time $t v(outp) $outp v(outn) $outn v(pg) $pg v(pbias) $pbias]
        }
    }
    return $folder
}

set pushingFolder [pushingSet pushing]

test "post pushing: slopes of a known pushing, one per interval and code" {
    global pushingFolder
    set result [runPost pushing $pushingFolder]
    succeeded $result
    nearAll [figures $result pushing_mhz_per_v] {50 50 50 50 42 6 54 102} 0.02 pushing_mhz_per_v
}

test "post pushing: pg 0.2 mV off pbias passes, 0.3 mV either way fails" {
    succeeded [runPost pushing [pushingSet pushing_near 0.2e-3]]
    failedWith [runPost pushing [pushingSet pushing_high 0.3e-3]] "wave: code 000 at 1080 mV: pg sits 0.300 mV from pbias*"
    failedWith [runPost pushing [pushingSet pushing_low -0.3e-3]] "wave: code 000 at 1080 mV: pg sits -0.300 mV from pbias*"
}

test "post pushing: a run without pg fails" {
    set folder [cases::folder pushing_no_pg]
    set t [cases::grid 4e-12 14e-9]
    lassign [tankPair $t 2e9 0.8] outp outn
    cases::write [file join $folder pushing_c000_v1080.raw] [dict create time $t v(outp) $outp v(outn) $outn]
    failedWith [runPost pushing $folder] "wave: pushing_c000_v1080.raw: no vector pg*"
}

test "post pushing: a missing supply point fails" {
    global pushingFolder
    failedWith [runPost pushing [copyFolder $pushingFolder pushing_missing pushing_c111_v1260.raw]] \
        "wave: no raw file *pushing_c111_v1260.raw"
}

test "post pushing: a truncated file fails" {
    global pushingFolder
    set folder [copyFolder $pushingFolder pushing_truncated]
    cases::truncate [file join $folder pushing_c000_v1200.raw] 1000
    failedWith [runPost pushing $folder] "wave: *pushing_c000_v1200.raw is truncated*"
}

# Spur

# The ripple and the modulation start at 25 ns, as in the bench
proc spurSet {name levels ripples} {
    set folder [cases::folder $name]
    set t [cases::grid 4e-12 50e-9]
    foreach code {000} level $levels ripple $ripples {
        set beta [expr {2.0 * pow(10.0, $level / 20.0)}]
        set tank [cases::modulated $t 1.8e9 0.8 $beta 100e6 0.9 16e-9]
        lassign [cases::pair $tank 0.6] outp outn
        set vdd [cases::supply $t 1.2 $ripple 100e6 16e-9 0.003]
        cases::write [file join $folder spur_c$code.raw] \
            [dict create time $t v(outp) $outp v(outn) $outn v(vdd) $vdd]
    }
    return $folder
}

set spurFolder [spurSet spur {-47.0} {0.0103}]

test "post spur: a spur of a known modulation scaled to 10 mV" {
    global spurFolder
    set result [runPost spur $spurFolder]
    succeeded $result
    nearAll [figures $result spur_dbc] [list [expr {-47.0 + 20.0 * log10(10.0 / 10.3)}]] 0.05 spur_dbc
}

test "post spur: 9 mV at the pin fails" {
    failedWith [runPost spur [spurSet spur_low {-47.0} {0.0090}]] \
        "wave: supply ripple at 100 MHz is * mV, outside 9.500 to 10.500 mV"
}

test "post spur: a missing run fails" {
    global spurFolder
    failedWith [runPost spur [copyFolder $spurFolder spur_missing spur_c000.raw]] "wave: no raw file *spur_c000.raw"
}

test "post spur: a run that stops before the fit window closes fails" {
    global spurFolder
    set folder [copyFolder $spurFolder spur_short spur_c000.raw]
    set vectors [wave::raw [file join $spurFolder spur_c000.raw]]
    set last [lsearch -sorted -real -bisect [dict get $vectors time] 40e-9]
    foreach name [dict keys $vectors] {
        dict set vectors $name [lrange [dict get $vectors $name] 0 $last]
    }
    cases::write [file join $folder spur_c000.raw] $vectors
    failedWith [runPost spur $folder] "wave: spur_c000.raw ends at * s, before the fit window closes"
}

# Startup

# A tank of one code as the startup_mc deck writes it. The enable edge is at
# 20.5 ns at mid level. The tank amplitude ramps from there to its final
# value, so it reaches 90 % at nine tenths of the ramp, and from 50 ns it
# carries amplitude modulation at 12.5 MHz. The frequency sits low by a known
# share until late and at 1.8 GHz after. clk starts at release with the pulses
# listed in changes cut short.
proc startupFile {folder code amplitude ramp modulation offset {stop 420e-9} {edges 1} {late 330e-9} {release 60e-9} {changes {}}} {
    set t [cases::grid 10e-12 $stop]
    set pi [expr {acos(-1.0)}]
    set omegaM [expr {2.0 * $pi * 12.5e6}]
    set tank {}
    foreach time $t {
        set share [expr {min(1.0, max(1e-3, ($time - 20.5e-9) / $ramp))}]
        if {$time > 50e-9} {
            set share [expr {$share * (1.0 + $modulation * sin($omegaM * ($time - 50e-9)))}]
        }
        set cycles [expr {1.8e9 * $time - 1.8e9 * $offset * min($time, $late)}]
        lappend tank [expr {$amplitude * $share * sin(2.0 * $pi * $cycles + 0.3)}]
    }
    lassign [cases::pair $tank 0.45] outp outn
    set en [lmap time $t {
        set level [expr {min(1.0, max(0.0, ($time - 20e-9) / 1e-9))}]
        if {$edges > 1 && $time > 100e-9} {
            set level [expr {$time < 101e-9 ? 0.0 : 1.0}]
        }
        expr {1.2 * $level}
    }]
    if {$release eq ""} {
        set clk [cases::constant $t 0.0]
    } else {
        set clk [cases::edgeClock $t [cases::clockEdges $release $stop $changes]]
    }
    cases::write [file join $folder startup_c$code.raw] [dict create time $t v(outp) $outp v(outn) $outn v(en) $en \
        v(clk) $clk v(vdd) [cases::constant $t 1.2]]
}

# The enable run: en rises at 5.5 ns (mid level) and the code steps to its
# complement at 310 ns. The tank, at 2 GHz unless set, has an amplitude that
# ramps from the enable edge to 0.6 V, so it reaches 90 % at nine tenths of
# the ramp, and from 50 ns it carries amplitude modulation at 12.5 MHz. Its
# tops are clipped flat, so the sampled peaks carry no error from the sample
# grid. The frequency sits low by a known share until 320 ns, so the window
# that ends 300 ns after the edge reads exactly that share against the seeded
# run. clk starts at release with the pulses listed in clock cut short. Every
# switch node swings 0.3 V about 0.6 V except where a dip {node from to level}
# sets its level for a while. The seeded run holds the final state for 24 ns.
proc startupRun {name args} {
    set options [dict merge {
        code 111 frequency 2e9 ramp 20e-9 modulation 0.01 offset 150e-6 stop 430e-9 step 310e-9 skew 0.0
        en {0 0 5e-9 0 6e-9 1.2} release 60e-9 clock {}
        dips {a1 5.5e-9 60e-9 0.4 b7 310e-9 340e-9 0.32 a1 310e-9 380e-9 0.5} creep 0
        seededAmplitude 0.6 seededDrift 0.0 seededShift {} seededGrowth 0.0 seededJitter 0.0
    } $args]
    dict with options {}
    set folder [cases::folder $name]
    set pi [expr {acos(-1.0)}]
    set omegaM [expr {2.0 * $pi * 12.5e6}]

    set t [cases::grid 25e-12 $stop]
    set tank [lmap time $t {
        set share [expr {min(1.0, max(1e-3, ($time - 5.5e-9) / $ramp))}]
        if {$time > 50e-9} {
            set share [expr {$share * (1.0 + $modulation * sin($omegaM * ($time - 50e-9)))}]
        }
        set cycles [expr {$frequency * ($time - $offset * min($time, 320e-9))}]
        expr {0.6 * $share * [startupClip [expr {2.0 * $pi * $cycles + 0.3}]]}
    }]
    lassign [cases::pair $tank 0.45] outp outn
    set vectors [dict create time $t v(outp) $outp v(outn) $outn v(en) [startupPwl $t $en]]
    foreach bit [split $code ""] name {d2 d1 d0} {
        set from [expr {1.2 * $bit}]
        set to [expr {1.2 * (1 - $bit)}]
        if {$step eq ""} {
            set points [list 0 $from]
        } else {
            set at [expr {$name eq "d0" ? $step + $skew : $step}]
            set points [list 0 $from $at $from [expr {$at + 50e-12}] $to]
        }
        dict set vectors v($name) [startupPwl $t $points]
    }
    if {$release eq ""} {
        dict set vectors v(clk) [cases::constant $t 0.0]
    } else {
        dict set vectors v(clk) [cases::edgeClock $t [cases::clockEdges $release $stop $clock $frequency]]
    }
    dict set vectors v(vdd) [cases::constant $t 1.2]
    dict for {node values} [startupNodes $t $frequency $dips $creep] {
        dict set vectors v($node) $values
    }
    cases::write [file join $folder startup.raw] $vectors

    set t [cases::grid 25e-12 24e-9]
    set beat [expr {7.0 / $frequency}]
    set tank [lmap time $t {
        set wander [expr {$seededJitter * ($time / $beat - floor($time / $beat) - 0.5)}]
        set amplitude [expr {$seededAmplitude * (1.0 + $seededGrowth * $time / 24e-9)}]
        expr {$amplitude * [startupClip [expr {2.0 * $pi * $frequency * ($time + $wander) * (1.0 + $seededDrift * $time / 24e-9) + 0.3}]]}
    }]
    lassign [cases::pair $tank 0.45] outp outn
    set vectors [dict create time $t v(outp) $outp v(outn) $outn]
    dict for {node values} [startupNodes $t $frequency $seededShift 0] {
        dict set vectors v($node) $values
    }
    cases::write [file join $folder startup_settled.raw] $vectors
    return $folder
}

# A sine clipped flat at its tops
proc startupClip {phase} {
    expr {max(-1.0, min(1.0, 1.25 * sin($phase)))}
}

# Piecewise-linear values through {time value} points, flat after the last
proc startupPwl {t points} {
    set segments {}
    foreach {start low} [lrange $points 0 end-2] {end high} [lrange $points 2 end] {
        lappend segments $start $low $end $high
    }
    lmap time $t {
        set value [lindex $points end]
        foreach {start low end high} $segments {
            if {$time < $start} {
                set value $low
                break
            }
            if {$time < $end} {
                set value [expr {$low + ($high - $low) * ($time - $start) / ($end - $start)}]
                break
            }
        }
        set value
    }
}

# The fourteen switch nodes on the tank's carrier, a and b in opposite phase,
# with a sample on every peak at 2 GHz. A dip with a level sets it over its
# span, one with a shift alone {node shift} moves the node throughout, and
# creep lifts a2 by 0.1 V over the last 30 ns of a 430 ns run.
proc startupNodes {t frequency dips creep} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set nodes [dict create]
    foreach unit {1 2 3 4 5 6 7} {
        foreach node [list a$unit b$unit] sign {1.0 -1.0} {
            set spans {}
            set shift 0.0
            if {[llength $dips] == 2} {
                if {[lindex $dips 0] eq $node} {
                    set shift [lindex $dips 1]
                }
            } else {
                foreach {dipNode from to level} $dips {
                    if {$dipNode eq $node} {
                        lappend spans $from $to $level
                    }
                }
            }
            dict set nodes $node [lmap time $t {
                set level [expr {0.6 + $shift}]
                foreach {from to dip} $spans {
                    if {$time >= $from && $time < $to} {
                        set level $dip
                    }
                }
                if {$creep && $node eq "a2"} {
                    set level [expr {$level + 0.1 * max(0.0, ($time - 400e-9) / 30e-9)}]
                }
                expr {$level + $sign * 0.3 * sin($omega * $time)}
            }]
        }
    }
    return $nodes
}

set startupFolder [startupRun startup]

test "post startup: known start-up, frequency error and switch nodes, the worst after the code step" {
    global startupFolder
    set result [runPost startup $startupFolder]
    succeeded $result
    nearAll [figures $result t90_ns] 18.0 0.1 t90_ns
    nearAll [figures $result envelope_pp_pct] 2.0 0.1 envelope_pp_pct
    nearAll [figures $result frequency_error_ppm] 150.0 3.0 frequency_error_ppm
    same [figures $result early_edges] 0 early_edges
    same [figures $result runt_pulses] 0 runt_pulses
    nearAll [figures $result switch_min_v] 0.02 0.001 switch_min_v
    nearAll [figures $result switch_settle_ns] 70.0 1.5 switch_settle_ns
}

test "post startup: the worst switch node after the enable edge, stepping up from code 000" {
    set result [runPost startup [startupRun startup_up code 000 ramp 10e-9 modulation 0.005 offset 300e-6 \
        dips {a1 5.5e-9 100e-9 0.31 b7 310e-9 330e-9 0.4}]]
    succeeded $result
    nearAll [figures $result t90_ns] 9.0 0.1 t90_ns
    nearAll [figures $result envelope_pp_pct] 1.0 0.1 envelope_pp_pct
    nearAll [figures $result frequency_error_ppm] 300.0 3.0 frequency_error_ppm
    nearAll [figures $result switch_min_v] 0.01 0.001 switch_min_v
    nearAll [figures $result switch_settle_ns] 94.5 1.5 switch_settle_ns
}

# 10 ns holds 18.5 cycles at 1.85 GHz, so a plain mean over each half of the
# last 20 ns would differ by several mV on a settled node
test "post startup: switch-node levels over whole cycles of a 1.85 GHz carrier" {
    set result [runPost startup [startupRun startup_carrier frequency 1.85e9]]
    succeeded $result
    nearAll [figures $result switch_min_v] 0.02 0.005 switch_min_v
    nearAll [figures $result switch_settle_ns] 70.0 1.0 switch_settle_ns
}

# The tank passes half its amplitude at 15.5 ns, and clk released at
# 12.375 ns has 13 edges before it, the nearest 0.125 ns away. The runt at
# pulse 1040 comes after the code step, where a restart is allowed.
test "post startup: early edges and runt pulses up to the code step" {
    set result [runPost startup [startupRun startup_early release 12.375e-9]]
    succeeded $result
    same [figures $result early_edges] 13 early_edges
    same [figures $result runt_pulses] 0 runt_pulses
    set result [runPost startup [startupRun startup_runts clock {0 0.3 41 0.36 1040 0.3}]]
    succeeded $result
    same [figures $result early_edges] 0 early_edges
    same [figures $result runt_pulses] 2 runt_pulses
}

test "post startup: a clock that never releases fails" {
    failedWith [runPost startup [startupRun startup_held release ""]] "wave: clk has 0 rising edges*never released"
}

test "post startup: two enable edges fail" {
    failedWith [runPost startup [startupRun startup_twice en {0 0 5e-9 0 6e-9 1.2 100e-9 1.2 100.1e-9 0 101e-9 0 101.1e-9 1.2}]] \
        "wave: before the code step: 2 rising enable edges, exactly one expected"
}

test "post startup: en falling after the enable edge fails" {
    failedWith [runPost startup [startupRun startup_disabled en {0 0 5e-9 0 6e-9 1.2 400e-9 1.2 401e-9 0}]] \
        "wave: en falls to 0.000 V after the enable edge, and must stay high"
}

test "post startup: a run without a code step fails" {
    failedWith [runPost startup [startupRun startup_nostep step ""]] "wave: no code step: the code stays at 111"
}

test "post startup: bits stepping 2 ns apart fail" {
    failedWith [runPost startup [startupRun startup_skew skew 2e-9]] "wave: the bits of the code step lie more than 1 ns apart"
}

test "post startup: a code step before the settling point fails" {
    failedWith [runPost startup [startupRun startup_early_step step 250e-9]] \
        "wave: the code step at 250.0 ns comes before the point 300 ns after the enable edge"
}

test "post startup: a switch node still moving at the end fails" {
    failedWith [runPost startup [startupRun startup_creep creep 1]] "wave: a2 still moves at 430.0 ns*"
}

# A seeded run that gives no reference leaves out the frequency error alone
proc noReference {result pattern} {
    succeeded $result
    if {[llength [figures $result frequency_error_ppm]]} {
        error "frequency_error_ppm printed without a settled reference"
    }
    foreach name {t90_ns envelope_pp_pct early_edges runt_pulses switch_min_v switch_settle_ns} {
        if {[llength [figures $result $name]] != 1} {
            error "$name missing"
        }
    }
    if {![string match "*no settled reference: $pattern" [dict get $result output]]} {
        error "no note matching $pattern in: [dict get $result output]"
    }
}

test "post startup: a seeded run that drifts gives no frequency error" {
    noReference [runPost startup [startupRun startup_drift seededDrift 1e-4]] "seeded run: period not settled*"
}

# The halves of the seeded window differ in period by the drift, 30 ppm, and
# in mean amplitude by half the growth, 0.3 %, both against their allowances
# of 20 ppm and 0.2 %; 10 ppm and 0.1 % pass.
test "post startup: a seeded run that drifts just over its allowances gives no frequency error" {
    noReference [runPost startup [startupRun startup_drift30 seededDrift 30e-6]] \
        "seeded run: period not settled: * (30.? ppm apart, 20.0 ppm allowed)*"
    noReference [runPost startup [startupRun startup_grow seededGrowth 0.006]] \
        "seeded run: amplitude not settled: 0.6009 V over the first half, 0.6027 V over the second (0.299 % apart, 0.200 % allowed)*"
    noReference [runPost startup [startupRun startup_shrink seededGrowth -0.006]] \
        "seeded run: amplitude not settled: 0.59?? V over the first half, 0.59?? V over the second (0.3?? % apart, 0.200 % allowed)*"
    foreach {name option value} {startup_drift10 seededDrift 10e-6 startup_grow1 seededGrowth 0.002} {
        set result [runPost startup [startupRun $name $option $value]]
        succeeded $result
        if {[llength [figures $result frequency_error_ppm]] != 1} {
            error "$name: no frequency error"
        }
    }
}

# Zero crossings that wander by 0.08 ps in a sawtooth over seven cycles, as
# a fixed step grid leaves them, move the period of the first and last five
# cycles of a 12 ns window by 32 ppm, but that of the halves of the 24 ns
# window by under 1 ppm
test "post startup: a seeded run whose crossings wander with the step grid gives the frequency error" {
    set result [runPost startup [startupRun startup_wander seededJitter 0.08e-12]]
    succeeded $result
    nearAll [figures $result frequency_error_ppm] 150.0 8.0 frequency_error_ppm
}

test "post startup: a seeded run away from the enable run's state gives no frequency error" {
    noReference [runPost startup [startupRun startup_amplitude seededAmplitude 0.612]] \
        "seeded run: amplitude 0.6120 V against 0.6* V before the code step, more than 1.0 % apart*"
    noReference [runPost startup [startupRun startup_shift seededShift {b3 -0.005}]] \
        "seeded run: b3 at 0.59?? V against 0.600? V before the code step, more than 2 mV apart*"
}

test "post startup: a missing or truncated run fails" {
    global startupFolder
    failedWith [runPost startup [copyFolder $startupFolder startup_missing startup_settled.raw]] \
        "wave: no raw file *startup_settled.raw"
    failedWith [runPost startup [copyFolder $startupFolder startup_missing_run startup.raw]] \
        "wave: no raw file *startup.raw"
    set folder [copyFolder $startupFolder startup_truncated]
    cases::truncate [file join $folder startup.raw] 800
    failedWith [runPost startup $folder] "wave: *truncated*"
}

# Start-up of one mismatch sample

test "post startup_mc: start-up time and envelope ripple of a known run" {
    set folder [cases::folder startup_mc]
    startupFile $folder 000 0.8 10e-9 0.01 150e-6 250e-9
    file rename [file join $folder startup_c000.raw] [file join $folder startup_mc.raw]
    set result [runPost startup_mc $folder]
    succeeded $result
    nearAll [figures $result t90_ns] 9.0 0.05 t90_ns
    nearAll [figures $result envelope_pp_pct] 2.0 0.1 envelope_pp_pct
}

test "post startup_mc: a missing file fails" {
    failedWith [runPost startup_mc [cases::folder startup_mc_missing]] "wave: no raw file *startup_mc.raw"
}

# Buffer mismatch

# A clean 47 % clock from 0 V to the supply, so the figure is the same
# whether it is taken as the window duty or the worst cycle
proc bufferSet {name} {
    set folder [cases::folder $name]
    set t [cases::grid 4e-12 60e-9]
    cases::write [file join $folder buffer_mc.raw] [dict create time $t \
        v(clk) [cases::pulses $t 1.8e9 47.0 0.0 1.2] v(vdd) [cases::constant $t 1.2]]
    return $folder
}

test "post buffer_mc: duty of a known clock" {
    set result [runPost buffer_mc [bufferSet buffer_mc]]
    succeeded $result
    nearAll [figures $result duty_pct] 47.0 0.01 duty_pct
}

test "post buffer_mc: a missing file fails" {
    failedWith [runPost buffer_mc [cases::folder buffer_mc_missing]] "wave: no raw file *buffer_mc.raw"
}

# Duty loop

# clk at 1.8 GHz whose duty starts at 50 % and answers the step of the
# disturbance at 70 ns as a second-order loop of damping zeta at 40 MHz, by
# the given step in percent, up to the deck's stop at 160 ns
proc dutyloopSet {name step {zeta 0.5}} {
    set folder [cases::folder $name]
    set t [cases::grid 4e-12 160e-9]
    set period [expr {1.0 / 1.8e9}]
    set omega [expr {2.0 * acos(-1.0) * 40e6}]
    set edges {}
    for {set start 0.1e-9} {$start + $period < 160e-9} {set start [expr {$start + $period}]} {
        set duty 50.0
        set elapsed [expr {$start - 70e-9}]
        if {$elapsed > 0.0} {
            set damped [expr {$omega * sqrt(1.0 - $zeta * $zeta)}]
            set duty [expr {$duty + $step * (1.0 - exp(-$zeta * $omega * $elapsed)
                / sqrt(1.0 - $zeta * $zeta) * sin($damped * $elapsed + acos($zeta)))}]
        }
        lappend edges $start [expr {$start + $duty / 100.0 * $period}]
    }
    cases::write [file join $folder dutyloop.raw] [dict create time $t \
        v(clk) [cases::edgeClock $t $edges] v(vdd) [cases::constant $t 1.2]]
    return $folder
}

test "post dutyloop: overshoot of known steps up and down" {
    set result [runPost dutyloop [dutyloopSet dutyloop 0.7 0.5]]
    succeeded $result
    nearAll [figures $result overshoot_pct] 16.3 0.3 overshoot_pct
    set result [runPost dutyloop [dutyloopSet dutyloop_down -0.7 0.35]]
    succeeded $result
    nearAll [figures $result overshoot_pct] 30.9 0.3 overshoot_pct
}

test "post dutyloop: a loop still ringing at the end fails" {
    failedWith [runPost dutyloop [dutyloopSet dutyloop_ringing -0.7 0.05]] "wave: step at 70 ns: not settled after the step*"
}

test "post dutyloop: a step too small to judge fails" {
    failedWith [runPost dutyloop [dutyloopSet dutyloop_small 0.05]] "wave: the step at 70 ns moves the duty by *too little to judge"
}

test "post dutyloop: a missing file fails" {
    failedWith [runPost dutyloop [cases::folder dutyloop_missing]] "wave: no raw file *dutyloop.raw"
}

# Power-up

# en is high from the start and falls through its mid level at 150.5 ns. The
# tank grows from 40 ns to 0.6 V at 60 ns, so it passes half at 50 ns, and
# rings down after the disable edge. clk runs from release to stop with the
# pulses listed in changes cut short, and ends high when extra is 1.
proc powerupFile {folder release {stop 151e-9} {changes {}} {extra 0} {end 170e-9}} {
    set t [cases::grid 5e-12 $end]
    set tank [lmap time $t value [cases::sine $t 1.8e9 0.6 0.3] {
        set share [expr {min(1.0, max(0.0, ($time - 40e-9) / 20e-9))}]
        if {$time > 150.5e-9} {
            set share [expr {exp(-($time - 150.5e-9) / 2e-9)}]
        }
        expr {$share * $value}
    }]
    lassign [cases::pair $tank 0.45] outp outn
    set en [lmap time $t {expr {1.2 * min(1.0, max(0.0, (151e-9 - $time) / 1e-9))}}]
    if {$release eq ""} {
        set clk [cases::constant $t 0.0]
    } else {
        set edges [cases::clockEdges $release $stop $changes]
        if {$extra} {
            lappend edges [expr {[lindex $edges end] + 0.5 / 1.8e9}]
        }
        set clk [cases::edgeClock $t $edges]
    }
    cases::write [file join $folder powerup.raw] [dict create time $t v(outp) $outp v(outn) $outn \
        v(en) $en v(clk) $clk v(vdd) [cases::constant $t 1.2]]
}

proc powerupCase {name args} {
    set folder [cases::folder $name]
    powerupFile $folder {*}$args
    return $folder
}

# Release time, tank share at release in percent and settled amplitude from the note
proc powerupRelease {result} {
    if {![regexp {clk released at (\S+) ns on a tank at (\S+) % of its settled (\S+) V} [dict get $result output] -> release share amplitude]} {
        error "no release note in '[dict get $result output]'"
    }
    list $release $share $amplitude
}

# clk edges lie 278 ps apart from 45.1 ns, the nearest 0.1 ns from 50 ns,
# where the tank stands at a quarter of its settled amplitude
test "post powerup: early edges and the tank at release" {
    set result [runPost powerup [powerupCase powerup_clean 70e-9]]
    succeeded $result
    same [figures $result early_edges] 0 "early_edges of a clean run"
    same [figures $result runt_pulses] 0 "runt_pulses of a clean run"
    lassign [powerupRelease $result] release share amplitude
    near $release 70.0 0.01 "release time in ns"
    near $share 100.0 1.0 "tank share at a late release"
    near $amplitude 0.6 0.005 "settled amplitude"

    set result [runPost powerup [powerupCase powerup_early 45.1e-9]]
    succeeded $result
    same [figures $result early_edges] 18 "early_edges of an early release"
    same [figures $result runt_pulses] 0 "runt_pulses of an early release"
    lassign [powerupRelease $result] release share
    near $release 45.1 0.01 "release time in ns"
    near $share 25.5 1.5 "tank share at an early release"
}

test "post powerup: a runt at the disable edge counts" {
    set result [runPost powerup [powerupCase powerup_runt 70e-9 151e-9 {288 0.3}]]
    succeeded $result
    same [figures $result runt_pulses] 1 "runt_pulses with the last high pulse cut"
    same [figures $result early_edges] 0 "early_edges with the last high pulse cut"
}

test "post powerup: clk left high after the disable edge fails" {
    failedWith [runPost powerup [powerupCase powerup_high 70e-9 151e-9 {} 1]] "wave: clk has not settled low*"
    failedWith [runPost powerup [powerupCase powerup_late 70e-9 160e-9]] "wave: clk has not settled low*"
}

test "post powerup: a clock that never releases fails" {
    failedWith [runPost powerup [powerupCase powerup_held ""]] "wave: clk has 0 rising edges*never released"
}

test "post powerup: a run that stops too soon after the disable edge fails" {
    failedWith [runPost powerup [powerupCase powerup_short 70e-9 151e-9 {} 0 158e-9]] "wave: the run ends * after the disable edge, too short*"
}

test "post powerup: a missing or truncated run fails" {
    failedWith [runPost powerup [cases::folder powerup_missing]] "wave: no raw file *powerup.raw"
    set folder [powerupCase powerup_truncated 70e-9]
    cases::truncate [file join $folder powerup.raw] 800
    failedWith [runPost powerup $folder] "wave: *truncated*"
}
