package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Samples of A cos(2 pi f t + phase) + offset + slope t + D exp(-t/tau) on an
# uneven grid, t counted from the first sample for the slope and the decay.
proc sampled {amplitude phase_deg frequency from to {offset 0.0} {slope 0.0} {decay 0.0} {tau 1.0}} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    set time $from
    set step [expr {($to - $from) / 2000.0}]
    set index 0
    while {$time <= $to} {
        lappend times $time
        lappend values [expr {$amplitude * cos(2 * $pi * $frequency * $time + $phase_deg * $pi / 180) + $offset + $slope * ($time - $from) \
            + $decay * exp(($from - $time) / $tau)}]
        set time [expr {$time + $step * (0.5 + ($index % 3) * 0.5)}]
        incr index
    }
    return [list $times $values]
}

# A receive output from 0 to 170 ns on 0.05 ns steps: a 4 MHz tone on an
# offset and a 2 mV LO ripple, with decays {size tau ...} and a ramp from 20 ns.
proc receive_trace {amplitude phase_deg decays {ramp 0.0}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set step 0} {$step <= 3400} {incr step} {
        set time [expr {$step * 0.05e-9}]
        set value [expr {$amplitude * cos(2 * $pi * 4e6 * $time + $phase_deg * $pi / 180) + 0.3 \
            + 0.002 * cos(2 * $pi * 5.25e9 * $time)}]
        if {$time >= 20e-9} {
            foreach {size tau} $decays {
                set value [expr {$value + $size * exp((20e-9 - $time) / $tau)}]
            }
            set value [expr {$value + $ramp * ($time - 20e-9) / 150e-9}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# The receive post's fit of one channel, on its LO-period means from 20 ns.
proc receive_fit {trace} {
    lassign $trace times values
    lassign [measure::window $times $values 20e-9 170e-9] times values
    lassign [measure::period_means $times $values [expr {1.0 / 5.25e9}] 20e-9] times values
    dict with measure::start_transient {}
    measure::tone_decay $times $values 4e6 $shortest $longest $harmonics $spread_db
}

proc error_db {fit amplitude} {
    expr {20 * log10([dict get $fit amplitude] / $amplitude)}
}

# TABLE FILES

test table-good {a wrdata table reads into named columns} -body {
    set table [measure::read_table [file join $cases table_good.dat]]
    list [dict keys $table] [measure::column $table b]
} -result {{time a b} {-2.0 -2.5 -3.0}}

test table-garbled {a field that is not a number fails} -body {
    measure::read_table [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {*'nan' where a number belongs}

test table-short-row {a row with a missing field fails} -body {
    measure::read_table [file join $cases table_short_row.dat]
} -returnCodes error -match glob -result {*row 2 has 2 fields, not 3}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {no table at *}

test table-column-missing {a missing column fails} -body {
    measure::column [measure::read_table [file join $cases table_good.dat]] out_ip
} -returnCodes error -match glob -result {the table has no column out_ip*}

test values-garbled {a values line with more than a name and a number fails} -body {
    measure::read_values [file join $cases values_garbled.txt]
} -returnCodes error -match glob -result {*not a name and a number: rise0 1e-12 extra}

# TONE AND CROSSINGS

test tone-known {amplitude and phase of a known tone on a drifting offset} -body {
    lassign [sampled 0.07 30 4e6 150e-9 400e-9 0.3 2e5] times values
    lassign [measure::tone $times $values 4e6] amplitude phase
    list [near $amplitude 0.07 1e-6] [near $phase 30 1e-3]
} -result {1 1}

test tone-sign {a lagging tone gives a negative phase} -body {
    lassign [sampled 0.035 -30 4e6 150e-9 400e-9] times values
    lassign [measure::tone $times $values 4e6] amplitude phase
    list [near $amplitude 0.035 1e-6] [near $phase -30 1e-3]
} -result {1 1}

test tone-short {too few samples fail} -body {
    measure::tone {0 1 2} {0 1 0} 4e6
} -returnCodes error -match glob -result {*eight or more samples*}

test tone-singular {samples all at one instant give no fit} -body {
    measure::tone [lrepeat 10 1e-7] [lrepeat 10 0.5] 4e6
} -returnCodes error -match glob -result {*singular*}

# TONE ON A DECAY

test tone-decay-harmonic {a third harmonic is fitted beside the tone and kept out of it} -body {
    lassign [sampled 0.1 -45 4e6 40e-9 160e-9 0.0 0.0 -0.03 32e-9] times values
    lassign [sampled 1e-4 60 12e6 40e-9 160e-9] - third
    set values [lmap value $values extra $third {expr {$value + $extra}}]
    set with [measure::tone_decay $times $values 4e6 4e-9 120e-9 3]
    set without [measure::tone_decay $times $values 4e6 4e-9 120e-9]
    list [near [dict get $with amplitude] 0.1 1e-6] [near [dict get $with phase_deg] -45 1e-3] \
        [near [dict get $with tau] 32e-9 0.032e-9] [expr {abs([dict get $without amplitude] - 0.1) > 1e-5}]
} -result {1 1 1 1}

test tone-decay-harmonic-order {a harmonic of order 1 fails} -body {
    lassign [sampled 0.07 30 4e6 40e-9 120e-9] times values
    measure::tone_decay $times $values 4e6 1e-9 100e-9 {3 1}
} -returnCodes error -result {a harmonic is a whole order of 2 or more, not '1'}

test tone-decay-known {a tone on a decaying kick gives the tone and the kick} -body {
    lassign [sampled 0.07 30 4e6 40e-9 120e-9 0.3 0.0 0.05 20e-9] times values
    set fit [measure::tone_decay $times $values 4e6 1e-9 100e-9]
    list [near [dict get $fit amplitude] 0.07 1e-5] [near [dict get $fit phase_deg] 30 1e-2] \
        [near [dict get $fit tau] 20e-9 0.2e-9] [near [dict get $fit decay] 0.05 5e-4] \
        [near [dict get $fit offset] 0.3 1e-4]
} -result {1 1 1 1 1}

test tone-decay-negative {a falling kick and a lagging tone keep their signs} -body {
    lassign [sampled 0.035 -60 4e6 40e-9 120e-9 -0.1 0.0 -0.02 8e-9] times values
    set fit [measure::tone_decay $times $values 4e6 1e-9 100e-9]
    list [near [dict get $fit amplitude] 0.035 1e-5] [near [dict get $fit phase_deg] -60 1e-2] \
        [near [dict get $fit tau] 8e-9 0.08e-9] [near [dict get $fit decay] -0.02 2e-4]
} -result {1 1 1 1}

test tone-decay-plain {the plain tone fit misreads the same window by more than 10%} -body {
    lassign [sampled 0.07 30 4e6 40e-9 120e-9 0.3 0.0 0.05 20e-9] times values
    expr {abs([lindex [measure::tone $times $values 4e6] 0] / 0.07 - 1.0) > 0.1}
} -result 1

test tone-decay-pure {a pure tone on an offset is read without a decay} -body {
    lassign [sampled 0.07 30 4e6 40e-9 120e-9 0.3] times values
    set fit [measure::tone_decay $times $values 4e6 1e-9 100e-9]
    list [near [dict get $fit amplitude] 0.07 1e-6] [near [dict get $fit phase_deg] 30 1e-3] \
        [near [dict get $fit decay] 0.0 1e-6]
} -result {1 1 1}

test tone-decay-slow {a decay slower than the range that moves the tone fails at its long edge} -body {
    lassign [sampled 0.07 30 4e6 40e-9 120e-9 0.3 0.0 0.15 1e-6] times values
    measure::tone_decay $times $values 4e6 1e-9 100e-9
} -returnCodes error -match glob -result {the start transient moves the tone by * dB, more than 0.05 dB, between * and inf s (best 1e-07 s of *}

test tone-decay-fast {a decay faster than the range that moves the tone fails at its short edge} -body {
    lassign [sampled 0.07 30 4e6 40e-9 120e-9 0.3 0.0 0.05 0.1e-9] times values
    measure::tone_decay $times $values 4e6 1e-9 100e-9
} -returnCodes error -match glob -result {the start transient moves the tone by * dB, more than 0.05 dB, between * and 0 s (best 1e-09 s of *}

# TONE ON A DECAY, OVER LO PERIODS

test receive-fit-known {one decay under an LO ripple gives the tone, the decay and its time constant} -body {
    set fit [receive_fit [receive_trace 0.056 30 {0.02 20e-9}]]
    set first [expr {0.02 * exp(-0.5 / 5.25e9 / 20e-9)}]
    list [near [error_db $fit 0.056] 0.0 1e-3] [near [dict get $fit phase_deg] 30 0.01] \
        [near [dict get $fit tau] 20e-9 0.2e-9] [near [dict get $fit decay] $first 2e-4] \
        [near [dict get $fit offset] 0.3 1e-4] [near [dict get $fit spread_db] 0.0 1e-3]
} -result {1 1 1 1 1 1}

test receive-fit-signs {a falling decay and a lagging tone keep their signs} -body {
    set fit [receive_fit [receive_trace 0.04 -60 {-0.01 12e-9}]]
    list [near [error_db $fit 0.04] 0.0 1e-3] [near [dict get $fit phase_deg] -60 0.01] \
        [near [dict get $fit tau] 12e-9 0.12e-9] [expr {[dict get $fit decay] < -0.0095}]
} -result {1 1 1 1}

test receive-fit-drift {a slow drift is taken at the long edge, without error, and leaves the tone} -body {
    set fit [receive_fit [receive_trace 0.056 30 {} 0.002]]
    list [near [error_db $fit 0.056] 0.0 0.005] [near [dict get $fit phase_deg] 30 0.01] \
        [near [dict get $fit tau] 5e-6 1e-12] [expr {[dict get $fit spread_db] <= 0.05}]
} -result {1 1 1 1}

test receive-fit-unplaced {a decay too fast to place and too small to move the tone is no error} -body {
    set fit [receive_fit [receive_trace 0.056 30 {0.001 0.3e-9}]]
    list [near [error_db $fit 0.056] 0.0 0.005] [near [dict get $fit phase_deg] 30 0.01] \
        [near [dict get $fit tau] 2e-9 1e-15] [expr {[dict get $fit spread_db] <= 0.05}]
} -result {1 1 1 1}

test receive-fit-edge-moves {a decay too fast to place that moves the tone by more than 0.05 dB fails} -body {
    receive_fit [receive_trace 0.056 30 {0.1 0.3e-9}]
} -returnCodes error -match glob -result {the start transient moves the tone by * dB, more than 0.05 dB, between * and 0 s (best 2e-09 s of 2e-09 to 5e-06 s)}

# A second decay of 5% of the first is fitted at one compromise time constant,
# and the tone must then stay within 0.05 dB.
test receive-fit-two-decays {a tone under two decays is recovered within 0.05 dB} -body {
    set fit [receive_fit [receive_trace 0.056 30 {0.02 15e-9 0.001 60e-9}]]
    list [near [error_db $fit 0.056] 0.0 0.05] [near [dict get $fit phase_deg] 30 0.5] \
        [expr {[dict get $fit spread_db] <= 0.05}]
} -result {1 1 1}

test receive-fit-spread-limit {an allowed spread that is not a positive number fails} -body {
    lassign [sampled 0.07 30 4e6 40e-9 120e-9] times values
    measure::tone_decay $times $values 4e6 1e-9 100e-9 {} 0
} -returnCodes error -result {the tone's allowed spread must be a positive number of dB, not '0'}

test tone-decay-short {too few samples fail} -body {
    measure::tone_decay {0 1 2 3 4 5 6 7 8 9} {0 1 0 1 0 1 0 1 0 1} 4e6 1e-9 100e-9
} -returnCodes error -match glob -result {*sixteen or more samples*}

test tone-decay-garbled {a value that is not a number fails} -body {
    lassign [sampled 0.07 30 4e6 40e-9 120e-9] times values
    measure::tone_decay $times [lreplace $values 5 5 nan] 4e6 1e-9 100e-9
} -returnCodes error -match glob -result {*needs numbers, not * and 'nan'}

test tone-decay-range {an empty range of time constants fails} -body {
    lassign [sampled 0.07 30 4e6 40e-9 120e-9] times values
    measure::tone_decay $times $values 4e6 0 100e-9
} -returnCodes error -match glob -result {*range of a factor 2 or more*}

test tone-decay-singular {samples all at one instant give no fit} -body {
    measure::tone_decay [lrepeat 20 1e-7] [lrepeat 20 0.5] 4e6 1e-9 100e-9
} -returnCodes error -match glob -result {*singular*}

test period-means-ramp {a ramp under a ripple of one period averages to the ramp at each centre} -body {
    lassign [sampled 0.002 0 5e9 0 2.1e-9 0.3 1e8] times values
    lassign [measure::period_means $times $values 0.2e-9 0] centres means
    set checks [list [near [lindex $centres 0] 0.1e-9 1e-15] [near [lindex $centres end] 1.9e-9 1e-15]]
    foreach centre $centres mean $means {
        lappend checks [near $mean [expr {0.3 + 1e8 * $centre}] 2e-5]
    }
    lsort -unique $checks
} -result 1

test period-means-count {ten whole periods of 0.2 ns fit in 2.1 ns} -body {
    lassign [sampled 0.002 0 5e9 0 2.1e-9 0.3 1e8] times values
    llength [lindex [measure::period_means $times $values 0.2e-9 0] 0]
} -result 10

test crossing-edges {rising and falling crossings are told apart and interpolated} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [measure::crossing $times $values 0.25 rise] [measure::crossing $times $values 0.25 fall] \
        [measure::last_crossing $times $values 0.25 rise]
} -result {0.25 1.75 2.25}

test crossing-none {a level never reached fails} -body {
    measure::crossing {0 1 2} {0 0.1 0.2} 0.5 rise
} -returnCodes error -match glob -result {*never makes a rise crossing*}

# RECEIVE

test receive-quadrature {Q leading I by 90 degrees reads +90, and the lower gain is taken} -body {
    lassign [sampled 0.0707 10 4e6 0 400e-9] times vi
    lassign [sampled 0.1 100 4e6 0 400e-9] - vq
    set figures [measure::receive [dict create time $times vi $vi vq $vq] 4e6 3.162e-3 150e-9]
    list [near [dict get $figures gain_db] [expr {20 * log10(0.0707 / 3.162e-3)}] 1e-4] \
        [near [dict get $figures quadrature_deg] 90 1e-3]
} -result {1 1}

test receive-swapped {swapped channels read -90 degrees, and the lower gain is still taken} -body {
    lassign [sampled 0.1 10 4e6 0 400e-9] times vi
    lassign [sampled 0.0707 -80 4e6 0 400e-9] - vq
    set figures [measure::receive [dict create time $times vi $vi vq $vq] 4e6 3.162e-3 150e-9]
    list [near [dict get $figures gain_db] [expr {20 * log10(0.0707 / 3.162e-3)}] 1e-4] \
        [near [dict get $figures quadrature_deg] -90 1e-3]
} -result {1 1}

test receive-decay {each channel's tone is read under its own kick, from the start of the window} -body {
    lassign [sampled 0.0707 10 4e6 40e-9 120e-9 0.0 0.0 0.05 20e-9] times vi
    lassign [sampled 0.1 100 4e6 40e-9 120e-9 0.0 0.0 -0.03 15e-9] - vq
    set figures [measure::receive [dict create time $times vi $vi vq $vq] 4e6 3.162e-3 40e-9 $measure::start_transient]
    list [near [dict get $figures gain_db] [expr {20 * log10(0.0707 / 3.162e-3)}] 1e-3] \
        [near [dict get $figures gain_i_db] [expr {20 * log10(0.0707 / 3.162e-3)}] 1e-3] \
        [near [dict get $figures gain_q_db] [expr {20 * log10(0.1 / 3.162e-3)}] 1e-3] \
        [near [dict get $figures quadrature_deg] 90 1e-2] \
        [near [dict get $figures tau_i_ns] 20 0.2] [near [dict get $figures tau_q_ns] 15 0.15]
} -result {1 1 1 1 1 1}

test receive-decay-swapped {swapped channels under their kicks read -90 degrees and the lower gain} -body {
    lassign [sampled 0.1 10 4e6 40e-9 120e-9 0.0 0.0 -0.03 15e-9] times vi
    lassign [sampled 0.0707 -80 4e6 40e-9 120e-9 0.0 0.0 0.05 20e-9] - vq
    set figures [measure::receive [dict create time $times vi $vi vq $vq] 4e6 3.162e-3 40e-9 $measure::start_transient]
    list [near [dict get $figures gain_db] [expr {20 * log10(0.0707 / 3.162e-3)}] 1e-3] \
        [near [dict get $figures quadrature_deg] -90 1e-2]
} -result {1 1}

test receive-lo-orders {unequal gains under LO ripple give the lower gain and keep the quadrature sign, in both orders} -body {
    lassign [receive_trace 0.056 10 {0.02 20e-9}] times lower
    lassign [receive_trace 0.07 100 {-0.01 14e-9}] - higher
    lassign [receive_trace 0.07 -80 {-0.01 14e-9}] - lagging
    set low [expr {20 * log10(0.056 / 3.162e-3)}]
    set high [expr {20 * log10(0.07 / 3.162e-3)}]
    set first [measure::receive [dict create time $times vi $lower vq $higher] 4e6 3.162e-3 20e-9 $measure::start_transient]
    set second [measure::receive [dict create time $times vi $higher vq $lower] 4e6 3.162e-3 20e-9 $measure::start_transient]
    set third [measure::receive [dict create time $times vi $lagging vq $lower] 4e6 3.162e-3 20e-9 $measure::start_transient]
    list [near [dict get $first gain_db] $low 1e-3] [near [dict get $first gain_i_db] $low 1e-3] \
        [near [dict get $first gain_q_db] $high 1e-3] [near [dict get $first quadrature_deg] 90 0.01] \
        [near [dict get $second gain_db] $low 1e-3] [near [dict get $second gain_i_db] $high 1e-3] \
        [near [dict get $second gain_q_db] $low 1e-3] [near [dict get $second quadrature_deg] -90 0.01] \
        [near [dict get $third quadrature_deg] 90 0.01]
} -result {1 1 1 1 1 1 1 1 1}

test receive-fit-channel {a channel whose fit fails is named} -body {
    lassign [receive_trace 0.056 10 {0.02 20e-9}] times good
    lassign [receive_trace 0.056 100 {0.1 0.3e-9}] - bad
    measure::receive [dict create time $times vi $good vq $bad] 4e6 3.162e-3 20e-9 $measure::start_transient
} -returnCodes error -match glob -result {channel vq: the start transient moves the tone by *}

test receive-post-garbled {the receive reading fails on a receive.dat with a garbled value} -body {
    measure::receive_post [file join $cases receive_garbled]
} -returnCodes error -match glob -result {*receive.dat row 3 has '-nan' where a number belongs}

test receive-post-missing {the receive reading fails where the run wrote no receive.dat} -body {
    measure::receive_post [file join $cases no_such_run]
} -returnCodes error -match glob -result {no table at *no_such_run/receive.dat}

test receive-fit-missing {a receive fit without its LO frequency fails} -body {
    lassign [sampled 0.0707 10 4e6 40e-9 120e-9] times vi
    measure::receive [dict create time $times vi $vi vq $vi] 4e6 3.162e-3 40e-9 {shortest 4e-9 longest 120e-9 harmonics 3}
} -returnCodes error -result {the receive fit has no lo}

test receive-plain {an empty fit takes the plain tone fit} -body {
    lassign [sampled 0.0707 10 4e6 40e-9 120e-9 0.0 0.0 0.05 20e-9] times vi
    set figures [measure::receive [dict create time $times vi $vi vq $vi] 4e6 3.162e-3 40e-9 {}]
    list [expr {abs([dict get $figures gain_i_db] - 20 * log10(0.0707 / 3.162e-3)) > 0.5}] \
        [dict exists $figures tau_i_ns]
} -result {1 0}

# NOISE FIGURE

test noise-figure-3db {twice the source's noise at 290 K reads 3.01 dB} -body {
    set density [expr {sqrt(2 * 4 * 1.380649e-23 * 290 * 50)}]
    near [measure::noise_figure $density 50 16.85] 3.0103 1e-3
} -result 1

test noise-figure-hot {at 105 C the source's own share is counted at 378 K} -body {
    set density [expr {sqrt(4 * 1.380649e-23 * 50 * (378.15 + 290))}]
    near [measure::noise_figure $density 50 105] 3.0103 1e-3
} -result 1

test noise-figure-garbled {a density that is not a number fails} -body {
    measure::noise_figure nan 50 27
} -returnCodes error -match glob -result {*positive density*}

test noise-figure-low {a density below the source's own fails} -body {
    measure::noise_figure 1e-10 50 27
} -returnCodes error -match glob -result {*below the source's own*}

# S11

test s11-worst-both-orders {the worst S11 in the band is taken, whichever comes first} -body {
    # port voltage (1 + S11) / 2 for S11 = -20 dB and -8 dB, and -3 dB out of band
    set good [expr {(1 + 0.1) / 2}]
    set bad [expr {(1 + pow(10, -8 / 20.0)) / 2}]
    set outside [expr {(1 + pow(10, -3 / 20.0)) / 2}]
    list [near [measure::worst_s11 {5.1e9 5.2e9 5.3e9} [list $outside $good $bad] {0 0 0} 5.15e9 5.35e9] -8 1e-6] \
        [near [measure::worst_s11 {5.2e9 5.3e9 5.4e9} [list $bad $good $outside] {0 0 0} 5.15e9 5.35e9] -8 1e-6]
} -result {1 1}

test s11-empty-band {no point in the band fails} -body {
    measure::worst_s11 {1e9 2e9} {0.5 0.5} {0 0} 5.15e9 5.35e9
} -returnCodes error -match glob -result {no frequency lies between*}

# I/Q

proc ideal_iq {} {
    set period [expr {1 / 5.25e9}]
    set responses [dict create 0 {1.0 0.0} 180 {-1.0 0.0} 90 {1.0 0.0} 270 {-1.0 0.0}]
    set centres [dict create]
    set widths [dict create]
    foreach phase {0 90 180 270} {
        dict set centres $phase [expr {$phase / 360.0 * $period}]
        dict set widths $phase [expr {$period / 4}]
    }
    return [list $responses $centres $widths $period]
}

test iq-ideal {matched paths and exact quarter-period pulses give no error} -body {
    lassign [ideal_iq] responses centres widths period
    set figures [measure::iq_error $responses $centres $widths $period]
    list [near [dict get $figures gain_error_db] 0 1e-9] [near [dict get $figures phase_error_deg] 0 1e-9]
} -result {1 1}

test iq-skew {Q pulses 1 ps late give 1.89 degrees} -body {
    lassign [ideal_iq] responses centres widths period
    dict set centres 90 [expr {[dict get $centres 90] + 1e-12}]
    dict set centres 270 [expr {[dict get $centres 270] + 1e-12}]
    near [dict get [measure::iq_error $responses $centres $widths $period] phase_error_deg] 1.89 1e-6
} -result 1

# Q response turned by baseband degrees, Q pulses moved late by skew degrees.
proc skewed_iq {baseband skew} {
    lassign [ideal_iq] responses centres widths period
    set angle [expr {$baseband * acos(-1) / 180}]
    dict set responses 90 [list [expr {cos($angle)}] [expr {sin($angle)}]]
    dict set responses 270 [list [expr {-cos($angle)}] [expr {-sin($angle)}]]
    foreach phase {90 270} {
        dict set centres $phase [expr {[dict get $centres $phase] + $skew / 360.0 * $period}]
    }
    measure::iq_error $responses $centres $widths $period
}

test iq-sideband {a baseband Q lag adds to an equal advance from late Q pulses} -body {
    lassign [ideal_iq] responses centres widths period
    set lag [expr {-1.89 * acos(-1) / 180}]
    dict set responses 90 [list [expr {cos($lag)}] [expr {sin($lag)}]]
    dict set responses 270 [list [expr {-cos($lag)}] [expr {-sin($lag)}]]
    dict set centres 90 [expr {[dict get $centres 90] + 1e-12}]
    dict set centres 270 [expr {[dict get $centres 270] + 1e-12}]
    near [dict get [measure::iq_error $responses $centres $widths $period] phase_error_deg] 3.78 1e-6
} -result 1

test iq-sideband-signs {every sign of baseband phase and skew gives |b| + |s|, either one larger} -body {
    set results {}
    foreach {baseband skew expected} {
        0.4 1.3 1.7   0.4 -1.3 1.7   -0.4 1.3 1.7   -0.4 -1.3 1.7
        1.1 0.25 1.35   1.1 -0.25 1.35   -1.1 0.25 1.35   -1.1 -0.25 1.35
    } {
        set figures [skewed_iq $baseband $skew]
        lappend results [expr {[near [dict get $figures phase_error_deg] $expected 1e-9] \
            && [near [dict get $figures baseband_phase_deg] $baseband 1e-9] \
            && [near [dict get $figures skew_deg] $skew 1e-9]}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test iq-gain-both-orders {a 0.1 dB gain step reads 0.1 dB whichever channel is larger} -body {
    lassign [ideal_iq] responses centres widths period
    set up [expr {pow(10, 0.1 / 20)}]
    set high_q [dict replace $responses 90 [list $up 0.0] 270 [list -$up 0.0]]
    set high_i [dict replace $responses 0 [list $up 0.0] 180 [list -$up 0.0]]
    list [near [dict get [measure::iq_error $high_q $centres $widths $period] gain_error_db] 0.1 1e-9] \
        [near [dict get [measure::iq_error $high_i $centres $widths $period] gain_error_db] 0.1 1e-9]
} -result {1 1}

test iq-width {wider Q pulses count as Q gain} -body {
    lassign [ideal_iq] responses centres widths period
    dict set widths 90 [expr {$period * 0.27}]
    dict set widths 270 [expr {$period * 0.27}]
    set expected [expr {20 * log10(sin(acos(-1) * 0.27) / sin(acos(-1) * 0.25))}]
    near [dict get [measure::iq_error $responses $centres $widths $period] lo_gain_db] $expected 1e-9
} -result 1

test iq-missing {a missing phase fails} -body {
    lassign [ideal_iq] responses centres widths period
    measure::iq_error [dict remove $responses 270] $centres $widths $period
} -returnCodes error -match glob -result {*responses for the 270 degree phase}

# SETTLING AND WAKE-UP

# EN falls at 20 ns and rises at 200 ns, READY rises at ready, each output settles exponentially after release.
proc wake_table {ready release {clamp_before 1.2} {settle_tau 50e-9}} {
    set table [dict create]
    foreach name {time en ready clamp bias_en out_ip out_in out_qp out_qn} {
        dict set table $name {}
    }
    for {set step 0} {$step <= 1400} {incr step} {
        set time [expr {$step * 1e-9}]
        set decay [expr {$time < $release ? 1.0 : exp(-($time - $release) / $settle_tau)}]
        dict lappend table time $time
        dict lappend table en [expr {($time < 20e-9 || $time >= 200e-9) ? 1.2 : 0.0}]
        dict lappend table ready [expr {$time >= $ready ? 1.2 : 0.0}]
        dict lappend table clamp [expr {$time < 200e-9 ? $clamp_before : 0.0}]
        dict lappend table bias_en [expr {$time >= 250e-9 ? 1.2 : 0.0}]
        dict lappend table out_ip [expr {0.30 + 0.2 * $decay}]
        dict lappend table out_in [expr {0.29 - 0.2 * $decay}]
        dict lappend table out_qp [expr {0.30 + 0.1 * $decay}]
        dict lappend table out_qn [expr {0.30}]
    }
    return $table
}

test settled-worst-trace {the slower trace sets the settling time, in either order} -body {
    set times {0 1 2 3 4 5 6 7 8 9}
    set fast {1 0 0 0 0 0 0 0 0 0}
    set slow {1 1 1 1 0 0 0 0 0 0}
    list [lindex [measure::settled $times [list $fast $slow] 0.1 6] 0] \
        [lindex [measure::settled $times [list $slow $fast] 0.1 6] 0]
} -result {4 4}

test settled-unsettled {a trace outside its band at the end fails} -body {
    measure::settled {0 1 2 3 4} {{0 0 0 0 1}} 0.1 2
} -returnCodes error -match glob -result {*outside its band at the end*}

test wakeup-ready-late {READY after settling gives the READY time and a positive margin} -body {
    set figures [measure::wakeup [wake_table 1000e-9 400e-9] 1.2 5e-3 100e-9]
    # 0.2 V decays below 5 mV after 50 ns * ln(40) = 184.4 ns
    list [near [dict get $figures time_us] 0.8 1e-3] [near [dict get $figures settle_us] 0.3844 2e-3] \
        [expr {[dict get $figures ready_margin_ns] > 0}] [near [dict get $figures vout_dc_i_mv] 10 1e-3]
} -result {1 1 1 1}

test wakeup-ready-early {READY before settling gives the settling time and a negative margin} -body {
    set figures [measure::wakeup [wake_table 500e-9 400e-9] 1.2 5e-3 100e-9]
    # The final value from 500 ns on still holds 1.5 mV of the 50 ns tail, so
    # out_ip is within 5 mV of it once 0.2 V exp(-t / 50 ns) is under 6.5 mV,
    # 171.3 ns after release, and the first sample after that is at 572 ns.
    list [near [dict get $figures time_us] 0.372 1.5e-3] [near [dict get $figures ready_margin_ns] -72 1.5]
} -result {1 1}

test wakeup-window {a run that ends less than the window after READY fails} -body {
    measure::wakeup [wake_table 1350e-9 400e-9] 1.2 5e-3 100e-9
} -returnCodes error -match glob -result {the run ends 50.5 ns after READY, short of the 100.0 ns*}

test drift-step {a step after 1.2 us shows as drift, with its sign} -body {
    set table [wake_table 1000e-9 400e-9]
    # stretch the run to 2 us with the last levels held, then move out_qp by 2 mV at 1.5 us
    foreach name [dict keys $table] {
        set column [dict get $table $name]
        for {set step 1401} {$step <= 2000} {incr step} {
            lappend column [expr {$name eq "time" ? $step * 1e-9 : [lindex $column end]}]
        }
        dict set table $name $column
    }
    dict set table out_qp [lmap time [dict get $table time] value [dict get $table out_qp] {
        expr {$time > 1.5e-6 ? $value + 0.002 : $value}
    }]
    dict set table out_in [lmap time [dict get $table time] value [dict get $table out_in] {
        expr {$time > 1.5e-6 ? $value + 0.001 : $value}
    }]
    set figures [measure::drift $table 1.2 1.2e-6 250e-9]
    list [near [dict get $figures drift_q_mv] 2.0 0.01] [near [dict get $figures drift_i_mv] -1.0 0.01]
} -result {1 1}

test drift-short {a run that ends before the early window fails} -body {
    measure::drift [wake_table 1000e-9 400e-9] 1.2 1.2e-6 250e-9
} -returnCodes error -match glob -result {*too short to show drift}

test wakeup-not-reset {CLAMP low before EN rises voids the run} -body {
    measure::wakeup [wake_table 1000e-9 400e-9 0.0] 1.2 5e-3 100e-9
} -returnCodes error -match glob -result {clamp is at 0.0 V in power-down*}

test reset-levels {BIAS_EN high in power-down voids the run} -body {
    measure::check_reset 1.2 0.6 1.2
} -returnCodes error -match glob -result {bias_en is at 0.6 V in power-down*}

test awake-low {READY low before EN falls voids the power-down run} -body {
    measure::check_awake 0.1 1.32
} -returnCodes error -match glob -result {ready is at 0.1 V before EN falls*}

test awake-high {READY at the rail passes} -body {
    measure::check_awake 1.31 1.32
} -result {}

test vcm-inside {VCM 5 mV under VDD/4 passes} -body {
    measure::check_vcm 0.325 1.32 0.02
} -result {}

test vcm-above {VCM just over the band above VDD/4 voids the run} -body {
    measure::check_vcm 0.3505 1.32 0.02
} -returnCodes error -match glob -result {vcm is at 0.3505 V in power-down, +20.5 mV from VDD/4}

test vcm-below {VCM just over the band below VDD/4 voids the run} -body {
    measure::check_vcm 0.3095 1.32 0.02
} -returnCodes error -match glob -result {vcm is at 0.3095 V in power-down, -20.5 mV from VDD/4}

test vcm-missing {no VCM reading voids the run} -body {
    measure::check_vcm {} 1.32 0.02
} -returnCodes error -match glob -result {no VCM reading*}

test vcm-not-in-levels {a levels file without VCM voids the run} -body {
    measure::value [dict create clamp 1.32 bias_en 0.0] vcm
} -returnCodes error -match glob -result {no value vcm*}

# Levels of a power-down run, each supply's two half-window means in uA. Each
# state (high, low, clock) is {vdd vddlo}, with an optional step of VDDLO
# across the window.
proc standby {high low clock} {
    set values [dict create]
    foreach state {high low clock} reading [list $high $low $clock] {
        lassign $reading vdd vddlo step
        if {$step eq ""} {
            set step 0.0
        }
        dict set values ${state}_vdd_first_ua $vdd
        dict set values ${state}_vdd_second_ua $vdd
        dict set values ${state}_vddlo_first_ua [expr {$vddlo - $step / 2.0}]
        dict set values ${state}_vddlo_second_ua [expr {$vddlo + $step / 2.0}]
    }
    return $values
}

test standby-low-worse {pins low leaking more sets the figure, with each supply apart} -body {
    set figures [measure::powerdown [standby {3.2 0.8} {3.1 1.2} {3.0 1.1}] 0.01]
    list [near [dict get $figures idd_ua] 4.3 1e-9] [near [dict get $figures idd_high_ua] 4.0 1e-9] \
        [near [dict get $figures idd_low_ua] 4.3 1e-9] [near [dict get $figures idd_high_vddlo_ua] 0.8 1e-9] \
        [near [dict get $figures idd_low_vdd_ua] 3.1 1e-9] [near [dict get $figures idd_low_vddlo_ua] 1.2 1e-9] \
        [near [dict get $figures idd_clock_ua] 4.1 1e-9]
} -result {1 1 1 1 1 1 1}

test standby-high-worse {pins high leaking more sets the figure} -body {
    set figures [measure::powerdown [standby {3.1 1.2} {3.2 0.8} {3.0 1.1}] 0.01]
    list [near [dict get $figures idd_ua] 4.3 1e-9] [near [dict get $figures idd_high_ua] 4.3 1e-9] \
        [near [dict get $figures idd_high_vdd_ua] 3.1 1e-9]
} -result {1 1 1}

test standby-clock-worse {a running clock drawing the most sets the figure, whichever LO state is next} -body {
    set first [measure::powerdown [standby {3.1 1.2} {3.2 0.8} {22.0 0.7}] 0.01]
    set second [measure::powerdown [standby {3.2 0.8} {3.1 1.2} {22.0 0.7}] 0.01]
    list [near [dict get $first idd_ua] 22.7 1e-9] [near [dict get $second idd_ua] 22.7 1e-9] \
        [near [dict get $first idd_clock_vdd_ua] 22.0 1e-9] [near [dict get $first idd_clock_vddlo_ua] 0.7 1e-9] \
        [near [dict get $second idd_low_ua] 4.3 1e-9]
} -result {1 1 1 1 1}

test standby-halves {each state is the mean of its two halves} -body {
    set figures [measure::powerdown [standby {3.0 1.0 0.02} {3.0 1.0 -0.03} {3.0 1.0 0.03}] 0.01]
    list [near [dict get $figures idd_high_ua] 4.0 1e-9] [near [dict get $figures idd_low_vddlo_ua] 1.0 1e-9] \
        [near [dict get $figures idd_clock_ua] 4.0 1e-9]
} -result {1 1 1}

test standby-unsettled {a window whose halves differ by 2% voids the run} -body {
    measure::powerdown [standby {3.0 1.0 0.08} {3.0 1.0} {3.0 1.0}] 0.01
} -returnCodes error -match glob -result {With the LO pins high the current moves from 3.9600 to 4.0400 uA*}

test standby-falling {a falling current is as unsettled as a rising one} -body {
    measure::powerdown [standby {3.0 1.0} {3.0 1.0 -0.08} {3.0 1.0}] 0.01
} -returnCodes error -match glob -result {With the LO pins low the current moves from 4.0400 to 3.9600 uA*}

test standby-clock-unsettled {a clock window whose halves differ by 2% voids the run} -body {
    measure::powerdown [standby {3.0 1.0} {3.0 1.0} {3.0 1.0 0.08}] 0.01
} -returnCodes error -match glob -result {With the clock running the current moves from 3.9600 to 4.0400 uA*}

test standby-negative {a supply that takes current back voids the run} -body {
    measure::powerdown [standby {3.0 1.0} {-3.0 1.0} {3.0 1.0}] 0.01
} -returnCodes error -match glob -result {the supplies deliver -2 uA with the LO pins low*}

test standby-missing {a state without its VDDLO reading voids the run} -body {
    measure::powerdown [dict remove [standby {3.0 1.0} {3.0 1.0} {3.0 1.0}] low_vddlo_second_ua] 0.01
} -returnCodes error -match glob -result {no value low_vddlo_second_ua*}

test standby-no-clock {a run without the clock state voids the run} -body {
    measure::powerdown [dict remove [standby {3.0 1.0} {3.0 1.0} {3.0 1.0}] clock_vdd_first_ua] 0.01
} -returnCodes error -match glob -result {no value clock_vdd_first_ua*}

# TWO TONES

test period-means-ramp {means over whole periods of a ramp with a ripple are the ramp at each centre} -body {
    set period 2e-10
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= 1.05e-9} {
        lappend times $time
        lappend values [expr {0.5 + 1e8 * $time + 0.01 * sin(2 * acos(-1) * $time / $period + 0.7)}]
        set time [expr {$time + [lindex {3e-12 7e-12 5e-12} [expr {$index % 3}]]}]
        incr index
    }
    lassign [measure::period_means $times $values $period 0.1e-9] centres means
    list [llength $means] [near [lindex $centres 0] 0.2e-9 1e-21] [near [lindex $means 0] 0.52 1e-5] \
        [near [lindex $means end] 0.58 1e-5]
} -result {4 1 1 1}

test period-means-backwards {a time that goes backwards fails} -body {
    measure::period_means {0 1e-10 0.5e-10 3e-10 4e-10} {0 0 0 0 0} 2e-10 0
} -returnCodes error -result {the time goes backwards at sample 2}

test period-means-late {a window that starts after the trace ends fails} -body {
    measure::period_means {0 1e-8 2e-8 4e-8} {0 0 0 0} 2e-10 150e-9
} -returnCodes error -result {the trace ends at 40 ns, before the window starts at 150 ns}

test period-means-short {a trace shorter than one period after the start fails} -body {
    measure::period_means {0 1e-10 2e-10} {0 0 0} 2e-10 0.1e-10
} -returnCodes error -match glob -result {*less than one period}

# Outputs of a two-tone run: both fundamentals at 0.1 V, each trace's own IM3
# products {lower upper}, sum products, an LO ripple with its second harmonic
# and a decaying start kick, on a grid of uneven steps near 5 ps.
proc two_tone_traces {sides} {
    set pi [expr {acos(-1)}]
    set table [dict create time {}]
    foreach name [dict keys $sides] {
        dict set table $name {}
    }
    set time 0.0
    set index 0
    while {$time <= 1.15e-6} {
        dict lappend table time $time
        set angle [expr {2 * $pi * $time}]
        set common [expr {3e-3 * cos($angle * 5.25e9 + 0.4) + 1e-3 * cos($angle * 10.5e9 - 1.1) \
            + 0.04 * exp(-$time / 12e-9) * cos($angle * 30e6) \
            + 0.1 * cos($angle * 4e6 + 0.2) + 0.1 * cos($angle * 4.5e6 - 0.5) \
            + 2e-4 * cos($angle * 12e6 + 0.3) + 3e-4 * cos($angle * 12.5e6 - 0.7) \
            + 3e-4 * cos($angle * 13e6 + 1.9) + 2e-4 * cos($angle * 13.5e6)}]
        dict for {name products} $sides {
            lassign $products lower upper
            dict lappend table $name [expr {$common + $lower * cos($angle * 3.5e6 + 2.1) + $upper * cos($angle * 5e6 - 0.9)}]
        }
        set time [expr {$time + [lindex {3e-12 8e-12 5e-12 7e-12 2e-12} [expr {$index % 5}]]}]
        incr index
    }
    return $table
}

# Trace a has its IM3 worse below the tones, trace b above them.
set two_tone_table [two_tone_traces {a {1e-3 0.5e-3} b {0.5e-3 1.2e-3}}]
set minus_40 [expr {sqrt(8 * 50 * 1e-7) / 2}]

# Each pairing is fitted once, because a fit takes seconds.
proc two_tone_run {vi vq} {
    if {![info exists ::two_tone_runs($vi,$vq)]} {
        set table [dict create time [dict get $::two_tone_table time] \
            vi [dict get $::two_tone_table $vi] vq [dict get $::two_tone_table $vq]]
        set ::two_tone_runs($vi,$vq) [measure::two_tone $table 4e6 4.5e6 $::minus_40 [expr {1 / 5.25e9}] 150e-9 900e-9]
    }
    return $::two_tone_runs($vi,$vq)
}

test two-tone-known {each side's IIP3 comes back through the ripple, the kick and the sum products} -body {
    set figures [two_tone_run a b]
    set results {}
    foreach {name expected} {
        tone_dbm -40 iip3_i_low_dbm -20 iip3_i_high_dbm -16.9897 iip3_q_low_dbm -16.9897 iip3_q_high_dbm -20.7918
        im3_i_low_dbc -40 im3_q_high_dbc -38.4164
    } {
        lappend results [near [dict get $figures $name] $expected 0.005]
    }
    lappend results [near [dict get $figures fund_i_high_v] 0.1 1e-4] [near [dict get $figures im3_q_high_v] 1.2e-3 2e-6]
} -result {1 1 1 1 1 1 1 1 1}

test two-tone-worst-both-orders {the lowest IIP3 is taken, from either channel} -body {
    list [near [dict get [two_tone_run a b] iip3_dbm] -20.7918 0.005] \
        [near [dict get [two_tone_run b a] iip3_dbm] -20.7918 0.005] \
        [near [dict get [two_tone_run a a] iip3_dbm] -20 0.005]
} -result {1 1 1}

test two-tone-window {a fit window shorter than the tones need fails} -body {
    measure::two_tone [dict create time [dict get $two_tone_table time] vi [dict get $two_tone_table a] \
        vq [dict get $two_tone_table b]] 4e6 4.5e6 $minus_40 [expr {1 / 5.25e9}] 400e-9 900e-9
} -returnCodes error -match glob -result {the fit window covers 749.9 ns, short of the 900.0 ns*}

test two-tone-no-channel {a run without its Q output fails} -body {
    measure::two_tone [dict create time [dict get $two_tone_table time] vi [dict get $two_tone_table a]] \
        4e6 4.5e6 $minus_40 [expr {1 / 5.25e9}] 150e-9 900e-9
} -returnCodes error -match glob -result {the table has no column vq*}

test intercept-known {IM3 40 dB under the tone at -40 dBm is an IIP3 of -20 dBm} -body {
    measure::intercept -40 0.1 0.001
} -result -20.0

test intercept-no-product {a product of zero fails} -body {
    measure::intercept -40 0.1 0.0
} -returnCodes error -match glob -result {*above zero}

proc two_tone_post {folder} {
    set ::env(SIGNOFF_DIR) [file join $::cases $folder]
    try {
        measure::post two_tone
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
}

test two-tone-post-short {a 40 ns run fails in the post} -body {
    two_tone_post two_tone_short
} -returnCodes error -match glob -result {the fit window covers 29.9 ns, short of the 900.0 ns*}

test two-tone-post-level {a deck whose EMF and tone_dbm disagree fails} -body {
    two_tone_post two_tone_level
} -returnCodes error -result {the deck's EMF of 0.00632456 V gives -40.00 dBm a tone, not its tone_dbm of -34.00}

test two-tone-post-no-data {a run that wrote no outputs fails} -body {
    two_tone_post two_tone_no_data
} -returnCodes error -match glob -result {no table at *two_tone.dat}

test two-tone-post-garbled {a settings line with a unit fails} -body {
    two_tone_post two_tone_garbled
} -returnCodes error -match glob -result {*not a name and a number: emf 6.32456 mV}


# GATE ON-TIME

# A sine sampled at uneven steps lies above 0.5 of its peak for a third of
# each period.
proc gate_trace {period from to {level 0.5} {phase 0.0}} {
    set times {}
    set values {}
    set time $from
    set index 0
    while {$time < $to} {
        lappend times $time
        lappend values [expr {sin(2 * acos(-1) * $time / $period + $phase) - $level}]
        set time [expr {$time + [lindex {0.9e-12 2.3e-12 1.7e-12} [expr {$index % 3}]]}]
        incr index
    }
    lappend times $to
    lappend values [expr {sin(2 * acos(-1) * $to / $period + $phase) - $level}]
    list $times $values
}

test time-above-sine {a sine lies above half its peak for a third of every period} -body {
    lassign [gate_trace 200e-12 0 1e-9] times values
    near [measure::time_above $times $values 0 1e-9] [expr {1e-9 / 3}] 0.2e-12
} -result 1

test time-above-below {the time below is not counted} -body {
    lassign [gate_trace 200e-12 0 1e-9 -0.5] times values
    near [measure::time_above $times $values 0 1e-9] [expr {2e-9 / 3}] 0.2e-12
} -result 1

test time-above-window {a window that cuts a pulse counts only its own part} -body {
    lassign [gate_trace 200e-12 0 1e-9] times values
    near [measure::time_above $times $values 50e-12 100e-12] [expr {5 * 200e-12 / 12 - 50e-12}] 0.2e-12
} -result 1

test time-above-outside {a window outside the trace fails} -body {
    lassign [gate_trace 200e-12 0 1e-9] times values
    measure::time_above $times $values 0.5e-9 2e-9
} -returnCodes error -match glob -result {the window * does not lie inside the trace}

test time-above-mismatch {times and values of different length fail} -body {
    measure::time_above {0 1e-12 2e-12} {1 1} 0 2e-12
} -returnCodes error -match glob -result {*two or more samples*}

proc gate_table {levels} {
    set table [dict create]
    foreach phase {0 90 180 270} level $levels {
        lassign [gate_trace 200e-12 0 4e-9 $level [expr {$phase * acos(-1) / 180}]] times values
        dict set table time $times
        dict set table over$phase $values
    }
    return $table
}

test gate-on-shortest {the shortest of four gates is taken, wherever it stands} -body {
    set thirds [expr {200e-12 / 3}]
    list [near [measure::gate_on [gate_table {0.5 0.6 0.5 0.5}] 200e-12 20] [expr {200e-12 * (0.5 - asin(0.6) / acos(-1))}] 0.1e-12] \
        [near [measure::gate_on [gate_table {0.6 0.5 0.5 0.5}] 200e-12 20] [expr {200e-12 * (0.5 - asin(0.6) / acos(-1))}] 0.1e-12] \
        [near [measure::gate_on [gate_table {0.5 0.5 0.5 0.5}] 200e-12 20] $thirds 0.1e-12]
} -result {1 1 1}

test gate-on-missing {a table without one of the gates fails} -body {
    set table [gate_table {0.5 0.5 0.5 0.5}]
    dict unset table over180
    measure::gate_on $table 200e-12 20
} -returnCodes error -match glob -result {*over180*}

cleanupTests
