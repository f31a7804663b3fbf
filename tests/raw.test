# Raw reader

proc smallRaw {name format} {
    set times [cases::grid 1e-12 99e-12]
    set vectors [dict create time $times v(outp) [lmap time $times {expr {$time * 1e10}}] \
        i(isup) [cases::constant $times -0.005] clk [cases::constant $times 1.2]]
    cases::write [file join [cases::folder raw] $name] $vectors $format
}

test "raw: binary and ASCII files read alike" {
    set binary [wave::raw [smallRaw small.raw binary]]
    set ascii [wave::raw [smallRaw small.raw ascii]]
    same [dict keys $binary] {time v(outp) i(isup) clk} names
    foreach name [dict keys $binary] {
        foreach a [dict get $binary $name] b [dict get $ascii $name] {
            near $b $a 1e-15 $name
        }
    }
    same [llength [dict get $binary time]] 100 points
    near [lindex [dict get $binary v(outp)] 50] 0.5 1e-12 v(outp)
}

test "raw: a real ngspice run reads in both formats" {
    set folder [cases::folder ngspice]
    set deck [file join $folder rc.sp]
    set channel [open $deck w]
    puts $channel [join {
        "rc step"
        "v1 in 0 pulse(0 1 10p 10p 10p 1n 2n)"
        "r1 in out 1k"
        "c1 out 0 10f"
        ".control"
        "tran 1p 100p"
        "let outv = v(out)"
        "let supply = -i(v1)"
        "set filetype=binary"
        "write rc_binary.raw v(in) outv supply"
        "set filetype=ascii"
        "write rc_ascii.raw v(in) outv supply"
        ".endc"
        ".end"} \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    # only the raw files are ignored by git, so the deck goes once it has run
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b rc.sp > ngspice.log 2>@1
    } finally {
        file delete rc.sp .spiceinit ngspice.log
        cd $here
    }

    set binary [wave::raw [file join $folder rc_binary.raw]]
    set ascii [wave::raw [file join $folder rc_ascii.raw]]
    same [dict keys $binary] {time v(in) v(outv) i(supply)} names
    set points [llength [dict get $binary time]]
    if {$points < 100} {
        error "$points points"
    }
    foreach name [dict keys $binary] {
        foreach a [dict get $binary $name] b [dict get $ascii $name] {
            near $b $a [expr {1e-14 * max(1.0, abs($a))}] $name
        }
    }

    # let-vectors come back as v(name) and i(name)
    lassign [wave::load [file join $folder rc_binary.raw] time outv supply] t outv supply
    set final [lindex $outv end]
    near $final [expr {1.0 - exp(-(100e-12 - 20e-12) / 10e-12)}] 0.01 "v(outv) at 100 ps"
    near [lindex $supply end] [expr {(1.0 - $final) / 1e3}] 2e-5 "i(supply) at 100 ps"
}

# Damaged files

test "raw: a missing file fails" {
    fails {wave::raw [file join [cases::folder raw] absent.raw]} "no raw file*"
}

test "raw: an empty file fails" {
    set path [file join [cases::folder raw] empty.raw]
    close [open $path w]
    fails {wave::raw $path} "garbled header*"
}

test "raw: a binary file cut short fails" {
    set path [cases::truncate [smallRaw cut.raw binary] 8]
    fails {wave::raw $path} "*truncated*"
}

test "raw: a binary file cut in the header fails" {
    set path [smallRaw cut.raw binary]
    set channel [open $path r+]
    chan truncate $channel 120
    close $channel
    fails {wave::raw $path} "garbled header*"
}

test "raw: an ASCII file cut short fails" {
    set path [smallRaw cut.raw ascii]
    set channel [open $path rb]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [join [lrange $lines 0 end-4] \n]
    close $channel
    fails {wave::raw $path} "*truncated*"
}

