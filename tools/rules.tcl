# LU.b and wide-metal spacing on drawn GDS: tclsh tools/rules.tcl FILE.gds ...

namespace eval rules {
    variable here [file dirname [file normalize [info script]]]
    variable names {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}
}

proc rules::scratch {} {
    close [file tempfile path]
    return $path
}

# Run tools/rules.drc once over all files and return a dict of file and
# {rule count ...}. Anything short of a complete report is an error.
proc rules::measure {paths} {
    variable here
    if {[llength $paths] == 0} {
        error "no GDS given"
    }
    foreach path $paths {
        if {![file isfile $path]} {
            error "no GDS at $path"
        }
    }

    set list [scratch]
    set report [scratch]
    # An empty KLAYOUT_HOME keeps user macros out of the run
    set home [scratch]
    file delete $home
    file mkdir $home
    set saved [array get ::env KLAYOUT_HOME]
    try {
        set chan [open $list w]
        puts $chan [join [lmap path $paths {file normalize $path}] \n]
        close $chan
        set ::env(KLAYOUT_HOME) $home
        if {[catch {exec klayout -b -r [file join $here rules.drc] \
                -rd list=$list -rd report=$report 2>@1} output]} {
            error "klayout failed: [string trim [lindex [split [string trim $output] \n] 0]]"
        }
        set chan [open $report r]
        set text [read $chan]
        close $chan
    } finally {
        unset -nocomplain ::env(KLAYOUT_HOME)
        array set ::env $saved
        file delete -force $list $report $home
    }
    return [parse $text [lmap path $paths {file normalize $path}] $paths]
}

# Report: per file "file PATH", one "RULE COUNT" line per rule in order,
# "done PATH", and "end N" after the last file
proc rules::parse {text expected labels} {
    variable names
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    set results [dict create]
    set index 0
    foreach path $expected label $labels {
        if {[lindex $lines $index] ne "file $path"} {
            error "report is unreadable at line [expr {$index + 1}], expected file $path"
        }
        incr index
        set counts [dict create]
        foreach name $names {
            set line [lindex $lines $index]
            if {![regexp {^(\S+) (\d+)$} $line -> rule count] || $rule ne $name} {
                error "report is unreadable at line [expr {$index + 1}], expected $name"
            }
            dict set counts $name $count
            incr index
        }
        if {[lindex $lines $index] ne "done $path"} {
            error "report for $path is incomplete"
        }
        incr index
        dict set results $label $counts
    }
    if {[lindex $lines $index] ne "end [llength $expected]" || $index + 1 != [llength $lines]} {
        error "report is incomplete"
    }
    return $results
}

proc rules::main {paths} {
    variable names
    if {[catch {measure $paths} results]} {
        puts stderr "rules: $results"
        return 2
    }
    set violations 0
    dict for {path counts} $results {
        foreach name $names {
            set count [dict get $counts $name]
            puts "$path $name $count"
            incr violations $count
        }
    }
    return [expr {$violations > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rules::main $argv]
}
