package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts receive_window.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A 240 ns run at 0.1 ns steps: each channel a 4 MHz tone on an offset, with a
# kick from 20 ns that decays with its own time constant.
proc run_table {amplitude_i phase_i amplitude_q phase_q} {
    set pi [expr {acos(-1)}]
    set table [dict create time {} vi {} vq {}]
    for {set step 0} {$step <= 2400} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set kick [expr {$time < 20e-9 ? 0.0 : 1.0}]
        dict lappend table time $time
        dict lappend table vi [expr {$amplitude_i * cos(2 * $pi * 4e6 * $time + $phase_i * $pi / 180) + 0.01 \
            + $kick * 0.057 * exp((20e-9 - $time) / 20e-9)}]
        dict lappend table vq [expr {$amplitude_q * cos(2 * $pi * 4e6 * $time + $phase_q * $pi / 180) - 0.02 \
            - $kick * 0.03 * exp((20e-9 - $time) / 14e-9)}]
    }
    return $table
}

proc gain_db {amplitude} {
    expr {20 * log10($amplitude / $receive_window::available)}
}

# The plain fit from 140 ns still sees 0.14 mV of the slower kick on I, which
# moves its I gain by about 0.014 dB.
test compare-known {each window reads each channel's gain and the quadrature against both references} -body {
    lassign [receive_window::compare [run_table 0.0707 10 0.1 100] {140e-9 160e-9} {30e-9 40e-9} \
        $measure::start_transient] plain rows
    set plain_i [dict get $plain gain_i_db]
    set plain_q [dict get $plain gain_q_db]
    set checks [list [llength $rows] [dict get [lindex $rows 0] end_ns] [dict get [lindex $rows 1] start_ns] \
        [near $plain_i [gain_db 0.0707] 0.03] [near $plain_q [gain_db 0.1] 2e-3]]
    foreach row $rows {
        lappend checks [near [dict get $row gain_i_db] [gain_db 0.0707] 1e-3] \
            [near [dict get $row gain_q_db] [gain_db 0.1] 1e-3] \
            [near [dict get $row plain_gain_i_db] [expr {[gain_db 0.0707] - $plain_i}] 1e-3] \
            [near [dict get $row plain_gain_q_db] [expr {[gain_db 0.1] - $plain_q}] 1e-3] \
            [near [dict get $row whole_gain_i_db] 0.0 1e-3] [near [dict get $row whole_gain_q_db] 0.0 1e-3] \
            [near [dict get $row quadrature_deg] 90 1e-2] [near [dict get $row whole_quadrature_deg] 0.0 1e-2] \
            [near [dict get $row tau_i_ns] 20 0.2] [near [dict get $row tau_q_ns] 14 0.14]
    }
    set checks
} -result [concat {4 140.0 40.0 1 1} [lrepeat 40 1]]

test compare-swapped {swapped channels keep their own gains and read -90 degrees} -body {
    lassign [receive_window::compare [run_table 0.1 100 0.0707 10] {160e-9} {40e-9} $measure::start_transient] \
        plain rows
    set row [lindex $rows 0]
    list [near [dict get $row gain_i_db] [gain_db 0.1] 1e-3] [near [dict get $row gain_q_db] [gain_db 0.0707] 1e-3] \
        [near [dict get $row quadrature_deg] -90 1e-2]
} -result {1 1 1}

test compare-failed-window {a window too short to fit keeps its message, and the others are read} -body {
    lassign [receive_window::compare [run_table 0.0707 10 0.1 100] {30.3e-9 160e-9} {30e-9} \
        $measure::start_transient] plain rows
    list [string match "*needs sixteen or more samples*" [dict get [lindex $rows 0] error]] \
        [near [dict get [lindex $rows 1] gain_i_db] [gain_db 0.0707] 1e-3] \
        [string match "*fit failed*" [receive_window::report $plain $rows]]
} -result {1 1 1}

test compare-past-end {an end time after the run fails} -body {
    receive_window::compare [run_table 0.0707 10 0.1 100] {300e-9} {40e-9} $measure::start_transient
} -returnCodes error -match glob -result {the run ends at 2.4e-07 s, before 3e-07 s}

test compare-empty-window {a start at or after the end fails} -body {
    receive_window::compare [run_table 0.0707 10 0.1 100] {100e-9} {100e-9} $measure::start_transient
} -returnCodes error -match glob -result {a window from 1e-07 s can't end at 1e-07 s}

test main-garbled {a table with a short row fails} -body {
    receive_window::main [list [file join $cases receive_window_garbled.dat]]
} -returnCodes error -match glob -result {*row 3 has 2 fields, not 3}

test main-missing {a missing table fails} -body {
    receive_window::main [list [file join $cases no_such_receive.dat]]
} -returnCodes error -match glob -result {no table at *}

test main-no-channel {a table without the channels fails} -body {
    receive_window::main [list [file join $cases table_good.dat]]
} -returnCodes error -match glob -result {the table has no column vi*}

test main-usage {more than three arguments fail} -body {
    receive_window::main {a.dat 80 40 extra}
} -returnCodes error -match glob -result {usage: *}

test main-bad-time {a list of end times with a word in it fails} -body {
    receive_window::main [list [file join $cases table_good.dat] {80 late}]
} -returnCodes error -result {'late' is not a time in ns}

cleanupTests
