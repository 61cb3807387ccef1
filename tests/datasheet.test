package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts datasheet.tcl]
set cases [file join $here cases]

# Paths in a configuration are taken from the project's root, as signoff takes them.
cd [file join $here ..]

set config [datasheet::read_config tests/cases/datasheet_config.toml]
set corners {tt ss_cold}

proc spec {name} {
    foreach spec [dict get $::config spec] {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "no row $name in the test configuration"
}

proc read_case {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# CONFIGURATION

test config-rows {included rows come first, then the file's own, with their limits} -body {
    list [lmap spec [dict get $config spec] {dict get $spec name}] \
        [dict get [spec offset_i] min] [dict get [spec offset_i] max] [dict get [spec offset_i] corners] \
        [datasheet::corner_names $config]
} -result {{gain offset_i iip3 power lo_pin_load} -12 12 {tt ss_cold} {tt ss_cold}}

test config-origin {a deck with the extracted core, a deck without it, a command bench's deck and the model} -body {
    list [datasheet::origin $config offset.vos_i_mv] [datasheet::origin $config lo_buffer_pulse.lo_pin_ff] \
        [datasheet::origin $config receive.gain_db] \
        [datasheet::origin $config receive.model_iip3_dbm] [datasheet::origin $config model_offset.offset_mv]
} -result {{extracted rx_core} schematic {extracted rx_core} model model}

test config-origin-unknown {a figure of a bench that nobody defined fails} -body {
    datasheet::origin $config nokit.gain_db
} -returnCodes error -match glob -result {no source is known for the bench nokit*}

test config-garbled {a line that is not a key and a value fails} -body {
    set path [file join [scratch] garbled.toml]
    datasheet::write_file $path "\[\[spec\]\]\nname = \"gain\"\nmin 22\n"
    datasheet::read_config $path
} -returnCodes error -match glob -result {*line 3: can't read 'min 22'}

test config-value {a value of a used key that can't be read fails} -body {
    set path [file join [scratch] value.toml]
    datasheet::write_file $path "\[\[spec\]\]\nname = \"gain\"\nmin = twenty\n"
    datasheet::read_config $path
} -returnCodes error -match glob -result {*line 3: can't read the value 'twenty'}

test config-missing {a missing configuration fails} -body {
    datasheet::read_config tests/cases/no_such_config.toml
} -returnCodes error -match glob -result {no configuration at *}

# VALUES

test values-good {values.csv reads by row, with the corner taken from where} -body {
    set values [datasheet::read_values [file join $cases datasheet_run spec values.csv] $corners]
    list [dict keys $values] [lindex [dict get $values offset_i] 3]
} -result {{gain offset_i power lo_pin_load} {ss_cold {ss_cold, 3sigma of 30 samples} 4.49 mV}}

test values-garbled {a value that is not a number fails} -body {
    datasheet::read_values [file join $cases datasheet_values_garbled.csv] $corners
} -returnCodes error -match glob -result {*line 3 has 'twenty' where a number belongs}

test values-header {a file without the netlist column fails} -body {
    datasheet::read_values [file join $cases datasheet_values_header.csv] $corners
} -returnCodes error -match glob -result {*does not begin with the header*}

test values-corner {a corner that the configuration does not hold fails} -body {
    datasheet::read_values [file join $cases datasheet_values_corner.csv] $corners
} -returnCodes error -match glob -result {*names no corner of the configuration: 'warm'}

test values-quote {an unclosed quote fails} -body {
    datasheet::read_values [file join $cases datasheet_values_quote.csv] $corners
} -returnCodes error -match glob -result {*line 2 is not five fields*}

test values-missing {a missing values.csv fails} -body {
    datasheet::read_values [file join $cases no_such_run spec values.csv] $corners
} -returnCodes error -match glob -result {no values at *}

# WORST OVER CORNERS

test worst-min-both-orders {a row with a lower limit takes its least value, whichever comes first} -body {
    set low {ss_cold ss_cold 26.49}
    set high {tt tt 28.21}
    list [datasheet::worst [spec gain] [list $high $low]] [datasheet::worst [spec gain] [list $low $high]]
} -result {{ss_cold ss_cold 26.49} {ss_cold ss_cold 26.49}}

test worst-max-both-orders {a row with an upper limit takes its greatest value, whichever comes first} -body {
    set low {tt tt 180.0}
    set high {ss_cold ss_cold 205.0}
    list [datasheet::worst [spec lo_pin_load] [list $low $high]] [datasheet::worst [spec lo_pin_load] [list $high $low]]
} -result {{ss_cold ss_cold 205.0} {ss_cold ss_cold 205.0}}

test worst-window-both-orders {a row within -12 to 12 takes the value nearer either end, negative or positive} -body {
    set negative {tt tt -4.49}
    set positive {ss_cold ss_cold 3.1}
    list [lindex [datasheet::worst [spec offset_i] [list $negative $positive]] 2] \
        [lindex [datasheet::worst [spec offset_i] [list $positive $negative]] 2] \
        [lindex [datasheet::worst [spec offset_i] [list {tt tt -3.1} {tt tt 4.49}]] 2]
} -result {-4.49 -4.49 4.49}

test worst-empty {a row with no value has no worst} -body {
    datasheet::worst [spec gain] {}
} -returnCodes error -match glob -result {row gain has no value}

test status-rows {met, not met, a missing corner, and a stretch row} -body {
    list [datasheet::status [spec gain] {{tt tt 28.2} {ss_cold ss_cold 22.0}} $corners] \
        [datasheet::status [spec gain] {{tt tt 28.2} {ss_cold ss_cold 21.9}} $corners] \
        [datasheet::status [spec gain] {{tt tt 28.2}} $corners] \
        [datasheet::status [spec power] {{tt tt 16.56}} $corners] \
        [datasheet::status [spec iip3] {} $corners]
} -result {met {not met} {no value at ss_cold} met {not measured (stretch)}}

test limit-text {limits read as the specification states them} -body {
    lmap name {gain offset_i power} {datasheet::limit_text [spec $name]}
} -result {{at least 22 dB} {-12 to 12 mV} {at most 21 mW}}

# PLOT DATA

test baseband-header {a baseband table reads with or without its header} -body {
    list [datasheet::baseband_data [file join $cases datasheet_run spec receive tt baseband.dat]] \
        [datasheet::baseband_data [file join $cases datasheet_run spec receive ss_cold baseband.dat]]
} -result [list "# frequency_hz gain_db\n1e5 28.2\n1e7 25.2\n1e8 8.2\n" "# frequency_hz gain_db\n1e5 26.5\n1e7 23.5\n1e8 6.5\n"]

test baseband-garbled {a gain that is not a number fails} -body {
    datasheet::baseband_data [file join $cases datasheet_baseband_garbled.dat]
} -returnCodes error -match glob -result {*not a frequency and a gain: 1e7 nan}

test wakeup-columns {the wake-up table is copied column by column, by name} -body {
    lrange [split [datasheet::wakeup_data [file join $cases datasheet_run spec wakeup tt wakeup.dat]] \n] 0 2
} -result {{# time en ready clamp bias_en out_ip out_in out_qp out_qn} {0.0 1.2 0.0 1.2 0.0 0.6 0.6 0.6 0.6} {5e-7 1.2 0.0 0.0 1.2 0.61 0.59 0.605 0.595}}

test wakeup-missing-column {a table without the enables fails} -body {
    datasheet::wakeup_data [file join $cases table_good.dat]
} -returnCodes error -match glob -result {the table has no column en*}

test printed-figures {figures printed as name = number are copied as printed} -body {
    datasheet::printed [file join $cases datasheet_run spec wakeup tt post.log] {vout_dc_q_mv vout_dc_i_mv}
} -result {vout_dc_i_mv 1.25 vout_dc_q_mv -0.75}

test printed-missing {a post log without a figure fails} -body {
    set path [file join [scratch] post.log]
    datasheet::write_file $path "time_us = 0.847\nvout_dc_i_mv = 1.25\n"
    datasheet::printed $path {vout_dc_i_mv vout_dc_q_mv}
} -returnCodes error -match glob -result {*does not print vout_dc_q_mv}

test printed-garbled {a figure that is not a number fails} -body {
    set path [file join [scratch] post.log]
    datasheet::write_file $path "vout_dc_i_mv = nan\nvout_dc_q_mv = 1\n"
    datasheet::printed $path {vout_dc_i_mv vout_dc_q_mv}
} -returnCodes error -match glob -result {*gives 'nan' for vout_dc_i_mv}

test bench-corners {corners come in the configuration's order, none for a bench that did not run} -body {
    list [datasheet::bench_corners [file join $cases datasheet_run] receive {ss_cold tt}] \
        [datasheet::bench_corners [file join $cases datasheet_run] receive {tt ss_cold}] \
        [datasheet::bench_corners [file join $cases datasheet_run] wakeup {tt ss_cold}] \
        [datasheet::bench_corners [file join $cases datasheet_run] iq {tt ss_cold}]
} -result {{ss_cold tt} {tt ss_cold} tt {}}

test bench-corners-empty {a bench folder with no corner in it fails} -body {
    set folder [scratch]
    file mkdir [file join $folder spec wakeup]
    datasheet::bench_corners $folder wakeup {tt ss_cold}
} -returnCodes error -match glob -result {*holds no run at any corner*}

# POWER

test logged-figure {a figure printed by the deck is read, meas lines beside it} -body {
    list [measure::logged [file join $cases datasheet_run spec receive tt run.log] lo_drive_mw] \
        [measure::logged [file join $cases datasheet_run spec receive tt run.log] plo]
} -result {5.612 0.00639}

test logged-missing {a run log that does not print the figure fails, a longer name notwithstanding} -body {
    measure::logged [file join $cases datasheet_log_no_drive.log] lo_drive_mw
} -returnCodes error -match glob -result {*does not print lo_drive_mw}

test logged-garbled {a figure that is not a number fails} -body {
    measure::logged [file join $cases datasheet_log_drive_garbled.log] lo_drive_mw
} -returnCodes error -match glob -result {*gives 'failed' for lo_drive_mw}

test logged-twice {a figure printed with two values fails, a repeated equal value does not} -body {
    measure::logged [file join $cases datasheet_log_drive_twice.log] lo_drive_mw
} -returnCodes error -match glob -result {*prints lo_drive_mw as 5.612 and 2.806}

test logged-no-log {a missing run log fails} -body {
    measure::logged [file join $cases datasheet_run spec receive ss_cold run.log] lo_drive_mw
} -returnCodes error -match glob -result {no run log at *}

test power-run {supply power from the row at tt, LO drive power from the receive bench's log at tt} -body {
    set values [datasheet::read_values [file join $cases datasheet_run spec values.csv] $corners]
    datasheet::power [file join $cases datasheet_run] $config $values
} -result {row power supply_mw 16.56 lo_drive_mw 5.612}

test power-no-value {a run without the supply power at tt fails} -body {
    set values [datasheet::read_values [file join $cases datasheet_run spec values.csv] $corners]
    datasheet::power [file join $cases datasheet_run] $config [dict remove $values power]
} -returnCodes error -result {the run holds no value of the power row at tt}

test power-no-row {a configuration without a row on the supply power fails} -body {
    set values [datasheet::read_values [file join $cases datasheet_run spec values.csv] $corners]
    set specs [lmap spec [dict get $config spec] {
        if {[dict get $spec name] eq "power"} continue
        set spec
    }]
    datasheet::power [file join $cases datasheet_run] [dict replace $config spec $specs] $values
} -returnCodes error -result {0 rows of the configuration take receive.power_mw, not 1}

# README

test markdown-table {cells are joined by bars, and a bar in a cell is escaped} -body {
    datasheet::markdown_table {Row Limit} {{{gain | loss} {at least 22 dB}} {power {}}}
} -result "| Row | Limit |\n|---|---|\n| gain \\| loss | at least 22 dB |\n| power |  |"

test readme-markers {the lines between the markers are replaced, the rest kept} -body {
    datasheet::readme_with [read_case [file join $cases datasheet_readme.md]] "\nNEW TABLE\n"
} -result {# Example

Text before the results.

<!-- BEGIN RESULTS TABLE, written by make datasheet -->

NEW TABLE

<!-- END RESULTS TABLE -->

Text after the results.
}

test readme-none {a README without markers fails} -body {
    datasheet::readme_with [read_case [file join $cases datasheet_readme_none.md]] "NEW TABLE"
} -returnCodes error -result {the README holds the begin marker 0 times and the end marker 0 times, not once each}

test readme-one {a README with the begin marker only fails} -body {
    datasheet::readme_with [read_case [file join $cases datasheet_readme_one.md]] "NEW TABLE"
} -returnCodes error -result {the README holds the begin marker 1 times and the end marker 0 times, not once each}

test readme-twice {a README with a marker twice fails} -body {
    set text [read_case [file join $cases datasheet_readme.md]]
    datasheet::readme_with $text$text "NEW TABLE"
} -returnCodes error -result {the README holds the begin marker 2 times and the end marker 2 times, not once each}

test readme-reversed {a README with the end marker first fails} -body {
    datasheet::readme_with [read_case [file join $cases datasheet_readme_reversed.md]] "NEW TABLE"
} -returnCodes error -result {the README's end marker stands before its begin marker}

# WHOLE RUN

test write-run {a run folder gives the results, the worst of each row, the power, the README table and the plot data} -body {
    set folder [scratch]
    file copy [file join $cases datasheet_readme.md] [file join $folder README.md]
    datasheet::write [file join $cases datasheet_run] tests/cases/datasheet_config.toml abc1234 2026-12-20 \
        [file join $folder results.rst] [file join $folder README.md] [file join $folder data]
    set text [read_case [file join $folder results.rst]]
    set readme [read_case [file join $folder README.md]]
    list [regexp {\* - Load of each LO pin\n     - at most 200 fF\n     - 205 fF\n     - ss_cold\n     - schematic\n     - not met} $text] \
        [regexp {\* - offset_i\n     - mV\n     - -3.5\n     - 4.49} $text] \
        [regexp {\* - power\n     - mW\n     - 16.56\n     - \n} $text] \
        [regexp {images/wakeup.png} $text] [regexp {commit abc1234, 2026-12-20} $text] \
        [regexp {\* - tt\n     - 1.25\n     - -0.75} $text] \
        [regexp {VDDLO \(row power\)\n     - 16.56 mW\n   \* - LO drive power of the four LO sources\n     - 5.612 mW\n   \* - Supply and LO drive together\n     - 22.17 mW} $text] \
        [regexp {/tmp|build/signoff|datasheet_run} $text] \
        [regexp {\* - tt\n     - 28.21 dB\n     - 9.91 MHz\n   \* - ss_cold\n     - 26.49 dB\n     - 10.07 MHz} $text] \
        [lsort [glob -tails -directory [file join $folder data] *]] \
        [read_case [file join $folder data gain.dat]] \
        [string map [list [read_case [file join $cases datasheet_readme_table.md]] TABLE] $readme]
} -result [list 1 1 1 1 1 1 1 0 1 {baseband_ss_cold.dat baseband_tt.dat gain.dat settings.gp wakeup.dat} \
    "# index corner gain_db\n1 tt 28.21\n2 ss_cold 26.49\n" \
    "# Example\n\nText before the results.\n\n<!-- BEGIN RESULTS TABLE, written by make datasheet -->\nTABLE<!-- END RESULTS TABLE -->\n\nText after the results.\n"]

test write-no-pole {a receive run whose log prints no model pole fails} -body {
    set folder [scratch]
    file copy [file join $cases datasheet_readme.md] [file join $folder README.md]
    file copy [file join $cases datasheet_run] [file join $folder run]
    set stream [open [file join $folder run spec receive ss_cold command.log] w]
    puts $stream "transimpedance = -1000"
    close $stream
    datasheet::write [file join $folder run] tests/cases/datasheet_config.toml abc1234 2026-12-20 \
        [file join $folder results.rst] [file join $folder README.md] [file join $folder data]
} -returnCodes error -match glob -result {*command.log does not print pole}

test write-no-markers {a README without markers fails, and no file is written} -body {
    set folder [scratch]
    file copy [file join $cases datasheet_readme_none.md] [file join $folder README.md]
    set code [catch {datasheet::write [file join $cases datasheet_run] tests/cases/datasheet_config.toml abc1234 2026-12-20 \
        [file join $folder results.rst] [file join $folder README.md] [file join $folder data]} message]
    list $code $message [file exists [file join $folder results.rst]] [file exists [file join $folder data]] \
        [string equal [read_case [file join $folder README.md]] [read_case [file join $cases datasheet_readme_none.md]]]
} -result {1 {the README holds the begin marker 0 times and the end marker 0 times, not once each} 0 0 1}

test write-no-readme {a missing README fails} -body {
    set folder [scratch]
    datasheet::write [file join $cases datasheet_run] tests/cases/datasheet_config.toml abc1234 2026-12-20 \
        [file join $folder results.rst] [file join $folder README.md] [file join $folder data]
} -returnCodes error -match glob -result {no README at *}

test write-no-drive {a run whose receive bench's log lacks the LO drive power fails, and no file is written} -body {
    set folder [scratch]
    file copy [file join $cases datasheet_run] [file join $folder run]
    file copy -force [file join $cases datasheet_log_no_drive.log] [file join $folder run spec receive tt command.log]
    file copy [file join $cases datasheet_readme.md] [file join $folder README.md]
    set code [catch {datasheet::write [file join $folder run] tests/cases/datasheet_config.toml abc1234 2026-12-20 \
        [file join $folder results.rst] [file join $folder README.md] [file join $folder data]} message]
    list $code [string match "*does not print lo_drive_mw" $message] [file exists [file join $folder results.rst]] \
        [string equal [read_case [file join $folder README.md]] [read_case [file join $cases datasheet_readme.md]]]
} -result {1 1 0 1}

test write-no-commit {a run without a commit fails} -body {
    set folder [scratch]
    datasheet::write [file join $cases datasheet_run] tests/cases/datasheet_config.toml "" 2026-12-20 \
        [file join $folder results.rst] [file join $folder README.md] [file join $folder data]
} -returnCodes error -match glob -result {no commit is given*}

test write-unknown-row {a row in values.csv that the configuration lacks fails} -body {
    set folder [scratch]
    file mkdir [file join $folder run spec]
    datasheet::write_file [file join $folder run spec values.csv] "row,where,value,unit,netlist\nnoise,tt,3.1,dB,schematic\n"
    datasheet::write [file join $folder run] tests/cases/datasheet_config.toml abc1234 2026-12-20 \
        [file join $folder results.rst] [file join $folder README.md] [file join $folder data]
} -returnCodes error -match glob -result {values.csv holds the row noise*}

test write-missing-wakeup {a wakeup bench that ran without leaving its table fails} -body {
    set folder [scratch]
    file mkdir [file join $folder run spec wakeup tt]
    file copy [file join $cases datasheet_run spec values.csv] [file join $folder run spec values.csv]
    file copy [file join $cases datasheet_run spec receive] [file join $folder run spec receive]
    file copy [file join $cases datasheet_readme.md] [file join $folder README.md]
    datasheet::write [file join $folder run] tests/cases/datasheet_config.toml abc1234 2026-12-20 \
        [file join $folder results.rst] [file join $folder README.md] [file join $folder data]
} -returnCodes error -match glob -result {no table at *wakeup.dat}

file delete -force [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
cleanupTests
