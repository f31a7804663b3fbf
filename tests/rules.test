# Own rule check (tools/rules.tcl) on small GDS cases

source [file join $root tools rules.tcl]

namespace eval gds {}

proc gds::record {type datatype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}

# GDSII eight-byte real: sign, excess-64 hexadecimal exponent, 56-bit fraction
proc gds::real8 {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    binary format W [expr {($exponent << 56) | wide(round($value * 2.0 ** 56))}]
}

proc gds::name {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# One top cell of boxes {layer datatype x1 y1 x2 y2} in um, 1 nm database unit
proc gds::write {path boxes} {
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set data [record 0x00 0x02 [binary format S 600]]
    append data [record 0x01 0x02 $date]
    append data [record 0x02 0x06 [name CASES]]
    append data [record 0x03 0x05 [real8 0.001][real8 1e-9]]
    append data [record 0x05 0x02 $date]
    append data [record 0x06 0x06 [name TOP]]
    foreach box $boxes {
        lassign $box layer datatype x1 y1 x2 y2
        lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000.0)}}] x1 y1 x2 y2
        append data [record 0x08 0x00]
        append data [record 0x0D 0x02 [binary format S $layer]]
        append data [record 0x0E 0x02 [binary format S $datatype]]
        append data [record 0x10 0x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append data [record 0x11 0x00]
    }
    append data [record 0x07 0x00]
    append data [record 0x04 0x00]
    set chan [open $path wb]
    puts -nonewline $chan $data
    close $chan
}

# Cases: name, boxes, and the rules expected to count one

proc rulesCases {} {
    set cases {}

    # LU.b: a tie 1 x 3 um and an N+ square whose far side is 20 um away
    set tie {{1 0 0 0 1 3} {14 0 0 0 1 3}}
    lappend cases lu_inside [concat $tie {{1 0 20 1 21 2}}] {}
    lappend cases lu_outside [concat $tie {{1 0 20.005 1 21.005 2}}] {LU.b}
    lappend cases lu_well [concat $tie {{1 0 40 1 41 2} {31 0 39 0 42 3}}] {}

    # Diagonally from a tie's corner the reach is a circle, not a square:
    # far corners at 19.94 um and 20.01 um
    set corner {{1 0 0 0 1 1} {14 0 0 0 1 1}}
    lappend cases lu_diagonal_inside [concat $corner {{1 0 15.0 15.0 15.1 15.1}}] {}
    lappend cases lu_diagonal_outside [concat $corner {{1 0 15.05 15.05 15.15 15.15}}] {LU.b}
    lappend cases lu_no_tie {{1 0 0 1 1 2}} {LU.b}

    # Wide line and a neighbour over a run, at the space limit and 5 nm under
    # it, then with the width or the run exactly at its limit
    foreach {prefix layer wide run space rule} {
        m1e 8 0.3 1.0 0.22 M1.e   m1f 8 10.0 10.0 0.6 M1.f
        m2e 10 0.39 1.0 0.24 M2.e   m2f 10 10.0 10.0 0.6 M2.f
        m3e 30 0.39 1.0 0.24 M3.e   m3f 30 10.0 10.0 0.6 M3.f
        m4e 50 0.39 1.0 0.24 M4.e   m4f 50 10.0 10.0 0.6 M4.f
        m5e 67 0.39 1.0 0.24 M5.e   m5f 67 10.0 10.0 0.6 M5.f
        tm2 134 5.0 50.0 5.0 TM2.bR
    } {
        set neighbour [expr {$layer == 134 ? 2.0 : 0.2}]
        set wider [expr {$wide + 0.2}]
        set longer [expr {$run + 1.0}]
        set under [expr {$space - 0.005}]
        lappend cases ${prefix}_met [linePair $layer $wider $neighbour $longer $space] {}
        lappend cases ${prefix}_missed [linePair $layer $wider $neighbour $longer $under] [list $rule]
        lappend cases ${prefix}_width [linePair $layer $wide $neighbour $longer $under] {}
        lappend cases ${prefix}_run [linePair $layer $wider $neighbour $run $under] {}
    }
    set missed [linePair 134 5.2 2.0 51.0 4.995]
    lappend cases tm2_inductor [concat $missed {{27 0 -1 -1 52 13}}] {}
    return $cases
}

proc linePair {layer wide neighbour run space} {
    set y [expr {$wide + $space}]
    list [list $layer 0 0 0 $run $wide] [list $layer 0 0 $y $run [expr {$y + $neighbour}]]
}

