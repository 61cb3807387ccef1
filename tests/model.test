package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Uniform samples of a sum of cosines {amplitude frequency phase_deg ...} plus an offset.
proc cosines {components from to points {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set index 0} {$index < $points} {incr index} {
        set time [expr {$from + ($to - $from) * $index / double($points)}]
        set value $offset
        foreach {amplitude frequency phase} $components {
            set value [expr {$value + $amplitude * cos(2 * $pi * $frequency * $time + $phase * $pi / 180)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Four gates of 25% pulses at 5.25 GHz, 1.2 V high, each 'width' of a period
# wide and centred a quarter period after the last.
proc gates {width {order {0 90 180 270}}} {
    set period [expr {1.0 / 5.25e9}]
    set times {}
    set gates [dict create]
    for {set index 0} {$index <= 4000} {incr index} {
        lappend times [expr {4 * $period * $index / 4000.0}]
    }
    foreach phase {0 90 180 270} slot $order {
        set centre [expr {$slot / 360.0}]
        dict set gates $phase [lmap time $times {
            set cycle [expr {fmod($time / $period - $centre + 1.5, 1.0) - 0.5}]
            expr {abs($cycle) < $width / 2.0 ? 1.2 : 0.0}
        }]
    }
    return [list $times $gates]
}

# SEQUENCER COUNTS

test sequencer-count-known {each count is read under its own name} -body {
    set file [file join $cases sequencer_counts.sv]
    list [model::sequencer_count CLAMP_COUNT $file] [model::sequencer_count READY_COUNT $file] [model::sequencer_count LNA_COUNT $file]
} -result {11 23 8}

test sequencer-count-missing {a count that the RTL does not set fails} -body {
    model::sequencer_count SETTLE_COUNT [file join $cases sequencer_counts.sv]
} -returnCodes error -match glob -result {*sets no whole count SETTLE_COUNT*}

test sequencer-count-garbled {a count that is not a whole number fails} -body {
    model::sequencer_count CLAMP_COUNT [file join $cases sequencer_counts_garbled.sv]
} -returnCodes error -match glob -result {*sets no whole count CLAMP_COUNT*}

test sequencer-count-no-file {a missing RTL file fails} -body {
    model::sequencer_count CLAMP_COUNT [file join $cases no_such.sv]
} -returnCodes error -match glob -result {*no sequencer RTL*}

# POLE

test pole-known {a single pole at 10 MHz is found from its response at 4 MHz} -body {
    set low {-1500.0 0.0}
    set ratio [expr {1.0 / sqrt(1 + 0.16)}]
    near [measure::pole $low [list [expr {-1500.0 * $ratio}] 0.0] 4e6] 10e6 1
} -result 1

test pole-rising {a response that rises with frequency fails} -body {
    measure::pole {-1500.0 0.0} {-1400.0 700.0} 4e6
} -returnCodes error -match glob -result {*does not fall*}

# CUBIC

test cubic-known {gain and coefficient of g (x - c x^3) from two amplitudes, in either order} -body {
    set g 1500.0
    set c 2e6
    foreach amplitude {40e-6 200e-6} {
        lappend points $amplitude [expr {$g * ($amplitude - 0.75 * $c * $amplitude ** 3)}]
    }
    set forward [measure::cubic {*}$points]
    set backward [measure::cubic {*}[lrange $points 2 3] {*}[lrange $points 0 1]]
    list [near [dict get $forward gain] $g 1e-6] [near [dict get $forward coefficient] $c 1e-3] \
        [near [dict get $backward gain] $g 1e-6] [near [dict get $backward coefficient] $c 1e-3]
} -result {1 1 1 1}

test cubic-expansion {an output that grows faster than the input gives a negative coefficient} -body {
    set fit [measure::cubic 0.01 0.5 0.05 2.6]
    expr {[dict get $fit coefficient] < 0}
} -result 1

test cubic-same-amplitude {two equal amplitudes fail} -body {
    measure::cubic 0.01 0.5 0.01 0.49
} -returnCodes error -match glob -result {*two different amplitudes}

test cubic-garbled {an output that is not a number fails} -body {
    measure::cubic 0.01 nan 0.05 2.4
} -returnCodes error -match glob -result {*not nan}

# EXCURSION

test excursion-sign {the largest deviation keeps its sign, in either trace order} -body {
    set times {0 1 2 3 4}
    set up {0.30 0.30 0.40 0.32 0.30}
    set down {0.30 0.30 0.25 0.29 0.30}
    list [measure::excursion $times [list $up $down] {0.30 0.30} 1] \
        [measure::excursion $times [list $down $up] {0.30 0.30} 1] \
        [measure::excursion $times [list $down] {0.30} 1]
} -result {0.10000000000000003 0.10000000000000003 -0.04999999999999999}

test excursion-before {a deviation before the release is not counted} -body {
    measure::excursion {0 1 2 3} {{0.9 0.30 0.31 0.30}} {0.30} 1
} -result 0.010000000000000009

test excursion-empty {no sample after the release fails} -body {
    measure::excursion {0 1 2} {{0.3 0.3 0.3}} {0.3} 5
} -returnCodes error -match glob -result {no sample lies after 5}

# MIXER FACTOR

test mixer-ideal {ideal 25% pulses give sqrt(2)/pi on both pairs} -body {
    lassign [gates 0.25] times gates
    set factors [measure::mixer_factor $times $gates 0.6 5.25e9 2]
    list [near [dict get $factors factor_i] [expr {sqrt(2) / acos(-1)}] 2e-3] \
        [near [dict get $factors factor_q] [expr {sqrt(2) / acos(-1)}] 2e-3]
} -result {1 1}

test mixer-gaps {20% pulses lose nothing, since the RF node passes its charge on} -body {
    lassign [gates 0.20] times gates
    near [dict get [measure::mixer_factor $times $gates 0.6 5.25e9 2] factor_i] [expr {sqrt(2) / acos(-1)}] 2e-3
} -result 1

test mixer-overlap {35% pulses share the current where they overlap and lose gain} -body {
    lassign [gates 0.35] times gates
    set factor [dict get [measure::mixer_factor $times $gates 0.6 5.25e9 2] factor_i]
    # full share for 15% of the period, half share for 10% on each side
    set pi [expr {acos(-1)}]
    set expected [expr {sqrt(2) / $pi * cos($pi * 0.10)}]
    near $factor $expected 3e-3
} -result 1

test mixer-swapped-pair {I pulses half a period apart form the pair, Q pulses side by side do not} -body {
    lassign [gates 0.25 {0 180 90 270}] times gates
    set factors [measure::mixer_factor $times $gates 0.6 5.25e9 2]
    list [near [dict get $factors factor_i] 0.3183 2e-3] [near [dict get $factors factor_q] 0.3183 2e-3]
} -result {1 1}

test mixer-dead {a threshold above every gate fails} -body {
    lassign [gates 0.25] times gates
    measure::mixer_factor $times $gates 1.5 5.25e9 2
} -returnCodes error -match glob -result {no switch gate rises above 1.5 V}

test mixer-missing {a missing gate fails} -body {
    lassign [gates 0.25] times gates
    measure::mixer_factor $times [dict remove $gates 270] 0.6 5.25e9 2
} -returnCodes error -match glob -result {*the 270 degree gate}

test mixer-short {a record shorter than the periods asked for fails} -body {
    lassign [gates 0.25] times gates
    measure::mixer_factor $times $gates 0.6 5.25e9 8
} -returnCodes error -match glob -result {*less than 8 LO periods}

# GAIN ERROR

test gain-error-both-orders {the model above or below the transistors gives the same positive error} -body {
    list [measure::gain_error 28.9 28.2] [measure::gain_error 27.5 28.2]
} -result {0.6999999999999993 0.6999999999999993}

test gain-error-garbled {a gain that is not a number fails} -body {
    measure::gain_error 28.9 {}
} -returnCodes error -match glob -result {*not ''}

# TWO TONES

test tones-known {two tones and their IM3 products are read apart} -body {
    lassign [cosines {0.5 4e6 10 0.3 4.5e6 -40 0.002 3.5e6 75 0.001 5e6 0} 0 2e-6 2000 0.3] times values
    lmap amplitude [measure::tones $times $values {4e6 4.5e6 3.5e6 5e6}] {format %.6f $amplitude}
} -result {0.500000 0.300000 0.002000 0.001000}

test tones-short {too few samples fail} -body {
    measure::tones {0 1 2 3} {0 1 0 1} {4e6 4.5e6}
} -returnCodes error -match glob -result {*needs 10 or more samples*}

test available-power {3.162 mV of available voltage is -40 dBm} -body {
    near [measure::available_dbm [expr {sqrt(8 * 50 * 1e-7) / 2}]] -40 1e-9
} -result 1

test iip3-known {IM3 40 dB under the tones at -40 dBm each puts IIP3 at -20 dBm} -body {
    set amplitude [expr {sqrt(8 * 50 * 1e-7) / 2}]
    lassign [cosines {0.1 4e6 0 0.1 4.5e6 30 0.001 3.5e6 0 0.001 5e6 90} 0 2e-6 2000] times values
    near [measure::iip3 $times $values 4e6 4.5e6 $amplitude] -20 1e-6
} -result 1

test iip3-worse-side {the larger IM3 product sets IIP3, on either side} -body {
    set amplitude [expr {sqrt(8 * 50 * 1e-7) / 2}]
    lassign [cosines {0.1 4e6 0 0.1 4.5e6 0 0.001 3.5e6 0 0.0001 5e6 0} 0 2e-6 2000] times low
    lassign [cosines {0.1 4e6 0 0.1 4.5e6 0 0.0001 3.5e6 0 0.001 5e6 0} 0 2e-6 2000] times high
    list [near [measure::iip3 $times $low 4e6 4.5e6 $amplitude] -20 1e-6] \
        [near [measure::iip3 $times $high 4e6 4.5e6 $amplitude] -20 1e-6]
} -result {1 1}

test iip3-order {a high tone below the low tone fails} -body {
    measure::iip3 {0 1} {0 1} 4.5e6 4e6 0.003
} -returnCodes error -match glob -result {the high tone must lie above the low tone}

test iip3-garbled {an amplitude that is not a number fails} -body {
    lassign [cosines {0.1 4e6 0 0.1 4.5e6 0 0.001 3.5e6 0 0.001 5e6 0} 0 2e-6 2000] times values
    measure::iip3 $times $values 4e6 4.5e6 abc
} -returnCodes error -match glob -result {*not 'abc'}

# HARMONIC SHUNT

test tone-difference {the difference of two tones is read as phasors, not amplitudes} -body {
    lassign [cosines {1.0 5.254e9 0} 0 2e-9 2000] times first
    lassign [cosines {1.0 5.254e9 90} 0 2e-9 2000] - second
    format %.6f [measure::tone_difference $times $first $times $second 5.254e9]
} -result 1.414214

proc held {ip in qp qn} {
    dict create jip $ip jin $in jqp $qp jqn $qn
}

test shunt-known {admittances from held node currents, with the Rf path taken out} -body {
    # 20 mV across the I pair draws 40 uA from it and 10 uA from the Q pair
    set baseline [held 1e-6 2e-6 3e-6 4e-6]
    set moved_i [held 21e-6 -18e-6 8e-6 -1e-6]
    set moved_q [held -4e-6 7e-6 23e-6 -16e-6]
    set shunt [measure::shunt $baseline $moved_i $moved_q 0.01 1e-4]
    lmap name {y_ii y_qi y_iq y_qq} {format %.6g [dict get $shunt $name]}
} -result {0.0019 0.0005 -0.0005 0.0019}

test shunt-missing {a run without one of the node currents fails} -body {
    measure::shunt [held 0 0 0 0] [dict remove [held 0 0 0 0] jqn] [held 0 0 0 0] 0.01 0
} -returnCodes error -match glob -result {*current jqn in every run}

test shunt-garbled {a current that is not a number fails} -body {
    measure::shunt [held 0 0 0 0] [held 0 x 0 0] [held 0 0 0 0] 0.01 0
} -returnCodes error -match glob -result {*current jin in every run}

test shunt-ohms-known {a 1.6 kohm resistor across the pair draws 1.25 mS of pair admittance} -body {
    # 10 mV on each node, 20 mV across: 12.5 uA through the resistor, drawn
    # out of one node and into the other
    set shunt [measure::shunt [held 0 0 0 0] [held 12.5e-6 -12.5e-6 0 0] [held 0 0 0 0] 0.01 0]
    list [format %.6g [dict get $shunt y_ii]] [format %.6g [measure::shunt_ohms [dict get $shunt y_ii]]]
} -result {0.00125 1600}

test shunt-ohms-negative {a pair admittance that gives current back has no resistor} -body {
    measure::shunt_ohms -1e-3
} -returnCodes error -match glob -result {*no resistor stands in*}

test shunt-ohms-garbled {an admittance that is not a number fails} -body {
    measure::shunt_ohms 1e-3x
} -returnCodes error -match glob -result {*not '1e-3x'}

test held-current {I and Q pair currents in quadrature give the baseband amplitude} -body {
    set still [held 1e-6 2e-6 3e-6 4e-6]
    # I pair 30 uA apart and Q pair -40 uA apart, beyond the still run
    set tone [held 16e-6 -13e-6 -17e-6 24e-6]
    format %.6g [measure::held_current $tone $still]
} -result 5e-05

test held-current-missing {a run without one of the node currents fails} -body {
    measure::held_current [dict remove [held 0 0 0 0] jip] [held 0 0 0 0]
} -returnCodes error -match glob -result {*current jip in both runs}

test shunt-factor-direct {a resistive input across a resistive shunt divides the current} -body {
    format %.6f [measure::shunt_factor {100.0 0.0} 1e-3 0.0]
} -result 0.909091

test shunt-factor-quadrature {the Q pair's share turns with the sign of y_iq on a reactive input} -body {
    list [format %.6f [measure::shunt_factor {0.0 100.0} 0.0 1e-3]] [format %.6f [measure::shunt_factor {0.0 100.0} 0.0 -1e-3]]
} -result {1.111111 0.909091}

test shunt-factor-garbled {an impedance that is not a number fails} -body {
    measure::shunt_factor {abc 0.0} 1e-3 0.0
} -returnCodes error -match glob -result {*not 'abc'}

# DECKS THROUGH THE CORNER'S HEADER AND NETLIST

proc compose_case {netlist {parameters {}}} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] subvane_compose_test_[pid]]
    file delete -force $folder
    file mkdir $folder
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER /run/header.spice SIGNOFF_NETLIST $netlist]
    try {
        set path [model::compose [file join $::cases compose_deck.sp] $parameters]
        return [split [string trim [measure::read_text $path deck]] \n]
    } finally {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
        file delete -force $folder
    }
}

test compose-cells {the deck's copies of the netlist's cells go, in either case, and other includes stay by full path} -body {
    compose_case [file join $cases compose_netlist.spice] {tstop 2n}
} -result [list {Compose case: a deck that includes two cells and a top level} \
    {.include "/run/header.spice"} ".include \"[file join $cases compose_netlist.spice]\"" {.param tstop=2n} \
    ".include [file normalize [file join $cases .. spice subvane_rx.sp]]" {.include /abs/other.sp} {} {.param tstop=1n} {.end}]

test compose-no-netlist {a missing netlist fails} -body {
    compose_case [file join $cases no_such.spice]
} -returnCodes error -match glob -result {no netlist at *}

# REAL-NUMBER MODEL
# The model runs in Icarus on the round figures of tests/cases.

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] subvane_model_test_[pid]]
file mkdir $scratch
set program [file join $scratch model.vvp]
exec iverilog -g2012 -o $program [file join $here .. rtl sequencer.sv] \
    [file join $here .. model subvane_rx.sv] [file join $here .. benches model model_tb.sv]
