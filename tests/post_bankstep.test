# Post script of the bank step bench, on synthetic runs (uses the helpers of post.test)

# The up run enables at 20.5 ns (mid level) and the down run runs enabled
# throughout. Both step d2 at 150 ns, on a 1 GHz tank.
# Every node swings 0.3 V about 0.6 V except where a dip sets its level for a
# while: {node from to level} in the run's list. The up run dips a1 to 0.4 V
# after enable until 60 ns, b7 to 0.32 V after the step until 180 ns and a1 to
# 0.5 V until 220 ns. The down run swaps the roles of a1 and b7 after the step.
proc bankstepSet {name {changes {}}} {
    set folder [cases::folder $name]
    set t [cases::grid 25e-12 300e-9]
    set frequency [expr {[dict exists $changes frequency] ? [dict get $changes frequency] : 1e9}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set dips [dict create \
        up {a1 20.5e-9 60e-9 0.4 b7 150e-9 180e-9 0.32 a1 150e-9 220e-9 0.5} \
        down {b7 150e-9 230e-9 0.5 a1 150e-9 170e-9 0.35}]
    dict for {key value} $changes {
        dict set dips $key $value
    }
    foreach run {up down} {
        if {$run eq "up"} {
            set en [lmap time $t {expr {1.2 * min(1.0, max(0.0, ($time - 20e-9) / 1e-9))}}]
        } elseif {[dict exists $changes disabled]} {
            set en [lmap time $t {expr {$time < 100e-9 ? 1.2 : 0.0}}]
        } else {
            set en [cases::constant $t 1.2]
        }
        if {[dict exists $changes twice] && $run eq "up"} {
            set en [lmap time $t value $en {expr {$time > 100e-9 && $time < 101e-9 ? 0.0 : $value}}]
        }
        set share [lmap time $t {expr {min(1.0, max(0.0, ($time - 150e-9) / 50e-12))}}]
        set d2 [lmap value $share {expr {$run eq "up" ? 1.2 * $value : 1.2 * (1.0 - $value)}}]
        set vectors [dict create time $t v(en) $en v(d2) $d2]
        lassign [cases::pair [cases::sine $t $frequency 0.6 0.2] 0.45] outp outn
        dict set vectors v(outp) $outp
        dict set vectors v(outn) $outn
        foreach unit {1 2 3 4 5 6 7} {
            foreach node [list a$unit b$unit] sign {1.0 -1.0} {
                set spans {}
                foreach {dipNode from to level} [dict get $dips $run] {
                    if {$dipNode eq $node} {
                        lappend spans $from $to $level
                    }
                }
                dict set vectors v($node) [lmap time $t {
                    set level 0.6
                    foreach {from to dip} $spans {
                        if {$time >= $from && $time < $to} {
                            set level $dip
                        }
                    }
                    if {$node eq "a2" && [dict exists $changes creep] && $run eq "down"} {
                        set level [expr {$level + 0.1 * max(0.0, ($time - 270e-9) / 30e-9)}]
                    }
                    expr {$level + $sign * 0.3 * sin($omega * $time + 0.2)}
                }]
            }
        }
        cases::write [file join $folder bankstep_$run.raw] $vectors
    }
    return $folder
}

set bankstepFolder [bankstepSet bankstep]

test "post bankstep: lowest node and settling of known dips, both orders" {
    global bankstepFolder
    set result [runPost bankstep $bankstepFolder]
    succeeded $result
    nearAll [figures $result switch_min_v] {0.1 0.02 0.05} 0.001 switch_min_v
    nearAll [figures $result switch_settle_ns] {39.5 70.0 80.0} 1.5 switch_settle_ns
}

# 10 ns holds 18.5 cycles at 1.85 GHz, so a plain mean over each half of the
# last 20 ns would differ by several mV on a settled node
test "post bankstep: levels over whole cycles of a 1.85 GHz carrier" {
    set result [runPost bankstep [bankstepSet bankstep_carrier {frequency 1.85e9}]]
    succeeded $result
    nearAll [figures $result switch_min_v] {0.1 0.02 0.05} 0.005 switch_min_v
    nearAll [figures $result switch_settle_ns] {39.5 70.0 80.0} 1.0 switch_settle_ns
}

test "post bankstep: a missing run fails" {
    global bankstepFolder
    failedWith [runPost bankstep [copyFolder $bankstepFolder bankstep_missing bankstep_down.raw]] \
        "wave: no raw file *bankstep_down.raw"
}

test "post bankstep: a truncated run fails" {
    global bankstepFolder
    set folder [copyFolder $bankstepFolder bankstep_truncated]
    cases::truncate [file join $folder bankstep_up.raw] 800
    failedWith [runPost bankstep $folder] "wave: *truncated*"
}

test "post bankstep: a node still moving at the end fails" {
    failedWith [runPost bankstep [bankstepSet bankstep_creep {creep 1}]] "wave: a2 still moves at 300.0 ns*"
}

test "post bankstep: a down run that disables fails" {
    failedWith [runPost bankstep [bankstepSet bankstep_disabled {disabled 1}]] \
        "wave: en falls to 0.000 V in the down run, which must run enabled"
}

test "post bankstep: two enable edges fail" {
    failedWith [runPost bankstep [bankstepSet bankstep_twice {twice 1}]] \
        "wave: 2 rising edges of en in the up run, exactly one expected"
}
