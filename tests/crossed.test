package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossed.tcl]
set cases [file join $here cases]
set logs [file join $cases crossed logs]
set runs [file join $cases crossed signoff]

proc case {name} {
    crossed::read_text [file join $::cases $name]
}

# SIGNOFF OUTPUT

test verdicts-kept {run summaries and the netlist line are kept, other lines dropped} -body {
    crossed::verdicts alpha [case crossed/logs/alpha.log]
} -result {{alpha hot: gain_db=26.1, idd_ma=6.42} {alpha cold: gain_db=24.9, idd_ma=6.11} {alpha: Schematic of lna, coil}}

test verdicts-other-bench {lines of another bench whose name starts alike are dropped} -body {
    crossed::verdicts alp [case crossed/logs/alpha.log]
} -result {{alp: Schematic of lna, coil}}

test verdicts-error {a signoff error line is kept} -body {
    crossed::verdicts delta "building\nSIGNOFF ERROR: there is no bench delta\n"
} -result {{SIGNOFF ERROR: there is no bench delta}}

test rows-any-case {rows are kept whatever their first letter, with escaped bars} -body {
    crossed::table_rows [case crossed/signoff/crossed.sim.alpha/spec/table.md]
} -result {{| Conversion gain at 4 MHz | at least 25 | 24.9 | dB | cold | 24.9 | 26.1 | not met on the schematic |} {| idd of the LNA \| active | at most 7 | 6.42 | mA | hot | 6.11 | 6.42 | met on the schematic |}}

test rows-none {a table with its header only has no row} -body {
    crossed::table_rows [case crossed/signoff/crossed.sim.beta/spec/table.md]
} -result {}

test rows-garbled {a table without its header fails} -body {
    crossed::table_rows [case crossed_table_garbled.md]
} -returnCodes error -result {the table does not begin with its header and rule}

test figures-meas-and-print {meas and print lines give their values, complex ones as printed} -body {
    list [crossed::figures [case crossed/signoff/crossed.sim.alpha/spec/alpha/hot/run.log]] \
        [crossed::figures [case crossed/signoff/crossed.sim.beta/spec/beta/hot/run.log]]
} -result {{idd_avg=-6.425496e-03 gain_db=2.610000e+01 idd_ma=6.4254960000e+00} {pin_ff=1.941000e+02 z_in=5.000000e+01,0.000000e+00}}

test figures-garbled {a figure that is not a number fails} -body {
    crossed::figures [case crossed_run_garbled.log]
} -returnCodes error -result {line 3 gives '6.42e+00x' for idd_ma}

# RECORD

test record-whole {a record with every section, the gaps written as such} -body {
    lassign [crossed::record abc1234 2026-12-20 $logs $runs {hot cold} {alpha beta gamma}] text gaps
    list $text $gaps
} -result [list {# make crossed at commit abc1234, 2026-12-20, no mismatch
# signoff sim runs/crossed.toml BENCH --corner hot,cold --samples 0

# VERDICTS
alpha hot: gain_db=26.1, idd_ma=6.42
alpha cold: gain_db=24.9, idd_ma=6.11
alpha: Schematic of lna, coil
beta hot: pin_ff=194.1
beta cold: ngspice: Timestep too small; see build/signoff/crossed.sim.beta/spec/beta/cold/run.log
beta: Extracted netlists
gamma: no output

# ROWS
| Conversion gain at 4 MHz | at least 25 | 24.9 | dB | cold | 24.9 | 26.1 | not met on the schematic |
| idd of the LNA \| active | at most 7 | 6.42 | mA | hot | 6.11 | 6.42 | met on the schematic |
gamma: no table

# FIGURES
alpha hot: idd_avg=-6.425496e-03, gain_db=2.610000e+01, idd_ma=6.4254960000e+00
alpha cold: idd_avg=-6.114955e-03, gain_db=2.490000e+01, idd_ma=6.1149550000e+00
beta hot: pin_ff=1.941000e+02, z_in=5.000000e+01,0.000000e+00
beta cold: no run log
gamma hot: no run log
gamma cold: no run log
} {{gamma: no output} {gamma: no table} {beta cold: no run log} {gamma hot: no run log} {gamma cold: no run log}}]

