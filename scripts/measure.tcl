package require Tcl 8.6
package require math::linearalgebra

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0

    # The receive and chain runs stop at 170 ns and fit their tone from 20 ns,
    # on the decay of the start transient. Each channel is first averaged over
    # whole LO periods to take out the LO ripple. The third harmonic (0.09 mV
    # at ss_hot) is fitted beside the tone, because over a 120 ns window it
    # would otherwise move the I gain there by 0.06 dB. A 160 ns run read up
    # to 0.056 dB off at ff_cold, where the output carries about 0.3 mV of
    # slow integration error. The decay is searched from 2 ns to 5 us, so that
    # a time constant beyond either end acts over the window as a step at its
    # first mean or as a ramp, and the tone may move by 0.05 dB between the
    # candidate time constants, the error that the 170 ns window allows.
    variable receive_from 20e-9
    variable start_transient {lo 5.25e9 shortest 2e-9 longest 5e-6 harmonics 3 spread_db 0.05}
    variable candidate_slack 0.1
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

# Least-squares fit of A cos(2 pi f t + phase), with its harmonics of the given
# orders, plus an offset and a decay D exp(-(t - t0)/tau) from the first sample
# t0, for a window that starts inside a settling transient. Each tau is solved
# linearly, and tau itself is searched over a log grid from shortest to
# longest, then by golden section around the best grid point. Returns a dict of
# amplitude, phase_deg, tau, decay, offset and spread_db, the tone's spread
# over the candidate time constants.
#
# The fit fails only where its candidates move the tone by more than
# spread_db. A best tau at an edge of the range is kept otherwise, because a
# decay too small to place, or slower than the window, then leaves the tone
# where it is.
proc measure::tone_decay {times values frequency shortest longest {harmonics {}} {spread_db 0.05}} {
    variable candidate_slack
    if {[llength $times] != [llength $values] || [llength $times] < 16} {
        error "a tone and decay fit needs sixteen or more samples of time and value"
    }
    foreach time $times value $values {
        if {![is_number $time] || ![is_number $value]} {
            error "a tone and decay fit needs numbers, not '$time' and '$value'"
        }
    }
    if {!($shortest > 0 && $longest > 2.0 * $shortest)} {
        error "the decay's time constant needs a range of a factor 2 or more, not $shortest to $longest"
    }
    foreach order $harmonics {
        if {![string is integer -strict $order] || $order < 2} {
            error "a harmonic is a whole order of 2 or more, not '$order'"
        }
    }
    if {![is_number $spread_db] || $spread_db <= 0} {
        error "the tone's allowed spread must be a positive number of dB, not '$spread_db'"
    }

    # COLUMNS THAT EVERY TAU SHARES
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set columns [list \
        [lmap time $times {expr {cos($omega * $time)}}] \
        [lmap time $times {expr {sin($omega * $time)}}] \
        [lrepeat [llength $times] 1.0]]
    foreach order $harmonics {
        lappend columns [lmap time $times {expr {cos($order * $omega * $time)}}] \
            [lmap time $times {expr {sin($order * $omega * $time)}}]
    }
    set gram [lmap first $columns {lmap second $columns {dot $first $second}}]
    set projections [lmap column $columns {dot $column $values}]
    set shared [dict create columns $columns gram $gram projections $projections energy [dot $values $values] \
        start [lindex $times 0]]

    # LOG GRID
    # Steps of at most 15% in tau keep the residual's minimum between the
    # neighbours of the best grid point, where the golden section starts.
    set points [expr {max(16, int(ceil(log($longest / $shortest) / log(1.15))) + 1)}]
    set ratio [expr {($longest / $shortest) ** (1.0 / ($points - 1))}]
    set grid {}
    set best_index -1
    for {set index 0} {$index < $points} {incr index} {
        set fit [decay_solve $shared $times $values [expr {$shortest * $ratio ** $index}]]
        lappend grid $fit
        if {$best_index < 0 || [dict get $fit residual] < [dict get $best residual]} {
            set best_index $index
            set best $fit
        }
    }

    # GOLDEN SECTION IN LOG TAU
    if {$best_index > 0 && $best_index < $points - 1} {
        set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
        set low [expr {log([dict get [lindex $grid $best_index-1] tau])}]
        set high [expr {log([dict get [lindex $grid $best_index+1] tau])}]
        set inner_low [expr {$high - $golden * ($high - $low)}]
        set inner_high [expr {$low + $golden * ($high - $low)}]
        set fit_low [decay_solve $shared $times $values [expr {exp($inner_low)}]]
        set fit_high [decay_solve $shared $times $values [expr {exp($inner_high)}]]
        while {$high - $low > 1e-4} {
            if {[dict get $fit_low residual] < [dict get $fit_high residual]} {
                set high $inner_high
                set inner_high $inner_low
                set fit_high $fit_low
                set inner_low [expr {$high - $golden * ($high - $low)}]
                set fit_low [decay_solve $shared $times $values [expr {exp($inner_low)}]]
            } else {
                set low $inner_low
                set inner_low $inner_high
                set fit_low $fit_high
                set inner_high [expr {$low + $golden * ($high - $low)}]
                set fit_high [decay_solve $shared $times $values [expr {exp($inner_high)}]]
            }
        }
        foreach fit [list $fit_low $fit_high] {
            if {[dict get $fit residual] < [dict get $best residual]} {
                set best $fit
            }
        }
    }

    # CANDIDATE TIME CONSTANTS
    # The candidates are every grid tau whose squared residual exceeds the
    # best's by at most candidate_slack of it and, where the best lies at an
    # edge, the decay's limit beyond that edge. Over LO-period means the
    # receive runs' residual crosses zero only 7 to 17 times in the window,
    # so it holds some ten independent values, and a tau within 10% of the
    # best's squared residual lies within one standard error of it. A best
    # tau at an edge may lie anywhere beyond it.
    set bound [expr {(1.0 + $candidate_slack) * max([dict get $best residual], 0.0)}]
    set candidates [list $best]
    foreach fit $grid {
        if {[dict get $fit residual] <= $bound} {
            lappend candidates $fit
        }
    }
    if {$best_index == 0} {
        lappend candidates [decay_solve $shared $times $values 0.0]
    } elseif {$best_index == $points - 1} {
        lappend candidates [decay_solve $shared $times $values Inf]
    }

    # SPREAD OF THE TONE
    set lowest $best
    set highest $best
    foreach fit $candidates {
        if {[dict get $fit amplitude] <= 0} {
            error [format "the tone vanishes at a candidate time constant of %.4g s" [dict get $fit tau]]
        }
        if {[dict get $fit amplitude] < [dict get $lowest amplitude]} {
            set lowest $fit
        }
        if {[dict get $fit amplitude] > [dict get $highest amplitude]} {
            set highest $fit
        }
    }
    set spread [expr {20.0 * log10([dict get $highest amplitude] / [dict get $lowest amplitude])}]
    if {$spread > $spread_db} {
        error [format "the start transient moves the tone by %.3f dB, more than %.3g dB, between candidate time constants of %.4g and %.4g s (best %.4g s of %.4g to %.4g s)" \
            $spread $spread_db [dict get $lowest tau] [dict get $highest tau] [dict get $best tau] $shortest $longest]
    }
    return [dict merge [dict remove $best residual] [dict create spread_db $spread]]
}

