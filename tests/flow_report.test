package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_report.tcl]
set cases [file join $here cases]

proc case {name} {
    flow_report::read_text [file join $::cases $name] case
}

# SLACK

test slack-slow {setup and hold slack of a known report} -body {
    set slacks [flow_report::corner_slacks [case sta_slow.log]]
    list [dict get $slacks setup] [dict get $slacks hold]
} -result {15.0309 0.4341}

test slack-negative {a negative hold slack keeps its sign} -body {
    dict get [flow_report::corner_slacks [case sta_fast.log]] hold
} -result -0.1509

test slack-infinite {an infinite slack from an untimed design fails} -body {
    flow_report::corner_slacks [case sta_infinite.log]
} -returnCodes error -result {worst max slack 'INF' is not a number}

test slack-no-hold {a report without the hold slack fails} -body {
    flow_report::corner_slacks [case sta_no_hold.log]
} -returnCodes error -result {0 lines of worst min slack, not 1}

test slack-unconstrained {untimed paths fail before any slack is read} -body {
    flow_report::corner_slacks [case sta_unconstrained.log]
} -returnCodes error -result {the constraints leave paths untimed}

test slack-missing {a missing report fails} -body {
    case sta_typical.log
} -returnCodes error -match glob -result {no case at *sta_typical.log}

test worse-both-orders {the worse of two corners, given either way round} -body {
    set slow [flow_report::corner_slacks [case sta_slow.log]]
    set fast [flow_report::corner_slacks [case sta_fast.log]]
    list [flow_report::worse [dict get $slow setup] [dict get $fast setup]] \
        [flow_report::worse [dict get $fast setup] [dict get $slow setup]] \
        [flow_report::worse [dict get $slow hold] [dict get $fast hold]] \
        [flow_report::worse [dict get $fast hold] [dict get $slow hold]]
} -result {15.0309 15.0309 -0.1509 -0.1509}

# ROUTING

test route-clean {a clean route counts no violation} -body {
    flow_report::route_violations [case route_clean.json]
} -result 0

test route-violations {DRC errors and antenna nets add up} -body {
    flow_report::route_violations [case route_violations.json]
} -result 5

test route-no-drc {metrics without the DRC count fail} -body {
    flow_report::route_violations [case route_no_drc.json]
} -returnCodes error -result {route metrics have no detailedroute__route__drc_errors}

test route-garbled {metrics that are not JSON fail} -body {
    flow_report::route_violations [case route_garbled.json]
} -returnCodes error -match glob -result {route metrics are not JSON*}

# SOURCES

test fresh-older-source {sources older than the layout pass} -setup {
    set folder [makeDirectory fresh]
    set source [makeFile "" source.sv $folder]
    set result [makeFile "" result.odb $folder]
    file mtime $source 1000000
    file mtime $result 2000000
} -body {
    flow_report::check_fresh $result [list $source]
} -cleanup {
    removeDirectory fresh
} -result {}

test fresh-newer-source {a source newer than the layout fails} -setup {
    set folder [makeDirectory fresh]
    set source [makeFile "" source.sv $folder]
    set result [makeFile "" result.odb $folder]
    file mtime $source 2000000
    file mtime $result 1000000
} -body {
    flow_report::check_fresh $result [list $source]
} -cleanup {
    removeDirectory fresh
} -returnCodes error -match glob -result {*source.sv is newer than *result.odb, so the flow must be run again}

test fresh-no-layout {a missing layout fails} -body {
    flow_report::check_fresh [file join $cases no_such.odb] {}
} -returnCodes error -match glob -result {no routed block at *}

cleanupTests
