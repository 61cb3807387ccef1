package require Tcl 8.6
package require math::linearalgebra

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
}

# TABLE FILES

proc measure::is_number {word} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $word
}

proc measure::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# Reads a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.
# Returns a dict from column name to its list of numbers.
proc measure::read_table {path} {
    set text [read_text $path table]
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 2} {
        error "$path holds no row of data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        if {[dict exists $columns $name]} {
            error "$path names the column $name twice"
        }
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path row $row has [llength $words] fields, not [llength $names]"
        }
        foreach name $names word $words {
            if {![is_number $word]} {
                error "$path row $row has '$word' where a number belongs"
            }
            dict lappend columns $name [expr {double($word)}]
        }
        incr row
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "the table has no column $name (it has [dict keys $table])"
    }
    return [dict get $table $name]
}

# Reads lines 'name value' as written by the benches' echo commands.
proc measure::read_values {path} {
    set text [read_text $path values]
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name word] || ![is_number $word]} {
            error "$path has a line that is not a name and a number: $line"
        }
        dict set values [string tolower $name] [expr {double($word)}]
    }
    return $values
}

proc measure::value {values name} {
    if {![dict exists $values $name]} {
        error "no value $name (there are [dict keys $values])"
    }
    return [dict get $values $name]
}

# SIGNALS

proc measure::window {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    if {[llength $kept_times] < 2} {
        error "fewer than two samples lie between $from and $to"
    }
    return [list $kept_times $kept_values]
}

# Time-weighted mean, so that ngspice's uneven steps don't bias it.
proc measure::mean {times values} {
    set area 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set area [expr {$area + 0.5 * $step * ([lindex $values $index] + [lindex $values $index-1])}]
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        error "the samples span no time"
    }
    return [expr {$area / $span}]
}