proc measure::dot {first second} {
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# Linear fit of the shared columns and the decay at one tau, with its squared
# residual. A tau of 0 takes the decay's limit, a step at the first sample
# alone, and an infinite tau its other limit, a ramp over the window.
proc measure::decay_solve {shared times values tau} {
    set start [dict get $shared start]
    if {$tau == 0} {
        set decay_column [lmap time $times {expr {$time == $start ? 1.0 : 0.0}}]
    } elseif {$tau == Inf} {
        set span [expr {[lindex $times end] - $start}]
        set decay_column [lmap time $times {expr {($start - $time) / $span}}]
    } else {
        set decay_column [lmap time $times {expr {exp(($start - $time) / $tau)}}]
    }
    set cross [lmap column [dict get $shared columns] {dot $column $decay_column}]
    set matrix [lmap row [dict get $shared gram] product $cross {linsert $row end $product}]
    lappend matrix [linsert $cross end [dot $decay_column $decay_column]]
    set vector [linsert [dict get $shared projections] end [dot $decay_column $values]]
    if {[catch {math::linearalgebra::solvePGauss $matrix $vector} solution]} {
        error "the tone and decay fit is singular ($solution)"
    }
    foreach coefficient $solution {
        if {[regexp -nocase {inf|nan} $coefficient]} {
            error "the tone and decay fit is singular"
        }
    }
    set residual [expr {[dict get $shared energy] - [dot $solution $vector]}]
    lassign $solution cosine sine offset
    return [dict create amplitude [expr {hypot($cosine, $sine)}] \
        phase_deg [expr {atan2(-$sine, $cosine) * 180.0 / acos(-1)}] \
        tau $tau decay [lindex $solution end] offset $offset residual $residual]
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

# Time between 'from' and 'to' during which a trace lies above zero, with each
# crossing interpolated between samples.
proc measure::time_above {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a time above zero needs two or more samples of time and value"
    }
    if {!($to > $from) || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error "the window $from to $to s does not lie inside the trace"
    }
    set total 0.0
    foreach early [lrange $times 0 end-1] late [lrange $times 1 end] \
        first [lrange $values 0 end-1] second [lrange $values 1 end] {
        if {$late <= $from || $early >= $to} continue
        if {$late <= $early} {
            error "the time does not rise at $early s"
        }
        # Clip the step to the window, interpolating its ends
        set start [expr {max($early, $from)}]
        set stop [expr {min($late, $to)}]
        set slope [expr {($second - $first) / ($late - $early)}]
        set low [expr {$first + $slope * ($start - $early)}]
        set high [expr {$first + $slope * ($stop - $early)}]
        if {$low > 0 && $high > 0} {
            set total [expr {$total + $stop - $start}]
        } elseif {$low > 0 || $high > 0} {
            set zero [expr {$start + $low / ($low - $high) * ($stop - $start)}]
            set total [expr {$total + ($low > 0 ? $zero - $start : $stop - $zero)}]
        }
    }
    return $total
}

# Shortest on-time of the four switch gates over the last 'periods' LO periods,
# each gate given as its margin over the conduction level.
proc measure::gate_on {table period periods} {
    set times [column $table time]
    set to [lindex $times end]
    set from [expr {$to - $periods * $period}]
    set shortest {}
    foreach phase {0 90 180 270} {
        set on [expr {[time_above $times [column $table over$phase] $from $to] / $periods}]
        if {$shortest eq "" || $on < $shortest} {
            set shortest $on
        }
    }
    return $shortest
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

# Means over consecutive whole periods from 'from' to the end of the trace,
# with the trace taken as linear between samples. Returns {centres means}.
proc measure::period_means {times values period from} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "period means need two or more samples of time and value"
    }
    if {![is_number $period] || $period <= 0} {
        error "a period must be positive, not '$period'"
    }
    if {$from < [lindex $times 0]} {
        error "the window starts at $from s, before the trace"
    }
    if {$from >= [lindex $times end]} {
        error [format "the trace ends at %.4g ns, before the window starts at %.4g ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$from * 1e9}]]
    }
    set count [expr {int(floor(([lindex $times end] - $from) / $period + 1e-9))}]
    if {$count < 1} {
        error [format "the trace ends %.3g ns after the window start, less than one period" \
            [expr {([lindex $times end] - $from) * 1e9}]]
    }

    set centres {}
    set means {}
    set last [expr {[llength $times] - 1}]
    set index 0
    set area 0.0
    set previous {}
    for {set edge 0} {$edge <= $count} {incr edge} {
        set instant [expr {$from + $edge * $period}]
        while {$index < $last && [lindex $times $index+1] <= $instant} {
            set early [lindex $times $index]
            set late [lindex $times $index+1]
            if {$late < $early} {
                error "the time goes backwards at sample [expr {$index + 1}]"
            }
            set area [expr {$area + 0.5 * ($late - $early) * ([lindex $values $index] + [lindex $values $index+1])}]
            incr index
        }
        set early [lindex $times $index]
        set integral $area
        if {$index < $last && $instant > $early} {
            set value [lindex $values $index]
            set share [expr {($instant - $early) / ([lindex $times $index+1] - $early)}]
            set reached [expr {$value + $share * ([lindex $values $index+1] - $value)}]
            set integral [expr {$area + 0.5 * ($instant - $early) * ($value + $reached)}]
        }
        if {$previous ne ""} {
            lappend centres [expr {$instant - 0.5 * $period}]
            lappend means [expr {($integral - $previous) / $period}]
        }
        set previous $integral
    }
    return [list $centres $means]
}

# FIGURES

# Receive: each channel's tone at the baseband frequency against the available source voltage.
# An empty fit takes the plain tone fit, for a window that holds no start
# transient. Otherwise fit is a dict like measure::start_transient.
proc measure::receive {table frequency available from {fit {}}} {
    set times [column $table time]
    set gains {}
    set phases {}
    set figures [dict create]
    foreach channel {vi vq} suffix {i q} {
        lassign [window $times [column $table $channel] $from [lindex $times end]] part_times part_values
        if {$fit eq ""} {
            lassign [tone $part_times $part_values $frequency] amplitude phase
        } else {
            foreach name {lo shortest longest harmonics spread_db} {
                if {![dict exists $fit $name]} {
                    error "the receive fit has no $name"
                }
            }
            lassign [period_means $part_times $part_values [expr {1.0 / [dict get $fit lo]}] [lindex $part_times 0]] part_times part_values
            if {[catch {tone_decay $part_times $part_values $frequency [dict get $fit shortest] [dict get $fit longest] \
                    [dict get $fit harmonics] [dict get $fit spread_db]} result]} {
                error "channel $channel: $result"
            }
            set amplitude [dict get $result amplitude]
            set phase [dict get $result phase_deg]
            dict set figures tau_${suffix}_ns [expr {[dict get $result tau] * 1e9}]
            dict set figures spread_${suffix}_db [dict get $result spread_db]
        }
        if {$amplitude <= 0} {
            error "channel $channel carries no tone"
        }
        lappend gains [expr {20.0 * log10($amplitude / $available)}]
        lappend phases $phase
    }
    return [dict merge $figures [dict create gain_db [tcl::mathfunc::min {*}$gains] gain_i_db [lindex $gains 0] \
        gain_q_db [lindex $gains 1] quadrature_deg [wrap_degrees [expr {[lindex $phases 1] - [lindex $phases 0]}]]]]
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
# Q must lead I by a quarter period. A late Q pulse advances the Q baseband phase for a tone above
# the LO and retards it for a tone below, while the baseband phase error is the same for both, so
# the phase error is |baseband| + |skew|, the worse of the two sidebands.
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
    set baseband_phase [wrap_degrees $baseband_phase]
    set skew [wrap_degrees [expr {360.0 * ($centre_q - $centre_i - $period / 4.0) / $period}]]
    return [dict create gain_error_db [expr {abs($baseband_gain + $lo_gain)}] \
        phase_error_deg [expr {abs($baseband_phase) + abs($skew)}] \
        baseband_gain_db $baseband_gain lo_gain_db $lo_gain baseband_phase_deg $baseband_phase skew_deg $skew]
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

# VCM within 'band' of VDD/4 shows that the divider alone holds it in power-down.
proc measure::check_vcm {vcm vdd band} {
    if {![is_number $vcm]} {
        error "no VCM reading in power-down (got '$vcm')"
    }
    set offset [expr {$vcm - $vdd / 4.0}]
    if {abs($offset) > $band} {
        error [format "vcm is at %.4f V in power-down, %+.1f mV from VDD/4" $vcm [expr {$offset * 1e3}]]
    }
}

# Power-down current in each state (LO pins high, LO pins low, and CLK running
# with the LO pins low), in uA, from each supply's means over the two halves of
# the state's window. Halves that differ by more than 'drift' of the state's
# current show a window that has not settled.
proc measure::powerdown {values drift} {
    set figures [dict create]
    set totals {}
    foreach state {high low clock} words {{with the LO pins high} {with the LO pins low} {with the clock running}} {
        set first 0.0
        set second 0.0
        foreach supply {vdd vddlo} {
            set supply_first [value $values ${state}_${supply}_first_ua]
            set supply_second [value $values ${state}_${supply}_second_ua]
            dict set figures idd_${state}_${supply}_ua [expr {($supply_first + $supply_second) / 2.0}]
            set first [expr {$first + $supply_first}]
            set second [expr {$second + $supply_second}]
        }
        set total [expr {($first + $second) / 2.0}]
        if {$total <= 0} {
            error [format "the supplies deliver %.4g uA %s, which is no power-down reading" $total $words]
        }
        if {abs($second - $first) > $drift * $total} {
            error [format "%s the current moves from %.4f to %.4f uA within its window, so it has not settled" \
                [string toupper $words 0] $first $second]
        }
        dict set figures idd_${state}_ua $total
        lappend totals $total
    }
    dict set figures idd_ua [tcl::mathfunc::max {*}$totals]
    return $figures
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

# Two tones at 'low' and 'high' Hz, each 'available' volts from the source:
# the fundamental and the IM3 product on each side of each channel (vi, vq),
# each side's IIP3 and the lowest of them. Each output is first averaged over
# whole LO periods, which takes out the LO ripple. The third-order sum
# products are fitted with the rest, because the tones are not orthogonal
# over 1 us and whatever the fit leaves out moves the IM3 by several dB.
proc measure::two_tone {table low high available period from span} {
    lassign [im3_products $low $high] lower upper
    set sums [list [expr {3.0 * $low}] [expr {2.0 * $low + $high}] [expr {$low + 2.0 * $high}] [expr {3.0 * $high}]]
    set input [available_dbm $available]
    set times [column $table time]
    set figures [dict create tone_dbm $input]
    set intercepts {}
    foreach channel {vi vq} name {i q} {
        lassign [period_means $times [column $table $channel] $period $from] centres means
        set covered [expr {[llength $means] * $period}]
        if {$covered < $span} {
            error [format "the fit window covers %.1f ns, short of the %.1f ns that the tones need" \
                [expr {$covered * 1e9}] [expr {$span * 1e9}]]
        }
        lassign [tones $centres $means [concat $low $high $lower $upper $sums]] \
            fundamental_low fundamental_high product_low product_high
        foreach side {low high} fundamental [list $fundamental_low $fundamental_high] \
                product [list $product_low $product_high] {
            set intercept [intercept $input $fundamental $product]
            dict set figures fund_${name}_${side}_v $fundamental
            dict set figures im3_${name}_${side}_v $product
            dict set figures im3_${name}_${side}_dbc [expr {20.0 * log10($product / $fundamental)}]
            dict set figures iip3_${name}_${side}_dbm $intercept
            lappend intercepts $intercept
        }
    }
    dict set figures iip3_dbm [tcl::mathfunc::min {*}$intercepts]
    return $figures
}

# BENCH POSTS

# Receive deck: the tone at 4 MHz on each channel, fitted with the start
# transient, and the shortest switch gate on-time over the last 20 LO periods.
proc measure::receive_post {folder} {
    variable receive_from
    variable start_transient
    set figures [receive [read_table [file join $folder receive.dat]] 4e6 [expr {sqrt(8.0 * 50 * 1e-7) / 2.0}] \
        $receive_from $start_transient]
    dict set figures gate_on_ps [expr {[gate_on [read_table [file join $folder gates.dat]] [expr {1.0 / 5.25e9}] 20] * 1e12}]
    return $figures
}

# The value that a run log prints for a figure as 'name = number', as meas
# and print write it. A name printed twice must give the same value.
proc measure::logged {path name} {
    set text [read_text $path "run log"]
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase "^\\s*$name\\s*=\\s*(\\S+)" $line -> word]} continue
        if {![is_number $word]} {
            error "$path gives '$word' for $name"
        }
        if {[expr {double($word)}] ni $found} {
            lappend found [expr {double($word)}]
        }
    }
    if {![llength $found]} {
        error "$path does not print $name"
    }
    if {[llength $found] > 1} {
        error "$path prints $name as [join $found { and }]"
    }
    return [lindex $found 0]
}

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
            set figures [wakeup [read_table [file join $folder wakeup.dat]] [environment SIGNOFF_VDD] 5e-3 10e-9]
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
            check_vcm [value $values vcm] $vdd 0.02
            set figures [dict merge [powerdown $values 0.01] [dict create vcm_v [value $values vcm]]]
            print $figures {idd_ua idd_high_ua idd_low_ua idd_clock_ua idd_high_vdd_ua idd_high_vddlo_ua idd_low_vdd_ua
                idd_low_vddlo_ua idd_clock_vdd_ua idd_clock_vddlo_ua vcm_v}
        }
        two_tone {
            set settings [read_values [file join $folder two_tone.txt]]
            set available [expr {[value $settings emf] / 2.0}]
            set level [value $settings tone_dbm]
            if {abs([available_dbm $available] - $level) > 0.01} {
                error [format "the deck's EMF of %.6g V gives %.2f dBm a tone, not its tone_dbm of %.2f" \
                    [value $settings emf] [available_dbm $available] $level]
            }
            # The fit needs 0.9 us. Below about 0.8 us its terms trade amplitude with each other.
            set figures [two_tone [read_table [file join $folder two_tone.dat]] [value $settings low_hz] \
                [value $settings high_hz] $available [expr {1.0 / [value $settings lo_hz]}] [value $settings fit_from] 900e-9]
            set names {tone_dbm iip3_dbm}
            foreach side {i_low i_high q_low q_high} {
                lappend names fund_${side}_v im3_${side}_v im3_${side}_dbc iip3_${side}_dbm
            }
            print $figures $names
        }
        default {
            error "no post for bench $bench"
        }
    }
}