set baseband [file join $cases model_baseband.params]
set rf [file join $cases model_rf.params]
set available [expr {sqrt(8 * 50 * 1e-7) / 2}]

test model-gain {gain at 4 MHz is gm times the mixer factor times the transimpedance, less the pole} -body {
    set table [model::run $program [list baseband $baseband rf $rf] [list 4e6 $available] 1200 1000 gain]
    set figures [measure::receive $table 4e6 $available 0 {}]
    set expected [expr {20 * log10(0.04 * 0.45 * 1500 / hypot(1, 0.4))}]
    list [near [dict get $figures gain_i_db] $expected 0.01] [near [dict get $figures gain_q_db] $expected 0.01] \
        [near [dict get $figures quadrature_deg] 90 0.5]
} -result {1 1 1}

test model-offset {with no RF the outputs hold the offsets about the common mode} -body {
    set table [model::run $program [list baseband $baseband] {} 3000 200 offset]
    set times [measure::column $table time]
    set common [lmap p [measure::column $table out_qp] n [measure::column $table out_qn] {expr {($p + $n) / 2}}]
    list [near [measure::mean $times [measure::column $table vi]] 4e-3 1e-9] \
        [near [measure::mean $times [measure::column $table vq]] -2e-3 1e-9] \
        [near [measure::mean $times $common] 0.31 1e-9]
} -result {1 1 1}

