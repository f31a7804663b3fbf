# Parallel MOS fingers of an extracted netlist as one device each: tclsh tools/merge_fingers.tcl IN OUT

namespace eval merge {
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable summed {w ng ad as pd ps}
}

# SPICE number with an optional scale letter
proc merge::number {text what} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $text -> mantissa scale]} {
        error "$what is not a number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Logical lines with continuations joined, each as {line-number text}
proc merge::lines {text} {
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[string match +* $line]} {
            if {[llength $joined] == 0} {
                error "line $number: continuation with nothing to continue"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
        } else {
            lappend joined [list $number $line]
        }
    }
    return $joined
}

# A MOS line as a dict, or "" when the line is not a MOS of the kit
proc merge::device {number line} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || [lindex $words 5] ni $models} {
        return ""
    }
    lassign $words name drain gate source bulk model
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "line $number: unreadable parameter '$word' of $name"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "line $number: $name has no $key"
        }
    }
    set values [dict create ng 1 ad 0 as 0 pd 0 ps 0]
    foreach key {w l ng ad as pd ps} {
        if {[dict exists $params $key]} {
            dict set values $key [number [dict get $params $key] "line $number: $key of $name"]
        }
    }
    if {[dict get $values w] <= 0 || [dict get $values l] <= 0 || [dict get $values ng] < 1} {
        error "line $number: $name has a width, length or finger count below its least"
    }
    dict create name $name drain $drain gate $gate source $source bulk $bulk \
        model $model params $params values $values
}

# Fingers merge when model, gate, bulk, length, finger width and every other
# parameter agree and drain and source are the same pair of nets
proc merge::key {device} {
    variable summed
    set values [dict get $device values]
    set others {}
    dict for {key value} [dict get $device params] {
        if {$key ni $summed && $key ne "l"} {
            lappend others $key=$value
        }
    }
    list [dict get $device model] [dict get $device gate] [dict get $device bulk] \
        [lsort [list [dict get $device drain] [dict get $device source]]] \
        [format %.6g [dict get $values l]] \
        [format %.6g [expr {[dict get $values w] / [dict get $values ng]}]] [lsort $others]
}

# Junctions are summed per net, so a finger with drain and source swapped
# adds its source junction to the drain of the merged device. Magic writes
# as = 0 on dummies whose node area it gave to another finger, and the kit's
# model fills such a finger's junctions from w, so the per-finger netlist
# holds a little more dummy junction than the merged one.
proc merge::combine {fingers} {
    set first [lindex $fingers 0]
    set drain [dict get $first drain]
    set totals [dict create w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach finger $fingers {
        set values [dict get $finger values]
        set swapped [expr {[dict get $finger drain] ne $drain}]
        dict incr totals ng [expr {int(round([dict get $values ng]))}]
        dict set totals w [expr {[dict get $totals w] + [dict get $values w]}]
        foreach {own other} {ad as pd ps as ad ps pd} {
            set target [expr {$swapped ? $other : $own}]
            dict set totals $target [expr {[dict get $totals $target] + [dict get $values $own]}]
        }
    }
    return $totals
}

proc merge::write_device {first totals} {
    set params [dict get $first params]
    dict set params w [format %.6gu [expr {[dict get $totals w] * 1e6}]]
    dict set params ng [dict get $totals ng]
    foreach key {ad as} {
        dict set params $key [format %.6gp [expr {[dict get $totals $key] * 1e12}]]
    }
    foreach key {pd ps} {
        dict set params $key [format %.6gu [expr {[dict get $totals $key] * 1e6}]]
    }
    set line [list [dict get $first name] [dict get $first drain] [dict get $first gate] \
        [dict get $first source] [dict get $first bulk] [dict get $first model]]
    dict for {key value} $params {
        lappend line $key=$value
    }
    join $line " "
}

# Merged netlist text. Every line that is not a MOS finger stays as it is,
# and each merged device takes the place and name of its first finger.
proc merge::netlist {text} {
    set lines [lines $text]
    set groups [dict create]
    set order {}
    set subckts 0
    set ends 0
    foreach entry $lines {
        lassign $entry number line
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ""} {
            lappend order [list text $line]
        } elseif {[string match {[*$]*} $word]} {
            lappend order [list text $line]
        } elseif {$word eq ".subckt"} {
            if {$subckts > $ends} {
                error "line $number: .subckt inside a .subckt"
            }
            incr subckts
            lappend order [list text $line]
        } elseif {$word eq ".ends"} {
            incr ends
            if {$ends != $subckts} {
                error "line $number: .ends with no .subckt"
            }
            lappend order [list text $line]
        } elseif {$word eq ".end"} {
            lappend order [list text $line]
        } elseif {[regexp {^[a-z]} $word]} {
            if {$subckts == $ends} {
                error "line $number: element outside a .subckt"
            }
            if {[string index $word 0] eq "x" && [set device [device $number $line]] ne ""} {
                set key [key $device]
                if {![dict exists $groups $key]} {
                    lappend order [list device $key]
                }
                dict lappend groups $key $device
            } else {
                if {[string index $word 0] in {c r x m d} && [llength [regexp -all -inline {\S+} $line]] < 3} {
                    error "line $number: element $word has too few fields"
                }
                lappend order [list text $line]
            }
        } else {
            error "line $number: not a SPICE line: '[string range $line 0 40]'"
        }
    }
    if {$subckts == 0} {
        error "no .subckt in the netlist"
    }
    if {$ends != $subckts} {
        error "the netlist ends inside a .subckt"
    }

    set out {}
    foreach item $order {
        lassign $item kind value
        if {$kind eq "text"} {
            lappend out $value
        } else {
            set fingers [dict get $groups $value]
            lappend out [write_device [lindex $fingers 0] [combine $fingers]]
        }
    }
    return [join $out \n]\n
}

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: merge_fingers.tcl IN.spice OUT.spice"
        return 2
    }
    lassign $arguments in out
    # A failed merge must not leave an older netlist behind for signoff
    file delete -force $out
    try {
        if {![file isfile $in]} {
            error "no netlist at $in"
        }
        set chan [open $in r]
        set text [read $chan]
        close $chan
        set merged [netlist $text]
        file mkdir [file dirname $out]
        set partial $out.partial
        set chan [open $partial w]
        puts -nonewline $chan $merged
        close $chan
        file rename -force $partial $out
    } on error message {
        puts stderr "merge_fingers: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [merge::main $argv]
}