# MODEL PARAMETERS AND FIGURES

# Single pole from a transimpedance at a low frequency and at a tone, each {re im}.
proc measure::pole {low tone frequency} {
    set magnitude_low [expr {hypot([lindex $low 0], [lindex $low 1])}]
    set magnitude_tone [expr {hypot([lindex $tone 0], [lindex $tone 1])}]
    if {$magnitude_low <= 0 || $magnitude_tone <= 0} {
        error "a pole needs a response at both frequencies"
    }
    if {$magnitude_tone >= $magnitude_low} {
        error "the response does not fall between the low frequency and $frequency Hz"
    }
    return [expr {$frequency / sqrt(($magnitude_low / $magnitude_tone) ** 2 - 1.0)}]
}

# Gain g and cubic coefficient c of output = g (A - 3/4 c A^3), the fundamental
# of a memoryless g (x - c x^3) driven at amplitude A, from two amplitudes.
proc measure::cubic {amplitude1 output1 amplitude2 output2} {
    foreach value [list $amplitude1 $output1 $amplitude2 $output2] {
        if {![is_number $value] || $value <= 0} {
            error "a cubic fit needs positive amplitudes and outputs, not $value"
        }
    }
    if {$amplitude1 == $amplitude2} {
        error "a cubic fit needs two different amplitudes"
    }
    # The output over the amplitude is linear in the amplitude squared.
    set ratio1 [expr {$output1 / $amplitude1}]
    set ratio2 [expr {$output2 / $amplitude2}]
    set square1 [expr {$amplitude1 ** 2}]
    set square2 [expr {$amplitude2 ** 2}]
    set gain [expr {($ratio1 * $square2 - $ratio2 * $square1) / ($square2 - $square1)}]
    set slope [expr {($ratio2 - $ratio1) / ($square2 - $square1)}]
    return [dict create gain $gain coefficient [expr {-4.0 * $slope / (3.0 * $gain)}]]
}

