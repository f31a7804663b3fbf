# Test runner: tclsh tests/all.tcl ?-verbose? ?pattern?

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools wave.tcl]
source [file join $here make_cases.tcl]

set verbose 0
set pattern *
foreach argument $argv {
    if {$argument eq "-verbose"} {
        set verbose 1
    } else {
        set pattern $argument
    }
}
set passed 0
set failed 0

# Each body runs in its own scope, so tests share procs and nothing else
proc test {name body} {
    global passed failed verbose pattern
    if {![string match $pattern $name]} {
        return
    }
    set started [clock milliseconds]
    if {[catch {apply [list {} $body ::]} message]} {
        incr failed
        puts "FAIL $name: [lindex [split $message \n] 0]"
    } else {
        incr passed
        if {$verbose} {
            puts [format "ok   %s (%d ms)" $name [expr {[clock milliseconds] - $started}]]
        }
    }
}

# Checks

proc near {value target tolerance {what value}} {
    if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
        error "$what is $value, expected $target within $tolerance"
    }
}

proc same {value expected {what value}} {
    if {$value ne $expected} {
        error "$what is '$value', expected '$expected'"
    }
}

# The script must raise an error whose message matches the glob pattern
proc fails {script {pattern *}} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: [string trim $script]"
    }
    if {![string match $pattern $message]} {
        error "wrong error '$message', expected '$pattern'"
    }
    return $message
}

# Run tclsh on the arguments, with the input on stdin, and return the exit
# status, stdout and stderr
proc runTcl {arguments {input ""}} {
    lassign [chan pipe] errorRead errorWrite
    set status 0
    try {
        set command [list exec [info nameofexecutable] {*}$arguments 2>@ $errorWrite]
        if {$input ne ""} {
            lappend command << $input
        }
        if {[catch $command output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error $output
            }
            set status [lindex $code 2]
            set output [regsub {\n?child process exited abnormally$} $output ""]
        }
    } finally {
        close $errorWrite
        set errors [read $errorRead]
        close $errorRead
    }
    list $status $output [string trim $errors]
}

foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} message]} {
        incr failed
        puts "FAIL [file tail $file] did not load: $message"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