# Least-squares fit of A cos(2 pi f t + phase) plus an offset and a slope.
# Returns {amplitude phase_deg}. The slope keeps a settling tail out of the tone.
proc measure::tone {times values frequency} {
    if {[llength $times] != [llength $values] || [llength $times] < 8} {
        error "a tone fit needs eight or more samples of time and value"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set start [lindex $times 0]
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set vector [lrepeat 4 0.0]
    foreach time $times value $values {
        set basis [list [expr {cos($omega * $time)}] [expr {sin($omega * $time)}] 1.0 [expr {$time - $start}]]
        for {set row 0} {$row < 4} {incr row} {
            lset vector $row [expr {[lindex $vector $row] + [lindex $basis $row] * $value}]
            for {set column 0} {$column < 4} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
    }
    # solvePGauss returns Inf or NaN for a singular system rather than failing.
    if {[catch {math::linearalgebra::solvePGauss $matrix $vector} solution]} {
        error "the tone fit is singular ($solution)"
    }
    foreach coefficient $solution {
        if {[regexp -nocase {inf|nan} $coefficient]} {
            error "the tone fit is singular"
        }
    }
    lassign $solution cosine sine
    set amplitude [expr {hypot($cosine, $sine)}]
    set phase [expr {atan2(-$sine, $cosine) * 180.0 / acos(-1)}]
    return [list $amplitude $phase]
}

proc measure::wrap_degrees {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# First time after 'after' at which the signal crosses level in the given direction, interpolated.
proc measure::crossing {times values level direction {after -1e300}} {
    if {$direction ni {rise fall}} {
        error "a crossing is rise or fall, not $direction"
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        set early [lindex $values $index-1]
        set late [lindex $values $index]
        set hit [expr {$direction eq "rise" ? ($early < $level && $late >= $level) : ($early > $level && $late <= $level)}]
        if {$hit} {
            set start [lindex $times $index-1]
            set step [expr {[lindex $times $index] - $start}]
            set time [expr {$start + $step * ($level - $early) / ($late - $early)}]
            if {$time > $after} {
                return $time
            }
        }
    }
    error "the signal never makes a $direction crossing of $level after $after"
}

proc measure::last_crossing {times values level direction} {
    set found {}
    set after -1e300
    while {![catch {crossing $times $values $level $direction $after} time]} {
        set found $time
        set after $time
    }
    if {$found eq ""} {
        error "the signal never makes a $direction crossing of $level"
    }
    return $found
}

# Time from which every trace stays within band of its final value, the mean from 'from' to the end.
proc measure::settled {times traces band from} {
    set end [lindex $times end]
    set settled [lindex $times 0]
    set finals {}
    foreach trace $traces {
        if {[llength $trace] != [llength $times]} {
            error "a trace has [llength $trace] samples against [llength $times] times"
        }
        lassign [window $times $trace $from $end] tail_times tail_values
        set final [mean $tail_times $tail_values]
        lappend finals $final
        for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
            if {abs([lindex $trace $index] - $final) > $band} {
                if {$index == [llength $times] - 1} {
                    error "a trace is outside its band at the end of the run"
                }
                set settled [expr {max($settled, [lindex $times $index+1])}]
                break
            }
        }
    }
    return [list $settled $finals]
}

# FIGURES

# Receive: each channel's tone at the baseband frequency against the available source voltage.
proc measure::receive {table frequency available from} {
    set times [column $table time]
    set gains {}
    set phases {}
    foreach channel {vi vq} {
        lassign [window $times [column $table $channel] $from [lindex $times end]] part_times part_values
        lassign [tone $part_times $part_values $frequency] amplitude phase
        if {$amplitude <= 0} {
            error "channel $channel carries no tone"
        }
        lappend gains [expr {20.0 * log10($amplitude / $available)}]
        lappend phases $phase
    }
    return [dict create gain_db [tcl::mathfunc::min {*}$gains] gain_i_db [lindex $gains 0] gain_q_db [lindex $gains 1] \
        quadrature_deg [wrap_degrees [expr {[lindex $phases 1] - [lindex $phases 0]}]]]
}

# Noise figure with the source counted at 290 K; density in V/sqrt(Hz) referred to the source's EMF.
proc measure::noise_figure {density source_ohms celsius} {
    variable boltzmann
    variable reference_kelvin
    if {![is_number $density] || $density <= 0 || $source_ohms <= 0} {
        error "a noise figure needs a positive density and source resistance"
    }
    set kelvin [expr {$celsius + 273.15}]
    if {$kelvin <= 0} {
        error "$celsius C is below absolute zero"
    }
    set source [expr {4.0 * $boltzmann * $kelvin * $source_ohms}]
    set reference [expr {4.0 * $boltzmann * $reference_kelvin * $source_ohms}]
    set factor [expr {1.0 + ($density * $density - $source) / $reference}]
    if {$factor <= 0} {
        error "the input noise is below the source's own"
    }
    return [expr {10.0 * log10($factor)}]
}

# Worst S11 in a band, from the port voltage of a 1 V source behind the reference resistance.
proc measure::worst_s11 {frequencies real imaginary low high} {
    set worst {}
    foreach frequency $frequencies re $real im $imaginary {
        if {$frequency < $low || $frequency > $high} continue
        set magnitude [expr {hypot(2.0 * $re - 1.0, 2.0 * $im)}]
        if {$magnitude <= 0} {
            error "S11 is exactly zero at $frequency Hz"
        }
        set decibels [expr {20.0 * log10($magnitude)}]
        if {$worst eq "" || $decibels > $worst} {
            set worst $decibels
        }
    }
    if {$worst eq ""} {
        error "no frequency lies between $low and $high"
    }
    return $worst
}

# I/Q error: baseband responses with each switch on (complex pairs) and LO pulse centres and widths.
# Q must lead I by a quarter period. A later Q pulse advances the Q baseband phase by the same angle.
proc measure::iq_error {responses centres widths period} {
    foreach phase {0 90 180 270} {
        foreach name {responses centres widths} {
            if {![dict exists [set $name] $phase]} {
                error "the I/Q error needs $name for the $phase degree phase"
            }
        }
    }
    lassign [dict get $responses 0] re0 im0
    lassign [dict get $responses 180] re180 im180
    lassign [dict get $responses 90] re90 im90
    lassign [dict get $responses 270] re270 im270
    set i_re [expr {($re0 - $re180) / 2.0}]
    set i_im [expr {($im0 - $im180) / 2.0}]
    set q_re [expr {($re90 - $re270) / 2.0}]
    set q_im [expr {($im90 - $im270) / 2.0}]
    if {hypot($i_re, $i_im) <= 0 || hypot($q_re, $q_im) <= 0} {
        error "a channel has no baseband response"
    }
    set pi [expr {acos(-1)}]
    set weights {}
    foreach pair {{0 180} {90 270}} {
        set sum 0.0
        foreach phase $pair {
            set width [dict get $widths $phase]
            if {$width <= 0 || $width >= $period} {
                error "the $phase degree pulse is $width s wide in a $period s period"
            }
            set sum [expr {$sum + sin($pi * $width / $period)}]
        }
        lappend weights [expr {$sum / 2.0}]
    }
    set baseband_gain [expr {20.0 * log10(hypot($q_re, $q_im) / hypot($i_re, $i_im))}]
    set lo_gain [expr {20.0 * log10([lindex $weights 1] / [lindex $weights 0])}]
    set baseband_phase [expr {(atan2($q_im, $q_re) - atan2($i_im, $i_re)) * 180.0 / $pi}]
    set centre_i [expr {([dict get $centres 0] + [dict get $centres 180]) / 2.0}]
    set centre_q [expr {([dict get $centres 90] + [dict get $centres 270]) / 2.0}]
    set skew [expr {360.0 * ($centre_q - $centre_i - $period / 4.0) / $period}]
    return [dict create gain_error_db [expr {abs($baseband_gain + $lo_gain)}] \
        phase_error_deg [expr {abs([wrap_degrees [expr {$baseband_phase + $skew}]])}] \
        baseband_gain_db $baseband_gain lo_gain_db $lo_gain baseband_phase_deg [wrap_degrees $baseband_phase] skew_deg $skew]
}

# Wake-up: EN, READY, CLAMP, BIAS_EN and the four outputs from one transient.
# The final values are the means from READY to the end, which must span at least 'window'.
proc measure::wakeup {table vdd band window} {
    set times [column $table time]
    set half [expr {$vdd / 2.0}]
    set enable [last_crossing $times [column $table en] $half rise]
    set before [index_before $times [expr {$enable - 1e-9}]]
    check_reset [lindex [column $table clamp] $before] [lindex [column $table bias_en] $before] $vdd
    set ready [crossing $times [column $table ready] $half rise $enable]
    set span [expr {[lindex $times end] - $ready}]
    if {$span < $window} {
        error [format "the run ends %.1f ns after READY, short of the %.1f ns final-value window" [expr {$span * 1e9}] [expr {$window * 1e9}]]
    }
    set traces [lmap name {out_ip out_in out_qp out_qn} {column $table $name}]
    lassign [settled $times $traces $band $ready] settle finals
    lassign $finals ip in qp qn
    return [dict create time_us [expr {(max($ready, $settle) - $enable) * 1e6}] \
        ready_margin_ns [expr {($ready - $settle) * 1e9}] ready_us [expr {($ready - $enable) * 1e6}] \
        settle_us [expr {($settle - $enable) * 1e6}] \
        vout_dc_i_mv [expr {($ip - $in) * 1e3}] vout_dc_q_mv [expr {($qp - $qn) * 1e3}]]
}

# Drift of each differential output: its final DC against the DC over the 'span' that ends 'at' after EN.
proc measure::drift {table vdd at span} {
    set times [column $table time]
    set enable [last_crossing $times [column $table en] [expr {$vdd / 2.0}] rise]
    set early_end [expr {$enable + $at}]
    if {$early_end >= [lindex $times end] - $span} {
        error [format "the run ends before %.2f us after EN, too short to show drift" [expr {($at + $span) * 1e6}]]
    }
    set drifts {}
    foreach {plus minus} {out_ip out_in out_qp out_qn} {
        set difference [lmap a [column $table $plus] b [column $table $minus] {expr {$a - $b}}]
        lassign [window $times $difference [expr {$early_end - $span}] $early_end] early_times early_values
        lassign [window $times $difference [expr {[lindex $times end] - $span}] [lindex $times end]] late_times late_values
        lappend drifts [expr {([mean $late_times $late_values] - [mean $early_times $early_values]) * 1e3}]
    }
    return [dict create drift_i_mv [lindex $drifts 0] drift_q_mv [lindex $drifts 1]]
}

# CLAMP high and BIAS_EN low show that EN low has reset the sequencer.
proc measure::check_reset {clamp bias_en vdd} {
    if {$clamp < 0.9 * $vdd} {
        error "clamp is at $clamp V in power-down, so the sequencer was not reset"
    }
    if {$bias_en > 0.1 * $vdd} {
        error "bias_en is at $bias_en V in power-down, so the sequencer was not reset"
    }
}

# READY high before EN falls shows that the power-down was entered from the active state.
proc measure::check_awake {ready vdd} {
    if {$ready < 0.9 * $vdd} {
        error "ready is at $ready V before EN falls, so the receiver never woke"
    }
}

proc measure::index_before {times time} {
    set found -1
    for {set index 0} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] > $time} break
        set found $index
    }
    if {$found < 0} {
        error "no sample lies before $time"
    }
    return $found
}

