# Post script of the drawn core's start-up bench, on synthetic runs (uses the helpers of post.test)

# Tank ramps as in the startup cases, 180 ns long, written under the core
# bench's file names
proc coreStartupSet {name {missing ""}} {
    set folder [cases::folder $name]
    set scratch [cases::folder ${name}_full]
    startupFile $scratch 000 0.8 10e-9 0.01 150e-6 180e-9
    startupFile $scratch 111 0.6 20e-9 0.005 300e-6 180e-9
    foreach code {000 111} {
        if {$code eq $missing} {
            continue
        }
        set vectors [wave::raw [file join $scratch startup_c$code.raw]]
        cases::write [file join $folder core_startup_c$code.raw] \
            [dict create time [dict get $vectors time] v(outp) [dict get $vectors v(outp)] \
                v(outn) [dict get $vectors v(outn)] v(en) [dict get $vectors v(en)]]
    }
    return $folder
}

test "post core_startup: start-up time of known ramps" {
    set result [runPost core_startup [coreStartupSet core_startup]]
    succeeded $result
    nearAll [figures $result t90_ns] {9.0 18.0} 0.05 t90_ns
}

test "post core_startup: a missing code fails" {
    failedWith [runPost core_startup [coreStartupSet core_startup_missing 111]] \
        "wave: no raw file *core_startup_c111.raw"
}
