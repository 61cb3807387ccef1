package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts two_tone.tcl]
set runs [file join $here cases two_tone_runs]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# IIP3 of each side in the order i_low i_high q_low q_high.
proc intercepts {values} {
    set figures [dict create]
    foreach side {i_low i_high q_low q_high} value $values {
        dict set figures iip3_${side}_dbm $value
    }
    return $figures
}

# RUN FOLDERS

test folder-between-parameters {a level is found between other parameters, -40 as -40.0, and not as -400} -body {
    list [file tail [two_tone::run_folder $runs ff_hot -40]] [two_tone::run_folder $runs ff_hot -34]
} -result {ff_hot_fit_from_10n_tone_dbm_-40.0_tstop_40n {}}

test folder-corner {a corner's runs are told from another's} -body {
    list [file tail [two_tone::run_folder $runs tt -34]] [file tail [two_tone::run_folder $runs ss_hot -34]]
} -result {tt_tone_dbm_-34.0 ss_hot_tone_dbm_-34.0}

test figures-garbled {a figure that is not a number fails} -body {
    two_tone::figures [crossed::read_text [file join $runs ff_cold_tone_dbm_-34.0 post.log]]
} -returnCodes error -match glob -result {line 18 gives '1.2.3-4' for iip3_q_high_dbm}

# FIGURES

test worse-side-both-orders {the lowest IIP3 is found first, last or between} -body {
    list [two_tone::worse_side [intercepts {-16.2 -14.1 -15.0 -13.9}]] \
        [two_tone::worse_side [intercepts {-13.9 -14.1 -15.0 -16.2}]] \
        [two_tone::worse_side [intercepts {-14.1 -16.2 -13.9 -15.0}]]
} -result {i_low q_high i_high}

test slope-cubic {IM3 up 18 dB over 6 dB of tone level is 3 dB per dB} -body {
    near [two_tone::slope -40 1e-4 -34 7.943282e-4] 3.0 1e-6
} -result 1

test slope-falling {a product that falls as the tones rise gives a negative slope} -body {
    near [two_tone::slope -40 2e-4 -34 1e-4] -1.0034 1e-3
} -result 1

test slope-no-product {a product of zero fails} -body {
    two_tone::slope -40 0 -34 1e-4
} -returnCodes error -match glob -result {*not '0'}

# RECORD

test record-whole {both levels at tt, the worse side and its slope, and a failed run written as a gap} -body {
    two_tone::record abc1234 2026-12-21 $runs {tt ss_hot} {-34 -40}
} -result [list {# make two-tone at commit abc1234, 2026-12-21
# signoff sim runs/two_tone.toml two_tone --corner tt,ss_hot --at tone_dbm=-40,-34

# TT
tt -40 dBm: tone_dbm=-40, iip3_dbm=-16.0206, fund_i_low_v=0.1, im3_i_low_v=0.0001, im3_i_low_dbc=-60, iip3_i_low_dbm=-10, fund_i_high_v=0.1, im3_i_high_v=0.0002, im3_i_high_dbc=-53.9794, iip3_i_high_dbm=-13.0103, fund_q_low_v=0.1, im3_q_low_v=0.00015, im3_q_low_dbc=-56.4782, iip3_q_low_dbm=-11.7609, fund_q_high_v=0.1, im3_q_high_v=0.0004, im3_q_high_dbc=-47.9588, iip3_q_high_dbm=-16.0206
tt -34 dBm: tone_dbm=-34, iip3_dbm=-15.7609, fund_i_low_v=0.2, im3_i_low_v=0.0008, im3_i_low_dbc=-47.9588, iip3_i_low_dbm=-10.0206, fund_i_high_v=0.2, im3_i_high_v=0.0016, im3_i_high_dbc=-41.9382, iip3_i_high_dbm=-13.0309, fund_q_low_v=0.2, im3_q_low_v=0.0012, im3_q_low_dbc=-44.437, iip3_q_low_dbm=-11.7815, fund_q_high_v=0.2, im3_q_high_v=0.003, im3_q_high_dbc=-36.4782, iip3_q_high_dbm=-15.7609
tt q_high, worse at -40 dBm: fund_v 0.1 and 0.2, im3_v 0.0004 and 0.003, iip3_dbm -16.0206 and -15.7609, im3_slope 2.917 dB/dB
tt iip3_dbm, every side: -16.0206 at -40 dBm and -15.7609 at -34 dBm

# SS_HOT
ss_hot -40 dBm: tone_dbm=-40, iip3_dbm=-16.9897, fund_i_low_v=0.1, im3_i_low_v=0.0005, im3_i_low_dbc=-46.0206, iip3_i_low_dbm=-16.9897, fund_i_high_v=0.1, im3_i_high_v=0.0003, im3_i_high_dbc=-50.4576, iip3_i_high_dbm=-14.7712, fund_q_low_v=0.1, im3_q_low_v=0.0002, im3_q_low_dbc=-53.9794, iip3_q_low_dbm=-13.0103, fund_q_high_v=0.1, im3_q_high_v=0.0004, im3_q_high_dbc=-47.9588, iip3_q_high_dbm=-16.0206
ss_hot -34 dBm: no figure (Error: the fit window covers 29.9 ns, short of the 900.0 ns that the tones need)
} {{ss_hot -34 dBm: no figure}}]

test record-no-run {a corner with no run folder is written as a gap} -body {
    lassign [two_tone::record abc1234 2026-12-21 $runs {ff_hot} {-40 -34}] text gaps
    list [lrange [split $text \n] 3 end] $gaps
} -result {{{# FF_HOT} {ff_hot -40 dBm: tone_dbm=-40, iip3_dbm=-10, fund_i_low_v=0.1, im3_i_low_v=0.0001, im3_i_low_dbc=-60, iip3_i_low_dbm=-10, fund_i_high_v=0.1, im3_i_high_v=0.0001, im3_i_high_dbc=-60, iip3_i_high_dbm=-10, fund_q_low_v=0.1, im3_q_low_v=0.0001, im3_q_low_dbc=-60, iip3_q_low_dbm=-10, fund_q_high_v=0.1, im3_q_high_v=0.0001, im3_q_high_dbc=-60, iip3_q_high_dbm=-10} {ff_hot -34 dBm: no run} {}} {{ff_hot -34 dBm: no run}}}

test record-wrong-level {a run whose tones are at another level fails} -body {
    two_tone::record abc1234 2026-12-21 $runs {ff_cold} {-40 -34}
} -returnCodes error -match glob -result {*ff_cold_tone_dbm_-40.0/post.log: the run's tones are at -34 dBm, not -40}

test record-one-level {a record with one tone level fails} -body {
    two_tone::record abc1234 2026-12-21 $runs {tt} {-40}
} -returnCodes error -result {the record needs two tone levels, not '-40'}

test record-garbled-level {a tone level that is not a number fails} -body {
    two_tone::record abc1234 2026-12-21 $runs {tt} {-40 -34dBm}
} -returnCodes error -result {a tone level must be a number in dBm, not '-34dBm'}

test record-no-commit {a record without a commit fails} -body {
    two_tone::record {} 2026-12-21 $runs {tt} {-40 -34}
} -returnCodes error -result {no commit is given for the record}

cleanupTests