test model-settle {the outputs enter the 5 mV band 300 ns after CLAMP falls} -body {
    set table [model::run $program [list baseband $baseband] {} 0 1500 settle]
    set times [measure::column $table time]
    set fall [measure::crossing $times [measure::column $table clamp] 0.5 fall]
    set traces [lmap name {out_ip out_in out_qp out_qn} {measure::column $table $name}]
    lassign [measure::window $times [lindex $traces 0] $fall [lindex $times end]] after_times
    set after [lmap trace $traces {lindex [measure::window $times $trace $fall [lindex $times end]] 1}]
    set settled [lindex [measure::settled $after_times $after 5e-3 [expr {[lindex $times end] - 200e-9}]] 0]
    set clamped [lindex [measure::column $table out_ip] 0]
    list [near [expr {$settled - $fall}] 300e-9 1.5e-9] [near $clamped 0.30 1e-12]
} -result {1 1}

test model-iip3 {the LNA cubic alone puts IIP3 where 3/4 c A^2 equals one, seen through the pole} -body {
    set cubic_only [file join $scratch cubic.params]
    set stream [open $cubic_only w]
    puts $stream "lna_gm 0.04\nlna_cubic 20\nmixer_factor 0.45\ntia_cubic 0"
    close $stream
    set tone [expr {sqrt(8 * 50 * 1e-6) / 2}]
    set table [model::run $program [list baseband $baseband rf $cubic_only] [list 4e6 $tone 4.5e6 $tone] 1200 2000 iip3]
    set iip3 [measure::iip3 [measure::column $table time] [measure::column $table vi] 4e6 4.5e6 $tone]
    # The lower IM3 product at 3.5 MHz loses less to the 10 MHz pole than its tone at 4 MHz.
    set pole_shift [expr {10 * log10(hypot(1, 0.35) / hypot(1, 0.4))}]
    near $iip3 [expr {[measure::available_dbm [expr {sqrt(4.0 / (3 * 20))}]] + $pole_shift}] 0.02
} -result 1

