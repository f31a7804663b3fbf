# Finger merging of extracted netlists (tools/merge_fingers.tcl)

source [file join $root tools merge_fingers.tcl]

proc mergeCase {name text} {
    set folder [cases::folder merge_$name]
    set in [file join $folder in.spice]
    set chan [open $in w]
    puts -nonewline $chan $text
    close $chan
    list $in [file join $folder out.spice]
}

proc runMerge {in out} {
    runTcl [list [file join $::root tools merge_fingers.tcl] $in $out]
}

proc readText {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# MOS lines of a netlist as a dict of name and {drain gate source bulk model params}
proc mergedDevices {text} {
    set devices [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]] && [string match sg13_*mos [lindex $words 5]]} {
            set params [dict create]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set params $key [merge::number $value $key]
            }
            dict set devices [lindex $words 0] [list {*}[lrange $words 1 5] $params]
        }
    }
    return $devices
}

proc param {devices name key} {
    dict get [lindex [dict get $devices $name] 5] $key
}

test "merge: numbers with scale letters, garbage refused" {
    near [merge::number 0.95p x] 0.95e-12 1e-24 0.95p
    near [merge::number 0.6794m x] 0.6794e-3 1e-15 0.6794m
    near [merge::number 2meg x] 2e6 1e-6 2meg
    near [merge::number 1.67273e-15 x] 1.67273e-15 1e-27 exponent
    near [merge::number 5U x] 5e-6 1e-18 "upper case"
    fails {merge::number 5um x} "x is not a number: '5um'"
    fails {merge::number {} x} "*not a number*"
    fails {merge::number {{w*2}} x} "*not a number*"
}

test "merge: fingers with drain and source swapped become one device" {
    lassign [mergeCase swapped [join {
        "* case"
        ".subckt cell a b g vss"
        "X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=3u w=5u l=0.13u pre_layout=0"
        "X1 b g a vss sg13_lv_nmos ad=4p pd=5u as=8p ps=7u w=5u l=0.13u pre_layout=0"
        "X2 a g b vss sg13_lv_nmos ad=16p pd=11u"
        "+ as=32p ps=13u w=5u l=0.13u pre_layout=0"
        ".ends cell"
    } \n]\n] in out
    lassign [runMerge $in $out] status output errors
    same $status 0 status
    same $errors "" errors
    set devices [mergedDevices [readText $out]]
    same [dict keys $devices] X0 devices
    same [lrange [dict get $devices X0] 0 4] {a g b vss sg13_lv_nmos} terminals
    near [param $devices X0 w] 15e-6 1e-15 w
    near [param $devices X0 l] 0.13e-6 1e-15 l
    same [param $devices X0 ng] 3.0 ng
    near [param $devices X0 ad] 25e-12 1e-20 "ad, drain junctions on a"
    near [param $devices X0 as] 38e-12 1e-20 "as, source junctions on b"
    near [param $devices X0 pd] 20e-6 1e-14 pd
    near [param $devices X0 ps] 21e-6 1e-14 ps
    same [param $devices X0 pre_layout] 0.0 "other parameters kept"
}

test "merge: devices that differ in length, one terminal or model stay apart" {
    set body {
        "X0 d g s vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u"
        "X1 d g s vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u"
        "X2 d g s vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.5u"
        "X3 d g2 s vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u"
        "X4 d g s2 vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u"
        "X5 d g s s sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u"
        "X6 d g s vss sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u"
        "X7 s g d vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.13u"
    }
    lassign [mergeCase apart [join [list ".subckt cell d g s vss" {*}$body ".ends"] \n]\n] in out
    lassign [runMerge $in $out] status output errors
    same $status 0 status
    set devices [mergedDevices [readText $out]]
    same [dict keys $devices] {X0 X2 X3 X4 X5 X6} devices
    near [param $devices X0 w] 15e-6 1e-15 "w of X0, X1 and X7"
    same [param $devices X0 ng] 3.0 "ng of X0"
    foreach name {X2 X3 X4 X5 X6} {
        near [param $devices $name w] 5e-6 1e-15 "w of $name"
        same [param $devices $name ng] 1.0 "ng of $name"
    }
    near [param $devices X2 l] 0.5e-6 1e-15 "l of X2"
}

test "merge: capacitors, resistors and other subcircuits are kept as written" {
    set kept {
        "Cw0 a b 1.67273e-15"
        "Cw1 a vss 2.5e-14"
        "R0 a c 12.5"
        "X9 c vss cap_cmim w=80u l=80u"
        "X10 a c b rppd w=0.5u l=50u"
    }
    set text [join [list "* cell" ".subckt cell a b vss" \
        "X0 a b vss vss sg13_lv_nmos w=5u l=0.13u ad=1p as=1p pd=1u ps=1u" \
        "X1 a b vss vss sg13_lv_nmos w=5u l=0.13u ad=1p as=1p pd=1u ps=1u" \
        {*}$kept ".ends cell"] \n]\n
    lassign [mergeCase kept $text] in out
    lassign [runMerge $in $out] status output errors
    same $status 0 status
    set lines [split [string trim [readText $out]] \n]
    same [llength $lines] 9 "line count"
    same [join [lrange $lines 3 7] \n] [join $kept \n] "kept lines"
    same [lindex $lines 0] "* cell" header
    same [lindex $lines end] ".ends cell" end
}

test "merge: a missing netlist fails and leaves no output" {
    set folder [cases::folder merge_missing]
    set out [file join $folder out.spice]
    set chan [open $out w]
    puts $chan "stale"
    close $chan
    lassign [runMerge [file join $folder absent.spice] $out] status output errors
    same $status 1 status
    same $errors "merge_fingers: no netlist at [file join $folder absent.spice]" errors
    same [file exists $out] 0 "stale output removed"
    lassign [runTcl [list [file join $::root tools merge_fingers.tcl] $out]] status output errors
    same $status 2 "status with one argument"
}

test "merge: garbled netlists fail" {
    set device "X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=3u w=5u l=0.13u"
    foreach {name text message} [list \
        empty "" "no .subckt in the netlist" \
        no_subckt "* cell\n$device\n" "line 2: element outside a .subckt" \
        no_ends ".subckt cell a b\n$device\n" "the netlist ends inside a .subckt" \
        bad_width ".subckt cell a b\n[string map {w=5u w=five} $device]\n.ends\n" "line 2: w of X0 is not a number: 'five'" \
        no_length ".subckt cell a b\n[string map {{ l=0.13u} {}} $device]\n.ends\n" "line 2: X0 has no l" \
        bad_param ".subckt cell a b\n$device junk\n.ends\n" "line 2: unreadable parameter 'junk' of X0" \
        not_spice ".subckt cell a b\n$device\n\x01\x02 binary\n.ends\n" "line 3: not a SPICE line*" \
        short_element ".subckt cell a b\nCw0 a\n.ends\n" "line 2: element cw0 has too few fields" \
        zero_width ".subckt cell a b\n[string map {w=5u w=0} $device]\n.ends\n" "line 2: X0 has a width*" \
    ] {
        lassign [mergeCase garbled_$name $text] in out
        lassign [runMerge $in $out] status output errors
        same $status 1 "status of $name"
        if {![string match "merge_fingers: $message" $errors]} {
            error "$name: wrong message '$errors'"
        }
        same [file exists $out] 0 "output of $name"
    }
}