# Largest deviation of any trace from its final value after 'after', with its sign.
proc measure::excursion {times traces finals after} {
    set largest 0.0
    set found 0
    foreach trace $traces final $finals {
        foreach time $times value $trace {
            if {$time < $after} continue
            set found 1
            if {abs($value - $final) > abs($largest)} {
                set largest [expr {$value - $final}]
            }
        }
    }
    if {!$found} {
        error "no sample lies after $after"
    }
    return $largest
}

# Linear interpolation of a trace at the given instants, which must lie inside it.
proc measure::resample {times values instants} {
    set index 1
    set last [expr {[llength $times] - 1}]
    lmap instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "$instant lies outside the trace"
        }
        while {$index < $last && [lindex $times $index] < $instant} {
            incr index
        }
        set early [lindex $times $index-1]
        set step [expr {[lindex $times $index] - $early}]
        set share [expr {$step > 0 ? ($instant - $early) / $step : 0.0}]
        expr {[lindex $values $index-1] + $share * ([lindex $values $index] - [lindex $values $index-1])}
    }
}

# First-harmonic factor of each mixer pair, from the four gate voltages over the
# last 'periods' LO periods. The RF current divides between the switches in
# proportion to their overdrive above 'threshold'. When no switch conducts, the
# RF node holds the charge until the next switch closes, so that share goes to
# the next switch. An ideal 25% mixer gives sqrt(2)/pi.
proc measure::mixer_factor {times gates threshold frequency periods} {
    foreach phase {0 90 180 270} {
        if {![dict exists $gates $phase]} {
            error "the mixer factor needs the $phase degree gate"
        }
    }
    set period [expr {1.0 / $frequency}]
    set points [expr {400 * $periods}]
    set end [lindex $times end]
    set start [expr {$end - $periods * $period}]
    if {$start < [lindex $times 0]} {
        error "the gates span less than $periods LO periods"
    }
    set instants {}
    for {set index 0} {$index < $points} {incr index} {
        lappend instants [expr {$start + ($index + 0.5) * $periods * $period / $points}]
    }
    set drives {}
    foreach phase {0 90 180 270} {
        lappend drives [lmap value [resample $times [dict get $gates $phase] $instants] {
            expr {max(0.0, $value - $threshold)}
        }]
    }

    # Shares of each instant, gaps left empty
    set shares {}
    set conducting 0
    for {set index 0} {$index < $points} {incr index} {
        set sum 0.0
        foreach drive $drives {
            set sum [expr {$sum + [lindex $drive $index]}]
        }
        if {$sum > 0} {
            lappend shares [lmap drive $drives {expr {[lindex $drive $index] / $sum}}]
            incr conducting
        } else {
            lappend shares {}
        }
    }
    if {$conducting == 0} {
        error "no switch gate rises above $threshold V"
    }

    # Gaps take the shares of the next conducting instant, around the window
    for {set index [expr {$points - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $shares $index] ne ""} {
            set next [lindex $shares $index]
            break
        }
    }
    for {set index [expr {$points - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $shares $index] eq ""} {
            lset shares $index $next
        } else {
            set next [lindex $shares $index]
        }
    }

    set omega [expr {2.0 * acos(-1) * $frequency}]
    set factors {}
    foreach {plus minus} {0 2 1 3} {
        set re 0.0
        set im 0.0
        foreach instant $instants share $shares {
            set difference [expr {[lindex $share $plus] - [lindex $share $minus]}]
            set re [expr {$re + $difference * cos($omega * $instant)}]
            set im [expr {$im - $difference * sin($omega * $instant)}]
        }
        lappend factors [expr {hypot($re, $im) / $points}]
    }
    return [dict create factor_i [lindex $factors 0] factor_q [lindex $factors 1]]
}