test record-order {benches and corners keep the order given} -body {
    lassign [crossed::record abc1234 2026-12-20 $logs $runs {cold hot} {beta alpha}] text gaps
    list [lsearch -all -inline -glob [split $text \n] "alpha *: idd_avg*"] [lsearch -all -inline -glob [split $text \n] "beta *"] $gaps
} -result {{{alpha cold: idd_avg=-6.114955e-03, gain_db=2.490000e+01, idd_ma=6.1149550000e+00} {alpha hot: idd_avg=-6.425496e-03, gain_db=2.610000e+01, idd_ma=6.4254960000e+00}} {{beta hot: pin_ff=194.1} {beta cold: ngspice: Timestep too small; see build/signoff/crossed.sim.beta/spec/beta/cold/run.log} {beta cold: no run log} {beta hot: pin_ff=1.941000e+02, z_in=5.000000e+01,0.000000e+00}} {{beta cold: no run log}}}

test record-no-figure {a run log without a figure is a gap} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_test_[pid]]
    file mkdir [file join $folder crossed.sim.beta spec beta hot]
    file copy [file join $runs crossed.sim.beta spec table.md] [file join $folder crossed.sim.beta spec table.md]
    file copy [file join $cases crossed_run_empty.log] [file join $folder crossed.sim.beta spec beta hot run.log]
} -body {
    lassign [crossed::record abc1234 2026-12-20 $logs $folder hot beta] text gaps
    list [lindex [split $text \n] end-1] $gaps
} -cleanup {
    file delete -force $folder
} -result {{beta hot: no figure} {{beta hot: no figure}}}

test record-post-figures {figures printed by a post follow those of the run log} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_test_[pid]]
    file mkdir [file join $folder crossed.sim.beta spec beta hot]
    file copy [file join $runs crossed.sim.beta spec table.md] [file join $folder crossed.sim.beta spec table.md]
    file copy [file join $cases crossed_run_empty.log] [file join $folder crossed.sim.beta spec beta hot run.log]
    set stream [open [file join $folder crossed.sim.beta spec beta hot post.log] w]
    puts $stream "s11_db = -18.18\nnote: a line that is no figure"
    close $stream
} -body {
    lassign [crossed::record abc1234 2026-12-20 $logs $folder hot beta] text gaps
    list [lindex [split $text \n] end-1] $gaps
} -cleanup {
    file delete -force $folder
} -result {{beta hot: s11_db=-18.18} {}}

test record-garbled-post {a post log with a garbled figure fails the record} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_test_[pid]]
    file mkdir [file join $folder crossed.sim.beta spec beta hot]
    file copy [file join $runs crossed.sim.beta spec table.md] [file join $folder crossed.sim.beta spec table.md]
    file copy [file join $cases crossed_run_empty.log] [file join $folder crossed.sim.beta spec beta hot run.log]
    set stream [open [file join $folder crossed.sim.beta spec beta hot post.log] w]
    puts $stream "s11_db = -18.1x8"
    close $stream
} -body {
    crossed::record abc1234 2026-12-20 $logs $folder hot beta
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*post.log: line 1 gives '-18.1x8' for s11_db}

test record-garbled-log {a run log with a garbled figure fails the record} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_test_[pid]]
    file mkdir [file join $folder crossed.sim.beta spec beta hot]
    file copy [file join $runs crossed.sim.beta spec table.md] [file join $folder crossed.sim.beta spec table.md]
    file copy [file join $cases crossed_run_garbled.log] [file join $folder crossed.sim.beta spec beta hot run.log]
} -body {
    crossed::record abc1234 2026-12-20 $logs $folder hot beta
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*run.log: line 3 gives '6.42e+00x' for idd_ma}

# NAMED FIGURES