# Write the cases and return name, path and expected counts
proc writeRulesCases {} {
    set folder [cases::folder rules]
    set written {}
    foreach {name boxes hits} [rulesCases] {
        set path [file join $folder $name.gds]
        gds::write $path $boxes
        set expected [dict create]
        foreach rule $rules::names {
            dict set expected $rule [expr {$rule in $hits}]
        }
        lappend written $name $path $expected
    }
    return $written
}

proc runRules {paths} {
    runTcl [list [file join $::root tools rules.tcl] {*}$paths]
}

# Lines "PATH RULE COUNT" as a dict of path and {rule count ...}
proc readRules {output} {
    set results [dict create]
    foreach line [split [string trim $output] \n] {
        lassign $line path rule count
        dict set results $path $rule $count
    }
    return $results
}

test "rules: each rule just met and just missed, with width and run at their limits" {
    set written [writeRulesCases]
    set paths [lmap {name path expected} $written {set path}]
    lassign [runRules $paths] status output errors
    same $status 1 "status with violations"
    same $errors "" errors
    set results [readRules $output]
    foreach {name path expected} $written {
        if {![dict exists $results $path]} {
            error "no result for $name"
        }
        foreach rule $rules::names {
            same [dict get $results $path $rule] [dict get $expected $rule] "$name $rule"
        }
    }
    same [llength [split [string trim $output] \n]] [expr {[llength $paths] * [llength $rules::names]}] "line count"
}

test "rules: clean cases print zeros and exit 0" {
    set folder [cases::folder rules_clean]
    set paths {}
    foreach {name boxes hits} [rulesCases] {
        if {[string match *_met $name] || $name eq "lu_inside"} {
            set path [file join $folder $name.gds]
            gds::write $path $boxes
            lappend paths $path
        }
    }
    lassign [runRules $paths] status output errors
    same $status 0 status
    foreach line [split $output \n] {
        same [lindex $line 2] 0 "count in '$line'"
    }
    same [llength [split $output \n]] [expr {[llength $paths] * [llength $rules::names]}] "line count"
}

test "rules: a missing GDS fails" {
    set folder [cases::folder rules_missing]
    lassign [runRules [list [file join $folder absent.gds]]] status output errors
    same $status 2 status
    same $output "" output
    if {![string match "rules: no GDS at *absent.gds" $errors]} {
        error "wrong message '$errors'"
    }
    lassign [runRules {}] status output errors
    same $status 2 "status with no file"
}

test "rules: a garbled GDS beside a good one fails the whole run" {
    set folder [cases::folder rules_garbled]
    set good [file join $folder good.gds]
    gds::write $good {{8 0 0 0 1 1}}
    set garbled [file join $folder garbled.gds]
    set chan [open $garbled wb]
    puts -nonewline $chan [string repeat "not a stream file " 20]
    close $chan
    lassign [runRules [list $good $garbled]] status output errors
    same $status 2 status
    same $output "" output
    if {![string match "rules: klayout failed*" $errors]} {
        error "wrong message '$errors'"
    }
}

test "rules: a truncated GDS fails" {
    set folder [cases::folder rules_truncated]
    set whole [file join $folder whole.gds]
    gds::write $whole {{8 0 0 0 1 1} {8 0 2 0 3 1} {10 0 0 0 1 1}}
    set chan [open $whole rb]
    set data [read $chan]
    close $chan
    set cut [file join $folder cut.gds]
    set chan [open $cut wb]
    puts -nonewline $chan [string range $data 0 [expr {[string length $data] / 2}]]
    close $chan
    lassign [runRules [list $cut]] status output errors
    same $status 2 status
    same $output "" output
}

test "rules: an incomplete or garbled report is refused" {
    set body "file /a.gds\n"
    foreach rule $rules::names {
        append body "$rule 0\n"
    }
    set good "${body}done /a.gds\nend 1\n"
    same [dict get [rules::parse $good /a.gds a] a TM2.bR] 0 "complete report"
    fails {rules::parse "${body}done /a.gds\n" /a.gds a} "report is incomplete"
    fails {rules::parse $body /a.gds a} "report for /a.gds is incomplete"
    fails {rules::parse [string map {"M3.e 0" "M3.e x"} $good] /a.gds a} "*expected M3.e"
    fails {rules::parse [string map {"M3.e 0\n" ""} $good] /a.gds a} "*expected M3.e"
    fails {rules::parse "${good}end 1\n" /a.gds a} "report is incomplete"
    fails {rules::parse "" /a.gds a} "*expected file /a.gds"
    fails {rules::parse $good /b.gds b} "*expected file /b.gds"
}
