package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] crossed.tcl]

namespace eval two_tone {
    variable command "signoff sim runs/two_tone.toml two_tone"
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable sides {i_low i_high q_low q_high}
}

proc two_tone::names {} {
    variable sides
    set names {tone_dbm iip3_dbm}
    foreach side $sides {
        lappend names fund_${side}_v im3_${side}_v im3_${side}_dbc iip3_${side}_dbm
    }
    return $names
}

# RUN FOLDERS

# signoff sim names each run of a sweep CORNER_NAME_VALUE_NAME_VALUE..., its
# parameters in alphabetical order and each value as it parsed it (-40.0 for
# -40). Returns the folder of this corner and tone level, or nothing.
proc two_tone::run_folder {runs corner level} {
    variable number
    set found {}
    foreach folder [lsort [glob -nocomplain -type d -directory $runs ${corner}_*]] {
        set parameters [string range [file tail $folder] [string length $corner]+1 end]
        if {[regexp "(?:^|_)tone_dbm_(${number})(?:_\[a-z\]|\$)" $parameters -> value] && $value == $level} {
            lappend found $folder
        }
    }
    if {[llength $found] > 1} {
        error "more than one run of $corner at $level dBm: [join [lmap folder $found {file tail $folder}] {, }]"
    }
    return [lindex $found 0]
}

# The figures that a post printed, as a dict in the order printed.
proc two_tone::figures {text} {
    set figures [dict create]
    foreach pair [crossed::figures $text] {
        regexp {^([^=]+)=(.*)$} $pair -> name value
        dict set figures $name $value
    }
    return $figures
}

# FIGURES

# The channel and side with the lowest IIP3.
proc two_tone::worse_side {figures} {
    variable sides
    set worst {}
    foreach side $sides {
        set intercept [dict get $figures iip3_${side}_dbm]
        if {$worst eq "" || $intercept < $lowest} {
            set worst $side
            set lowest $intercept
        }
    }
    return $worst
}

# Growth of an IM3 product in dB per dB of tone level, 3 for a cubic.
proc two_tone::slope {low_level low_product high_level high_product} {
    foreach value [list $low_product $high_product] {
        if {![string is double -strict $value] || $value <= 0} {
            error "an IM3 slope needs products above zero, not '$value'"
        }
    }
    if {$high_level == $low_level} {
        error "an IM3 slope needs two different tone levels"
    }
    return [expr {20.0 * log10($high_product / $low_product) / ($high_level - $low_level)}]
}

# RECORD

# Writes the record from the run folders under 'runs', for each corner the
# figures of both tone levels and a line on the side that sets the IIP3 at
# the lower level. Returns the text and the gaps: runs missing, or missing a
# figure. Each gap is written as such.
proc two_tone::record {commit date runs corners levels} {
    variable command
    foreach {word name} [list $commit commit $date date] {
        if {[string trim $word] eq ""} {
            error "no $name is given for the record"
        }
    }
    if {[llength $levels] != 2} {
        error "the record needs two tone levels, not '$levels'"
    }
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "a tone level must be a number in dBm, not '$level'"
        }
    }
    set levels [lsort -real $levels]
    lassign $levels low high
    if {$low == $high} {
        error "the two tone levels are both $low dBm"
    }
    if {![llength $corners]} {
        error "the record needs at least one corner"
    }

    set gaps {}
    set text {}
    lappend text "# make two-tone at commit $commit, $date" \
        "# $command --corner [join $corners ,] --at tone_dbm=[join $levels ,]"
    foreach corner $corners {
        lappend text "" "# [string toupper $corner]"
        set complete {}
        foreach level $levels {
            set folder [run_folder $runs $corner $level]
            set log [file join $folder post.log]
            if {$folder eq "" || ![file exists $log]} {
                lappend text "$corner $level dBm: no run"
                lappend gaps "$corner $level dBm: no run"
                continue
            }
            set posted [crossed::read_text $log]
            if {[catch {figures $posted} figures]} {
                error "$log: $figures"
            }
            set missing [lmap name [names] {
                if {[dict exists $figures $name]} continue
                set name
            }]
            if {[llength $missing]} {
                set line "$corner $level dBm: no [join $missing {, }]"
                if {[llength $missing] == [llength [names]]} {
                    set line "$corner $level dBm: no figure"
                }
                if {[regexp -line {^Error: .*$} $posted message]} {
                    append line " ($message)"
                }
                lappend text $line
                lappend gaps "$corner $level dBm: no figure"
                continue
            }
            if {abs([dict get $figures tone_dbm] - $level) > 0.01} {
                error "$log: the run's tones are at [dict get $figures tone_dbm] dBm, not $level"
            }
            lappend text "$corner $level dBm: [join [lmap name [names] {string cat $name = [dict get $figures $name]}] {, }]"
            lappend complete $figures
        }
        if {[llength $complete] != 2} continue

        # Worse side at the lower level
        lassign $complete quiet loud
        set side [worse_side $quiet]
        set slope [slope $low [dict get $quiet im3_${side}_v] $high [dict get $loud im3_${side}_v]]
        set line "$corner $side, worse at $low dBm:"
        foreach {label name} [list fund_v fund_${side}_v im3_v im3_${side}_v iip3_dbm iip3_${side}_dbm] {
            append line " $label [dict get $quiet $name] and [dict get $loud $name],"
        }
        append line [format " im3_slope %.3f dB/dB" $slope]
        lappend text $line
        lappend text "$corner iip3_dbm, every side: [dict get $quiet iip3_dbm] at $low dBm and [dict get $loud iip3_dbm] at $high dBm"
    }
    return [list [join $text \n]\n $gaps]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "two_tone.tcl"} {
    if {[llength $::argv] != 6} {
        puts stderr "usage: tclsh scripts/two_tone.tcl RECORD COMMIT DATE RUNS CORNERS LEVELS"
        exit 2
    }
    lassign $::argv path commit date runs corners levels
    if {[catch {crossed::save $path [two_tone::record $commit $date $runs $corners $levels]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