# BENCH POSTS

proc measure::print {figures names} {
    foreach name $names {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

proc measure::environment {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set; run this through signoff"
    }
    return $::env($name)
}

proc measure::post {bench} {
    set folder [environment SIGNOFF_DIR]
    switch -- $bench {
        receive {
            set figures [receive [read_table [file join $folder receive.dat]] 4e6 [expr {sqrt(8.0 * 50 * 1e-7) / 2.0}] 100e-9]
            print $figures {gain_db gain_i_db gain_q_db quadrature_deg}
        }
        lna_noise {
            foreach {name file} {nf_db noise.dat nf_rf_node_db noise_rf.dat} {
                set density [lindex [column [read_table [file join $folder $file]] inoise] 0]
                puts [format "%s = %.6g" $name [noise_figure $density 50.0 [environment SIGNOFF_TEMP]]]
            }
        }
        s11 {
            set table [read_table [file join $folder s11.dat]]
            puts [format "s11_db = %.6g" [worst_s11 [column $table frequency] [column $table vr] [column $table vi] 5.15e9 5.35e9]]
        }
        iq {
            set values [read_values [file join $folder iq.txt]]
            set responses [dict create]
            set centres [dict create]
            set widths [dict create]
            foreach phase {0 90 180 270} {
                dict set responses $phase [list [value $values re$phase] [value $values im$phase]]
                set rise [value $values rise$phase]
                set fall [value $values fall$phase]
                dict set centres $phase [expr {($rise + $fall) / 2.0}]
                dict set widths $phase [expr {$fall - $rise}]
            }
            set figures [iq_error $responses $centres $widths [expr {1.0 / 5.25e9}]]
            print $figures {gain_error_db phase_error_deg baseband_gain_db lo_gain_db baseband_phase_deg skew_deg}
        }
        wakeup {
            set figures [wakeup [read_table [file join $folder wakeup.dat]] [environment SIGNOFF_VDD] 5e-3 100e-9]
            print $figures {time_us ready_margin_ns ready_us settle_us vout_dc_i_mv vout_dc_q_mv}
        }
        wakeup_long {
            set table [read_table [file join $folder wakeup.dat]]
            set vdd [environment SIGNOFF_VDD]
            set figures [dict merge [wakeup $table $vdd 5e-3 100e-9] [drift $table $vdd 1.2e-6 250e-9]]
            print $figures {time_us ready_margin_ns ready_us settle_us vout_dc_i_mv vout_dc_q_mv drift_i_mv drift_q_mv}
        }
        powerdown {
            set values [read_values [file join $folder levels.txt]]
            set vdd [environment SIGNOFF_VDD]
            check_awake [value $values ready_awake] $vdd
            check_reset [value $values clamp] [value $values bias_en] $vdd
        }
        default {
            error "no post for bench $bench"
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure.tcl"} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh scripts/measure.tcl BENCH"
        exit 2
    }
    if {[catch {measure::post [lindex $::argv 0]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