test model-iip3-tia {the TIA cubic alone sets IIP3 from the filtered tones that reach it} -body {
    set tia_only [file join $scratch tia_cubic.params]
    set stream [open $tia_only w]
    puts $stream "lna_gm 0.04\nlna_cubic 0\nmixer_factor 0.45\ntia_cubic 0.1"
    close $stream
    set tone [expr {sqrt(8 * 50 * 1e-6) / 2}]
    set table [model::run $program [list baseband $baseband rf $tia_only] [list 4e6 $tone 4.5e6 $tone] 1200 2000 iip3_tia]
    set iip3 [measure::iip3 [measure::column $table time] [measure::column $table vi] 4e6 4.5e6 $tone]
    # Each tone reaches the cubic through the 10 MHz pole, and the low tone
    # also loses its own compression.
    set a1 [expr {$tone * 0.04 * 0.45 * 1500 / hypot(1, 0.4)}]
    set a2 [expr {$tone * 0.04 * 0.45 * 1500 / hypot(1, 0.45)}]
    set fundamental [expr {$a1 * (1 - 0.75 * 0.1 * $a1 ** 2 - 1.5 * 0.1 * $a2 ** 2)}]
    set product [expr {0.75 * 0.1 * $a1 ** 2 * $a2}]
    near $iip3 [expr {[measure::available_dbm $tone] + 10 * log10($fundamental / $product)}] 0.05
} -result 1

test model-missing-name {a parameter file without the pole stops the model} -body {
    model::run $program [list baseband [file join $cases model_no_pole.params]] {} 1200 10 missing
} -returnCodes error -match glob -result {*no parameter pole*}

test model-missing-file {a missing parameter file stops the model} -body {
    model::run $program [list baseband [file join $cases no_such.params]] {} 1200 10 missing
} -returnCodes error -match glob -result {*can't read*}

test model-rf-absent {an RF input without RF parameters stops the model} -body {
    model::run $program [list baseband $baseband] [list 4e6 $available] 1200 10 absent
} -returnCodes error -match glob -result {*without +rf parameters*}

file delete -force $scratch
cleanupTests
