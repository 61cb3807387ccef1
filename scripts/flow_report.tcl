package require Tcl 8.6
package require json

namespace eval flow_report {
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable route_metrics build/flow/logs/ihp-sg13g2/sequencer/base/5_2_route.json
}

proc flow_report::is_number {word} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $word
}

proc flow_report::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# SLACK

# Reads 'worst slack max N' (setup) or 'worst slack min N' (hold) from OpenSTA's output.
proc flow_report::worst_slack {text check} {
    set lines [regexp -all -inline -line "^worst slack $check .*\$" $text]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines of worst $check slack, not 1"
    }
    set word [lindex [regexp -all -inline {\S+} [lindex $lines 0]] 3]
    if {![is_number $word]} {
        error "worst $check slack '$word' is not a number"
    }
    return [expr {double($word)}]
}

proc flow_report::corner_slacks {text} {
    if {[string match "*check_setup found*" $text]} {
        error "the constraints leave paths untimed"
    }
    dict create setup [worst_slack $text max] hold [worst_slack $text min]
}

proc flow_report::worse {first second} {
    expr {min($first, $second)}
}

# Runs OpenSTA on the routed block with one corner's Liberty loaded.
proc flow_report::run_sta {liberty} {
    set ::env(FLOW_LIBERTY) $liberty
    if {[catch {exec openroad -exit -no_init -no_splash -threads 1 flow/sta.tcl 2>@1} output]} {
        error "OpenSTA failed on $liberty:\n$output"
    }
    return $output
}

# ROUTING

# DRC errors left by the detailed router plus nets that break the antenna rule.
proc flow_report::route_violations {text} {
    if {[catch {json::json2dict $text} metrics]} {
        error "route metrics are not JSON: $metrics"
    }
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            error "route metrics have no $key"
        }
        set count [dict get $metrics $key]
        if {![string is integer -strict $count] || $count < 0} {
            error "route metric $key is '$count', not a count"
        }
        incr total $count
    }
    return $total
}

# SOURCES

# A layout older than its RTL, constraints or configuration is not the design under review.
proc flow_report::check_fresh {result sources} {
    if {![file exists $result]} {
        error "no routed block at $result"
    }
    foreach source $sources {
        if {![file exists $source]} {
            error "no flow source at $source"
        }
        if {[file mtime $source] > [file mtime $result]} {
            error "$source is newer than $result, so the flow must be run again"
        }
    }
}

# FIGURES

proc flow_report::main {} {
    variable corners
    variable route_metrics

    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set liberty_dir [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
    check_fresh build/flow/results/ihp-sg13g2/sequencer/base/6_final.odb \
        [list rtl/sequencer.sv {*}[glob flow/*]]

    set setup {}
    set hold {}
    dict for {corner file} $corners {
        set slacks [corner_slacks [run_sta [file join $liberty_dir $file]]]
        puts [format "%s Liberty: setup slack %.4f ns, hold slack %.4f ns" $corner \
            [dict get $slacks setup] [dict get $slacks hold]]
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
    }
    set violations [route_violations [read_text $route_metrics "route metrics"]]

    puts [format "setup_slack_ns = %.4f" [worse {*}$setup]]
    puts [format "hold_slack_ns = %.4f" [worse {*}$hold]]
    puts "route_violations = $violations"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "flow_report.tcl"} {
    if {[catch flow_report::main message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
