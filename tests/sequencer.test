package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sequencer.tcl]
set cases [file join $here cases]

proc case {name} {
    set stream [open [file join $::cases $name] r]
    set text [read $stream]
    close $stream
    return $text
}

# SELF-CHECKING BENCH

test failures-clean {a clean run counts no failure} -body {
    lindex [sequencer::failures [case sequencer_tb_clean.log]] 0
} -result 0

test failures-two {both failure lines are kept with their count} -body {
    lassign [sequencer::failures [case sequencer_tb_two.log]] count lines
    list $count [llength $lines] [string match "*clock 18*" [lindex $lines 0]]
} -result {2 2 1}

test failures-miscount {a count that disagrees with the failure lines fails} -body {
    sequencer::failures [case sequencer_tb_miscount.log]
} -returnCodes error -result {sequencer_tb counts 1 failures but printed 2}

test failures-crash {a run stopped before its summary fails} -body {
    sequencer::failures [case sequencer_tb_crash.log]
} -returnCodes error -result {0 summary lines from sequencer_tb, not 1}

test failures-garbled {a summary without a count fails} -body {
    sequencer::failures [case sequencer_tb_garbled.log]
} -returnCodes error -match glob -result {garbled summary *}

test failures-twice {two summaries in one output fail} -body {
    sequencer::failures "[case sequencer_tb_clean.log][case sequencer_tb_clean.log]"
} -returnCodes error -result {2 summary lines from sequencer_tb, not 1}

# RESET BENCH

test unknown-clean {a clean reset run counts no unknown output} -body {
    sequencer::unknown_outputs [case sequencer_reset_clean.log]
} -result 0

test unknown-three {three unknown samples count three} -body {
    sequencer::unknown_outputs [case sequencer_reset_three.log]
} -result 3

test unknown-unprinted {a count with no printed sample fails} -body {
    sequencer::unknown_outputs [case sequencer_reset_unprinted.log]
} -returnCodes error -result {sequencer_reset_tb counts 4 unknown outputs but printed 0}

test unknown-no-samples {a run that took no sample fails} -body {
    sequencer::unknown_outputs [case sequencer_reset_no_samples.log]
} -returnCodes error -result {sequencer_reset_tb took no sample}

test unknown-missing {a run with no summary fails} -body {
    sequencer::unknown_outputs [case sequencer_tb_clean.log]
} -returnCodes error -result {0 summary lines from sequencer_reset_tb, not 1}

cleanupTests
