package require Tcl 8.6

namespace eval sequencer {
    variable corners {tt ss_hot ss_cold ff_hot ff_cold}
    variable parameters tests/cases/baseband_%s.params
    variable model model/subvane_rx.sv
    variable build build/sequencer
}

# BENCH OUTPUT

# Returns {count lines}: the closing count of sequencer_tb and its FAIL lines, which must agree.
proc sequencer::failures {output} {
    set lines [regexp -all -inline -line {^FAIL .*$} $output]
    set summaries [regexp -all -inline -line {^sequencer_tb: .*$} $output]
    if {[llength $summaries] != 1} {
        error "[llength $summaries] summary lines from sequencer_tb, not 1"
    }
    if {![regexp {^sequencer_tb: (\d+) failures$} [lindex $summaries 0] -> count]} {
        error "garbled summary '[lindex $summaries 0]'"
    }
    if {$count != [llength $lines]} {
        error "sequencer_tb counts $count failures but printed [llength $lines]"
    }
    return [list $count $lines]
}

# Returns the count of unknown output samples from sequencer_reset_tb.
proc sequencer::unknown_outputs {output} {
    set summaries [regexp -all -inline -line {^sequencer_reset_tb: .*$} $output]
    if {[llength $summaries] != 1} {
        error "[llength $summaries] summary lines from sequencer_reset_tb, not 1"
    }
    if {![regexp {^sequencer_reset_tb: (\d+) unknown outputs in (\d+) samples$} [lindex $summaries 0] -> count samples]} {
        error "garbled summary '[lindex $summaries 0]'"
    }
    if {$samples == 0} {
        error "sequencer_reset_tb took no sample"
    }
    set lines [llength [regexp -all -inline -line {^UNKNOWN .*$} $output]]
    if {$lines > $count || ($count > 0 && $lines == 0)} {
        error "sequencer_reset_tb counts $count unknown outputs but printed $lines"
    }
    return $count
}

# RUNS

proc sequencer::run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[lindex $args 0] failed:\n$output"
    }
    return $output
}

proc sequencer::main {} {
    variable corners
    variable parameters
    variable model
    variable build

    file mkdir $build
    set bench $build/sequencer_tb.vvp
    set reset_bench $build/sequencer_reset_tb.vvp
    file delete $bench $reset_bench
    run iverilog -g2012 -o $bench benches/sequencer_tb.sv $model rtl/sequencer.sv
    run iverilog -g2012 -o $reset_bench benches/sequencer_reset_tb.sv rtl/sequencer.sv

    set total 0
    foreach corner $corners {
        set file [format $parameters $corner]
        if {![file readable $file]} {
            error "no baseband parameters at $file"
        }
        set output [run vvp -n $bench +baseband=$file]
        lassign [failures $output] count lines
        foreach line $lines {
            puts "$corner: $line"
        }
        foreach line [regexp -all -inline -line {^READY .*$} $output] {
            puts "$corner: $line"
        }
        incr total $count
    }
    set output [run vvp -n $reset_bench]
    set unknown [unknown_outputs $output]
    foreach line [regexp -all -inline -line {^(?:UNKNOWN|EN) .*$} $output] {
        puts $line
    }

    puts "failures = $total"
    puts "unknown_outputs = $unknown"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "sequencer.tcl"} {
    if {[catch sequencer::main message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
