# Figures, notes and the post-script wrapper

# Run a script in a fresh tclsh with the package loaded
proc runScript {script} {
    global root
    runTcl {} "source [list [file join $root tools wave.tcl]]\n$script\n"
}

test "run: figures are formatted and printed after the notes" {
    lassign [runScript {
        wave::run {
            wave::figure f_top_mhz 1900.12345
            wave::note "code 000 done"
            wave::figure tail_vsd_mv 212.34 {%.1f}
        }
    }] status output errors
    same $status 0 status
    same $output "code 000 done\nf_top_mhz = 1900.123\ntail_vsd_mv = 212.3" output
    same $errors "" errors
}

test "run: an error prints one wave: line, no figures, and exits 1" {
    lassign [runScript {
        wave::run {
            wave::figure f_top_mhz 1900.0
            error "first line\nsecond line"
        }
    }] status output errors
    same $status 1 status
    same $output "" output
    same $errors "wave: first line" errors
}

test "run: the folder comes from the argument or SIGNOFF_DIR" {
    set folder [cases::folder run]
    set saved [array get ::env SIGNOFF_DIR]
    try {
        set ::env(SIGNOFF_DIR) $folder
        same [wave::folder {}] $folder "folder from SIGNOFF_DIR"
        same [wave::folder [list [file dirname $folder]]] [file dirname $folder] "folder from the argument"
        unset ::env(SIGNOFF_DIR)
        fails {wave::folder {}} "no run folder*"
        fails {wave::folder [list [file join $folder absent]]} "run folder * does not exist"
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

test "run: a figure that is not a finite number fails" {
    fails {wave::figure f_mhz NaN} "figure f_mhz is not a finite number*"
    fails {wave::figure f_mhz Inf} "figure f_mhz is not a finite number*"
    fails {wave::figure f_mhz -Inf} "figure f_mhz is not a finite number*"
    fails {wave::figure f_mhz ""} "figure f_mhz is not a finite number*"
    fails {wave::figure f_mhz 12MHz} "figure f_mhz is not a finite number*"
}

test "run: a note that looks like a figure fails" {
    fails {wave::note "f_mhz = 1800"} "information line looks like a figure*"
    fails {wave::note "code 000: f = 1800 MHz"} "information line looks like a figure*"
}
