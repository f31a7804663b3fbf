# Post script of the drawn core's start-up bench, on synthetic runs (uses the helpers of post.test)

# A tank that grows linearly from the enable edge's mid level at 5.5 ns to
# its full amplitude after ramp, then drifts linearly by drift of that
# amplitude up to stop. en rises from 5 to 6 ns.
proc coreStartupFile {folder code frequency ramp drift stop} {
    set t [cases::grid 10e-12 $stop]
    set pi [expr {acos(-1.0)}]
    set grown [expr {5.5e-9 + $ramp}]
    set tank {}
    foreach time $t {
        set share [expr {min(1.0, max(1e-3, ($time - 5.5e-9) / $ramp))}]
        if {$time > $grown} {
            set share [expr {1.0 + $drift * ($time - $grown) / ($stop - $grown)}]
        }
        lappend tank [expr {0.6 * $share * sin(2.0 * $pi * $frequency * $time + 0.3)}]
    }
    lassign [cases::pair $tank 0.45] outp outn
    set en [lmap time $t {expr {1.2 * min(1.0, max(0.0, ($time - 5e-9) / 1e-9))}}]
    cases::write [file join $folder core_startup_c$code.raw] \
        [dict create time $t v(outp) $outp v(outn) $outn v(en) $en]
}

# Runs of both codes at the deck's stop times, 70 and 100 ns
proc coreStartupSet {name {drift 0.0} {missing ""}} {
    set folder [cases::folder $name]
    foreach code {000 111} frequency {1.9e9 1.6e9} ramp {20e-9 50e-9} stop {70e-9 100e-9} {
        if {$code ne $missing} {
            coreStartupFile $folder $code $frequency $ramp $drift $stop
        }
    }
    return $folder
}

test "post core_startup: start-up time of known ramps" {
    set result [runPost core_startup [coreStartupSet core_startup]]
    succeeded $result
    nearAll [figures $result t90_ns] {18.0 45.0} 0.1 t90_ns
}

# A sinking amplitude lowers the final level. Both codes reach full
# amplitude 44.5 ns before stop, so the mean over the last 36 ns is
# 1 - 0.04 x 26.5 / 44.5 = 0.9762 of it, and t90 that share of 18 and 45 ns.
test "post core_startup: a sinking amplitude is read from the final window" {
    set result [runPost core_startup [coreStartupSet core_startup_sinking -0.04]]
    succeeded $result
    nearAll [figures $result t90_ns] {17.57 43.93} 0.1 t90_ns
}

test "post core_startup: an amplitude still growing at the end fails" {
    failedWith [runPost core_startup [coreStartupSet core_startup_growing 0.04]] \
        "wave: code 000: the amplitude still grows over the final 36 ns*"
}

test "post core_startup: a missing code fails" {
    failedWith [runPost core_startup [coreStartupSet core_startup_missing 0.0 111]] \
        "wave: no raw file *core_startup_c111.raw"
}

test "post core_startup: a truncated run fails" {
    set folder [coreStartupSet core_startup_truncated]
    set path [file join $folder core_startup_c111.raw]
    cases::truncate $path [expr {[file size $path] / 2}]
    failedWith [runPost core_startup $folder] "wave: *"
}