proc measure::gain_error {model_db transistor_db} {
    foreach value [list $model_db $transistor_db] {
        if {![is_number $value]} {
            error "a gain error needs two gains in dB, not '$value'"
        }
    }
    return [expr {abs($model_db - $transistor_db)}]
}

# Least-squares fit of several tones of known frequency plus an offset.
# Returns the amplitude of each tone in the order given.
proc measure::tones {times values frequencies} {
    set size [expr {2 * [llength $frequencies] + 1}]
    if {[llength $times] != [llength $values] || [llength $times] < 2 * $size} {
        error "a fit of [llength $frequencies] tones needs [expr {2 * $size}] or more samples of time and value"
    }
    set omegas [lmap frequency $frequencies {expr {2.0 * acos(-1) * $frequency}}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach time $times value $values {
        set basis {1.0}
        foreach omega $omegas {
            lappend basis [expr {cos($omega * $time)}] [expr {sin($omega * $time)}]
        }
        for {set row 0} {$row < $size} {incr row} {
            lset vector $row [expr {[lindex $vector $row] + [lindex $basis $row] * $value}]
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
    }
    if {[catch {math::linearalgebra::solvePGauss $matrix $vector} solution]} {
        error "the tone fit is singular ($solution)"
    }
    foreach coefficient $solution {
        if {[regexp -nocase {inf|nan} $coefficient]} {
            error "the tone fit is singular"
        }
    }
    lmap {cosine sine} [lrange $solution 1 end] {expr {hypot($cosine, $sine)}}
}

# Power in dBm available from a source of this available voltage amplitude, into 50 ohm.
proc measure::available_dbm {amplitude} {
    if {![is_number $amplitude] || $amplitude <= 0} {
        error "an available power needs a positive amplitude, not '$amplitude'"
    }
    return [expr {10.0 * log10($amplitude ** 2 / (2.0 * 50.0) / 1e-3)}]
}

# Frequencies of the third-order difference products {2 low - high, 2 high - low}.
proc measure::im3_products {low high} {
    if {$high <= $low} {
        error "the high tone must lie above the low tone"
    }
    set lower [expr {2.0 * $low - $high}]
    if {$lower <= 0} {
        error "the lower IM3 product falls at or below DC"
    }
    return [list $lower [expr {2.0 * $high - $low}]]
}

# Input IP3 of a two-tone output, each tone at 'available' volts: the worse of
# the two sides, each from its own tone and the IM3 product beside it.
proc measure::iip3 {times values low high available} {
    lassign [im3_products $low $high] lower_product upper_product
    lassign [tones $times $values [list $low $high $lower_product $upper_product]] \
        low_amplitude high_amplitude lower_amplitude upper_amplitude
    if {$lower_amplitude <= 0 || $upper_amplitude <= 0} {
        error "the output holds no IM3 product"
    }
    set input [available_dbm $available]
    return [expr {min([intercept $input $low_amplitude $lower_amplitude], [intercept $input $high_amplitude $upper_amplitude])}]
}

# Input IP3 of one side, from the input power of each tone in dBm and the
# output amplitudes of its fundamental and IM3 product.
proc measure::intercept {input fundamental product} {
    foreach value [list $input $fundamental $product] {
        if {![is_number $value]} {
            error "an intercept needs numbers, not '$value'"
        }
    }
    if {$fundamental <= 0 || $product <= 0} {
        error "an intercept needs a fundamental and a product above zero"
    }
    return [expr {$input + 20.0 * log10($fundamental / $product) / 2.0}]
}

# Amplitude of the difference between the tones fitted to two runs on the same time base.
proc measure::tone_difference {times1 values1 times2 values2 frequency} {
    set phasors {}
    foreach times [list $times1 $times2] values [list $values1 $values2] {
        lassign [tone $times $values $frequency] amplitude phase
        set radians [expr {$phase * acos(-1) / 180.0}]
        lappend phasors [list [expr {$amplitude * cos($radians)}] [expr {$amplitude * sin($radians)}]]
    }
    lassign $phasors first second
    return [expr {hypot([lindex $first 0] - [lindex $second 0], [lindex $first 1] - [lindex $second 1])}]
}

# Admittances that a running mixer presents at its held baseband nodes, each a
# dict of the currents into the four nodes (jip jin jqp jqn) averaged over
# whole LO periods: with every node at VCM, with each I node moved by 'step'
# (plus on IP, minus on IN) and likewise each Q node. The path through Rf,
# read with the switches open, is taken out. Returns the differential current
# drawn from each pair per volt across a pair: y_ii and y_qi for the I pair
# moved, y_iq and y_qq for the Q pair moved.
proc measure::shunt {baseline moved_i moved_q step rf_path} {
    foreach currents [list $baseline $moved_i $moved_q] {
        foreach name {jip jin jqp jqn} {
            if {![dict exists $currents $name] || ![is_number [dict get $currents $name]]} {
                error "the shunt needs a current $name in every run"
            }
        }
    }
    if {![is_number $step] || $step == 0} {
        error "the shunt needs a step other than zero"
    }
    set volts [expr {2.0 * $step}]
    set figures [dict create]
    foreach {moved suffix} [list $moved_i i $moved_q q] {
        foreach pair {i q} {
            set drawn [expr {([dict get $moved j${pair}p] - [dict get $baseline j${pair}p]) \
                - ([dict get $moved j${pair}n] - [dict get $baseline j${pair}n])}]
            set admittance [expr {$drawn / $volts}]
            if {$pair eq $suffix} {
                set admittance [expr {$admittance - $rf_path}]
            }
            dict set figures y_$pair$suffix $admittance
        }
    }
    return $figures
}

# Differential resistor that draws the mixer's own pair admittance y (the
# difference of the two node currents per volt of difference), 2 / y.
proc measure::shunt_ohms {admittance} {
    if {![is_number $admittance]} {
        error "the shunt resistor needs a number, not '$admittance'"
    }
    if {$admittance <= 0} {
        error "the mixer's pair admittance is $admittance S, so no resistor stands in for it"
    }
    return [expr {2.0 / $admittance}]
}

# Share of the mixer's baseband current that reaches a TIA of differential
# input impedance z_input ({re im}) rather than the shunt. For a tone above the
# LO the Q nodes lead the I nodes by a quarter period, so the Q pair adds
# j y_iq to the current drawn from the I pair.
proc measure::shunt_factor {z_input y_ii y_iq} {
    lassign $z_input re im
    foreach value [list $re $im $y_ii $y_iq] {
        if {![is_number $value]} {
            error "the shunt factor needs numbers, not '$value'"
        }
    }
    set loss_re [expr {1.0 + $re * $y_ii - $im * $y_iq}]
    set loss_im [expr {$re * $y_iq + $im * $y_ii}]
    set magnitude [expr {hypot($loss_re, $loss_im)}]
    if {$magnitude <= 0} {
        error "the shunt takes the whole baseband current"
    }
    return [expr {1.0 / $magnitude}]
}

# Magnitude of the differential baseband current that a running mixer delivers
# into its held nodes, from the node currents (jip jin jqp jqn) with the RF tone
# and without it. The I and Q pairs carry the IF in quadrature, so over a few
# LO periods their two values give its amplitude.
proc measure::held_current {tone still} {
    foreach currents [list $tone $still] {
        foreach name {jip jin jqp jqn} {
            if {![dict exists $currents $name] || ![is_number [dict get $currents $name]]} {
                error "the held current needs a current $name in both runs"
            }
        }
    }
    set pairs {}
    foreach pair {i q} {
        lappend pairs [expr {([dict get $tone j${pair}p] - [dict get $still j${pair}p]) \
            - ([dict get $tone j${pair}n] - [dict get $still j${pair}n])}]
    }
    return [expr {hypot([lindex $pairs 0], [lindex $pairs 1])}]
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