test record-named {a deck's post and a command's log give the receive figures at each corner} -body {
    lassign [crossed::record abc1234 2026-12-20 $logs $runs {hot cold} receive] text gaps
    list [lrange [split $text \n] [lsearch [split $text \n] "# NAMED FIGURES"] end-1] $gaps
} -result {{{# NAMED FIGURES} {receive hot: gain_db=26.094, gain_i_db=26.094, gain_q_db=26.101, quadrature_deg=89.18} {receive cold: gain_db=23.552, gain_i_db=23.571, gain_q_db=23.552, quadrature_deg=89.25}} {}}

test record-named-none {benches without named figures add no such section} -body {
    lassign [crossed::record abc1234 2026-12-20 $logs $runs {hot cold} {alpha beta}] text gaps
    lsearch [split $text \n] "# NAMED FIGURES"
} -result -1

test record-named-missing {a receive run without its Q gain is a gap} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_test_[pid]]
    file mkdir [file join $folder crossed.sim.receive spec receive hot]
    file copy [file join $runs crossed.sim.receive spec table.md] [file join $folder crossed.sim.receive spec table.md]
    set stream [open [file join $folder crossed.sim.receive spec receive hot command.log] w]
    puts $stream "gain_db = 26.094\ngain_i_db = 26.094\nquadrature_deg = 89.18"
    close $stream
} -body {
    lassign [crossed::record abc1234 2026-12-20 $logs $folder hot receive] text gaps
    list [lindex [split $text \n] end-1] $gaps
} -cleanup {
    file delete -force $folder
} -result {{receive hot: no gain_q_db} {{receive hot: no gain_q_db}}}

test record-named-twice {a receive figure printed by both the deck and its post is a gap} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_test_[pid]]
    file mkdir [file join $folder crossed.sim.receive spec receive hot]
    file copy [file join $runs crossed.sim.receive spec table.md] [file join $folder crossed.sim.receive spec table.md]
    file copy [file join $runs crossed.sim.receive spec receive hot post.log] [file join $folder crossed.sim.receive spec receive hot post.log]
    set stream [open [file join $folder crossed.sim.receive spec receive hot run.log] w]
    puts $stream "gain_q_db = 2.6101e+01"
    close $stream
} -body {
    lassign [crossed::record abc1234 2026-12-20 $logs $folder hot receive] text gaps
    list [lindex [split $text \n] end-1] $gaps
} -cleanup {
    file delete -force $folder
} -result {{receive hot: gain_q_db given 2 times} {{receive hot: gain_q_db given 2 times}}}

test record-named-no-run {a receive corner that never ran is written in both sections and counted once} -body {
    lassign [crossed::record abc1234 2026-12-20 $logs $runs {hot warm} receive] text gaps
    list [lsearch -all -inline [split $text \n] "receive warm: *"] $gaps
} -result {{{receive warm: no run log} {receive warm: no run log}} {{receive warm: no run log}}}

test record-named-garbled {a command log with a garbled figure fails the record} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_test_[pid]]
    file mkdir [file join $folder crossed.sim.receive spec receive cold]
    file copy [file join $runs crossed.sim.receive spec table.md] [file join $folder crossed.sim.receive spec table.md]
    set stream [open [file join $folder crossed.sim.receive spec receive cold command.log] w]
    puts $stream "gain_db = 23.552\ngain_q_db = 23.5.52"
    close $stream
} -body {
    crossed::record abc1234 2026-12-20 $logs $folder cold receive
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*command.log: line 2 gives '23.5.52' for gain_q_db}

test save-gaps {a record with gaps is written whole and then fails} -setup {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_save_[pid].txt]
} -body {
    set code [catch {crossed::save $path [list "line one\nline two\n" {{beta hot: no figure}}]} message]
    list $code $message [crossed::read_text $path]
} -cleanup {
    file delete -force $path
} -match glob -result {1 {the record * has gaps: beta hot: no figure} {line one
line two
}}

test save-whole {a record without gaps is written and passes} -setup {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_save_[pid].txt]
} -body {
    crossed::save $path [list "line one\n" {}]
    crossed::read_text $path
} -cleanup {
    file delete -force $path
} -result "line one\n"

test record-no-commit {a record without a commit fails} -body {
    crossed::record "" 2026-12-20 $logs $runs hot alpha
} -returnCodes error -result {no commit is given for the record}

test record-no-bench {a record without a bench fails} -body {
    crossed::record abc1234 2026-12-20 $logs $runs hot {}
} -returnCodes error -result {the record needs at least one corner and one bench}

test command-gaps {the command writes a record with gaps and then fails} -setup {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_test_[pid].txt]
} -body {
    set code [catch {exec tclsh [file join $here .. scripts crossed.tcl] $path abc1234 2026-12-20 $logs $runs {hot cold} {alpha beta}} message]
    list $code [string match "Error: the record *crossed_test_*.txt has gaps: beta cold: no run log" $message] \
        [lindex [split [crossed::read_text $path] \n] end-1]
} -cleanup {
    file delete $path
} -result {1 1 {beta cold: no run log}}

test command-clean {the command writes a record without gaps and succeeds} -setup {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed_test_[pid].txt]
} -body {
    exec tclsh [file join $here .. scripts crossed.tcl] $path abc1234 2026-12-20 $logs $runs {hot cold} alpha
    string equal [crossed::read_text $path] [lindex [crossed::record abc1234 2026-12-20 $logs $runs {hot cold} alpha] 0]
} -cleanup {
    file delete $path
} -result 1

cleanupTests