# ngspice ends an ASCII file with a newline, so a cut inside the last number
# can leave a shorter number that still parses (e+00 becomes e+0)
test "raw: an ASCII file cut inside its last value fails" {
    set path [cases::truncate [smallRaw cut.raw ascii] 3]
    fails {wave::raw $path} "*truncated*"
}

test "raw: an ASCII file with a point missing fails" {
    set path [smallRaw skip.raw ascii]
    cases::edit $path " 7\t" " 8\t"
    fails {wave::raw $path} "*garbled at point 7*"
}

test "raw: an ASCII value that is not a number fails" {
    set path [smallRaw bad.raw ascii]
    cases::edit $path "\t1.200000000000000e+00" "\t1.2x"
    fails {wave::raw $path} "*bad value*"
}

test "raw: No. Points that is not a number fails" {
    set path [cases::edit [smallRaw garbled.raw binary] "No. Points: 100" "No. Points: 1OO"]
    fails {wave::raw $path} "garbled header*No. Points*"
}

test "raw: No. Points of zero fails" {
    set path [cases::edit [smallRaw garbled.raw binary] "No. Points: 100" "No. Points: 0"]
    fails {wave::raw $path} "garbled header*No. Points*"
}

test "raw: a missing No. Points fails" {
    set path [cases::edit [smallRaw garbled.raw binary] "No. Points: 100\n" ""]
    fails {wave::raw $path} "garbled header*"
}

test "raw: a short variable list fails" {
    set path [cases::edit [smallRaw garbled.raw binary] "\t3\tclk\tvoltage\n" ""]
    fails {wave::raw $path} "garbled header*"
}

test "raw: more vectors declared than listed fails" {
    set path [cases::edit [smallRaw garbled.raw ascii] "No. Variables: 4" "No. Variables: 5"]
    fails {wave::raw $path} "garbled header*"
}

test "raw: a header without Variables: fails" {
    set path [cases::edit [smallRaw garbled.raw binary] "Variables:\n" ""]
    fails {wave::raw $path} "garbled header*0 variables listed, 4 declared"
}

test "raw: a misnumbered variable line fails" {
    set path [cases::edit [smallRaw garbled.raw binary] "\t2\ti(isup)" "\t5\ti(isup)"]
    fails {wave::raw $path} "garbled header*bad variable line*"
}

test "raw: a file with no data section fails" {
    set path [cases::edit [smallRaw garbled.raw binary] "Binary:" "Bin:"]
    fails {wave::raw $path} "garbled header*no Binary: or Values:*"
}

# Vector lookup

test "raw: a name finds itself, then v(name), then i(name)" {
    set times {0.0 1.0}
    set path [cases::write [file join [cases::folder raw] names.raw] [dict create \
        time $times V(OUTP) {1.0 1.0} i(isup) {2.0 2.0} clk {3.0 3.0} \
        tail {4.0 4.0} v(tail) {5.0 5.0} v(vdd) {6.0 6.0} i(vdd) {7.0 7.0}]]
    lassign [wave::load $path outp isup clk tail vdd OUTP v(outp) I(ISUP)] \
        outp isup clk tail vdd upper voltage current
    same [lindex $outp 0] 1.0 outp
    same [lindex $isup 0] 2.0 isup
    same [lindex $clk 0] 3.0 clk
    same [lindex $tail 0] 4.0 tail
    same [lindex $vdd 0] 6.0 vdd
    same [lindex $upper 0] 1.0 OUTP
    same [lindex $voltage 0] 1.0 v(outp)
    same [lindex $current 0] 2.0 I(ISUP)
}

test "raw: a missing vector fails with the file and the names" {
    set path [smallRaw names.raw binary]
    fails {wave::load $path time outp en} "names.raw: no vector en among time, v(outp), i(isup), clk"
}

test "raw: v(name) is not found as i(name)" {
    set path [smallRaw names.raw binary]
    fails {wave::load $path i(outp)} "*no vector i(outp)*"
}
