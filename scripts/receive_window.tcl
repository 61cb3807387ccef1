package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval receive_window {
    variable tone 4e6
    variable available [expr {sqrt(8.0 * 50 * 1e-7) / 2.0}]
    variable plain_from 140e-9
}

# Keeps the rows of a table up to and including the time 'end'.
proc receive_window::until {table end} {
    set times [measure::column $table time]
    if {$end > [lindex $times end] * (1.0 + 1e-9)} {
        error [format "the run ends at %.4g s, before %.4g s" [lindex $times end] $end]
    }
    set last -1
    foreach time $times {
        if {$time > $end} break
        incr last
    }
    set cut [dict create]
    dict for {name values} $table {
        dict set cut $name [lrange $values 0 $last]
    }
    return $cut
}

# Gains and quadrature of the start-transient fit over each window from a
# start to an end time. Each is compared with the plain tone fit from
# plain_from to the end of the whole run, and with the same fit from the same
# start to the end of the whole run. Returns the plain figures and one dict a
# window, by end and then start. A window whose fit fails keeps its message as
# error, because a short window is expected to fail at some corners.
proc receive_window::compare {table ends starts fit} {
    variable tone
    variable available
    variable plain_from
    set plain [measure::receive $table $tone $available $plain_from {}]
    set rows {}
    foreach start $starts {
        dict set whole $start [measure::receive $table $tone $available $start $fit]
    }
    foreach end $ends {
        set cut [until $table $end]
        foreach start $starts {
            if {$start >= $end} {
                error [format "a window from %.4g s can't end at %.4g s" $start $end]
            }
            set row [dict create end_ns [expr {$end * 1e9}] start_ns [expr {$start * 1e9}]]
            if {[catch {measure::receive $cut $tone $available $start $fit} figures]} {
                dict set row error $figures
                lappend rows $row
                continue
            }
            foreach name {gain_i_db gain_q_db} {
                dict set row $name [dict get $figures $name]
                dict set row plain_$name [expr {[dict get $figures $name] - [dict get $plain $name]}]
                dict set row whole_$name [expr {[dict get $figures $name] - [dict get $whole $start $name]}]
            }
            set quadrature [dict get $figures quadrature_deg]
            dict set row quadrature_deg $quadrature
            dict set row plain_quadrature_deg [measure::wrap_degrees [expr {$quadrature - [dict get $plain quadrature_deg]}]]
            dict set row whole_quadrature_deg \
                [measure::wrap_degrees [expr {$quadrature - [dict get $whole $start quadrature_deg]}]]
            dict set row tau_i_ns [dict get $figures tau_i_ns]
            dict set row tau_q_ns [dict get $figures tau_q_ns]
            lappend rows $row
        }
    }
    return [list $plain $rows]
}

proc receive_window::report {plain rows} {
    variable plain_from
    set lines {}
    lappend lines [format "plain tone fit from %.0f ns to the end: gain_i_db %.4f, gain_q_db %.4f, quadrature_deg %.3f" \
        [expr {$plain_from * 1e9}] [dict get $plain gain_i_db] [dict get $plain gain_q_db] [dict get $plain quadrature_deg]]
    lappend lines "differences from the plain fit (plain_) and from the same fit to the end (whole_), in dB and degrees"
    set names {end_ns start_ns gain_i_db gain_q_db quadrature_deg plain_gain_i_db plain_gain_q_db plain_quadrature_deg
        whole_gain_i_db whole_gain_q_db whole_quadrature_deg tau_i_ns tau_q_ns}
    set widths {6 8 9 9 9 9 9 9 9 9 9 8 8}
    set header {end_ns start_ns gain_i gain_q quad plain_i plain_q plain_qd whole_i whole_q whole_qd tau_i_ns tau_q_ns}
    lappend lines [join [lmap width $widths word $header {format "%${width}s" $word}]]
    set formats {%6.0f %8.0f %9.4f %9.4f %9.3f %9.4f %9.4f %9.3f %9.4f %9.4f %9.3f %8.2f %8.2f}
    foreach row $rows {
        if {[dict exists $row error]} {
            lappend lines [format "%6.0f %8.0f   fit failed: %s" [dict get $row end_ns] [dict get $row start_ns] \
                [dict get $row error]]
            continue
        }
        lappend lines [join [lmap name $names format $formats {format $format [dict get $row $name]}]]
    }
    return [join $lines \n]
}

proc receive_window::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        error "usage: tclsh scripts/receive_window.tcl RECEIVE_DAT ?END_NS_LIST? ?START_NS_LIST?"
    }
    lassign $arguments path ends starts
    if {$ends eq ""} {
        set ends {80 100 120 140 160 180 200}
    }
    if {$starts eq ""} {
        set starts {30 40 60}
    }
    foreach value [concat $ends $starts] {
        if {![measure::is_number $value]} {
            error "'$value' is not a time in ns"
        }
    }
    lassign [compare [measure::read_table $path] [lmap value $ends {expr {$value * 1e-9}}] \
        [lmap value $starts {expr {$value * 1e-9}}] $measure::start_transient] plain rows
    puts [report $plain $rows]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "receive_window.tcl"} {
    if {[catch {receive_window::main $::argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
