package require Tcl 8.6

namespace eval merge {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# NUMBERS

proc merge::value {word} {
    variable scales
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-z]?)$} $word -> number suffix]} {
        error "'$word' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    if {![dict exists $scales $suffix]} {
        error "'$word' has an unknown scale '$suffix'"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# DEVICE LINES

# Splits 'Xname d g s b model key=value ...' into a dict, or returns {} for any other line.
proc merge::device {line} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || [lindex $words 5] ni $models} {
        return {}
    }
    lassign $words name drain gate source bulk model
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key text]} {
            error "device $name has '$word' where key=value belongs"
        }
        dict set params $key $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            error "device $name has no $key"
        }
    }
    if {[dict exists $params m] || [dict exists $params ng]} {
        error "device $name already carries m or ng"
    }
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model params $params]
}

# Merges MOS fingers that share model, gate, bulk, the drain and source pair, w and l into one
# device with m set, its areas and perimeters the mean of its fingers. Other lines pass unchanged,
# the merged device standing where its first finger stood.
proc merge::netlist {text} {
    set out {}
    set groups [dict create]
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            error "continuation lines are not read: $line"
        }
    }
    foreach line [split $text \n] {
        set found [device $line]
        if {$found eq ""} {
            lappend out [list line $line]
            continue
        }
        set params [dict get $found params]
        set ends [lsort [list [dict get $found drain] [dict get $found source]]]
        set key [list [dict get $found model] [dict get $found gate] [dict get $found bulk] $ends \
            [dict remove $params ad as pd ps]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create first $found count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend out [list group $key]
        }
        set group [dict get $groups $key]
        set swapped [expr {[dict get $found drain] ne [dict get $group first drain]}]
        # A finger drawn the other way round brings its source area to the group's drain.
        foreach {drain_key source_key} {ad as pd ps} {
            set to_drain [value [dict get $params [expr {$swapped ? $source_key : $drain_key}]]]
            set to_source [value [dict get $params [expr {$swapped ? $drain_key : $source_key}]]]
            dict set group $drain_key [expr {[dict get $group $drain_key] + $to_drain}]
            dict set group $source_key [expr {[dict get $group $source_key] + $to_source}]
        }
        dict incr group count
        dict set groups $key $group
    }
    set lines {}
    foreach entry $out {
        lassign $entry kind item
        if {$kind eq "line"} {
            lappend lines $item
            continue
        }
        set group [dict get $groups $item]
        set first [dict get $group first]
        set count [dict get $group count]
        set params [dict get $first params]
        foreach key {ad as pd ps} {
            dict set params $key [format %.6g [expr {[dict get $group $key] / $count}]]
        }
        dict set params m $count
        set words [list [dict get $first name] [dict get $first drain] [dict get $first gate] \
            [dict get $first source] [dict get $first bulk] [dict get $first model]]
        dict for {key text} $params {
            lappend words $key=$text
        }
        lappend lines [join $words]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "merge_fingers.tcl"} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice"
        exit 2
    }
    set path [lindex $::argv 0]
    if {[catch {
        set stream [open $path r]
        set text [read $stream]
        close $stream
        puts -nonewline [merge::netlist $text]
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
