package require Tcl 8.6

namespace eval crossed {
    variable config runs/crossed.toml
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable named {receive {gain_db gain_i_db gain_q_db quadrature_deg}}  ;# figures every crossing must give
}

proc crossed::read_text {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# SIGNOFF OUTPUT

# The lines of one bench's signoff sim output that the record keeps: each
# run's summary, any verdict, and the netlists that the runs used.
proc crossed::verdicts {bench text} {
    set kept {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match "$bench *" $line] || [string match "SIGNOFF*" $line]} {
            lappend kept $line
        } elseif {[regexp {^Not a sign-off\. ([^;]+)} $line -> netlists]} {
            lappend kept "$bench: $netlists"
        }
    }
    return $kept
}

# The data rows of a spec/table.md, which must begin with its header and rule.
proc crossed::table_rows {text} {
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        string trimright $line
    }]
    if {![string match "| Row | *" [lindex $lines 0]] || ![string match "|---*" [lindex $lines 1]]} {
        error "the table does not begin with its header and rule"
    }
    set rows [lrange $lines 2 end]
    foreach row $rows {
        if {![string match "| * |" $row]} {
            error "a line of the table is not a row: $row"
        }
    }
    return $rows
}

# The lines 'name = value' of an ngspice run log, as name=value in the order
# printed. Only a line whose value begins like a number is a figure, and it
# must then be a number, or the real and imaginary parts that print gives.
proc crossed::figures {text} {
    variable number
    set figures {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) +=\s+([-+0-9.]\S*)} $line -> name value]} continue
        if {![regexp "^${number}(,${number})?\$" $value]} {
            error "line $line_number gives '$value' for $name"
        }
        lappend figures $name=$value
    }
    return $figures
}

# The figures of one run that a bench must give, each exactly once, from
# its name=value list. Returns a record line and a gap, which is empty when
# every name is found.
proc crossed::pick {bench corner figures names} {
    set found {}
    set missing {}
    foreach name $names {
        set values [lmap figure $figures {
            if {![string match $name=* $figure]} continue
            set figure
        }]
        if {[llength $values] == 1} {
            lappend found [lindex $values 0]
        } elseif {![llength $values]} {
            lappend missing "no $name"
        } else {
            lappend missing "$name given [llength $values] times"
        }
    }
    if {[llength $missing]} {
        set line "$bench $corner: [join $missing {, }]"
        return [list $line $line]
    }
    return [list "$bench $corner: [join $found {, }]" ""]
}

# RECORD

# Writes the record from the bench logs in 'logs' (BENCH.log) and the run
# folders under 'runs'. Returns the gaps: benches with no output or table,
# runs with no run log or no figure, and runs that lack one of their bench's
# named figures or give it twice. Each gap is written as such.
proc crossed::record {commit date logs runs corners benches} {
    variable config
    variable named
    foreach {word name} [list $commit commit $date date] {
        if {[string trim $word] eq ""} {
            error "no $name is given for the record"
        }
    }
    if {![llength $corners] || ![llength $benches]} {
        error "the record needs at least one corner and one bench"
    }
    set gaps {}
    set text {}
    lappend text "# make crossed at commit $commit, $date, no mismatch" \
        "# signoff sim $config BENCH --corner [join $corners ,] --samples 0" ""

    # Verdicts
    lappend text "# VERDICTS"
    foreach bench $benches {
        set log [file join $logs $bench.log]
        set kept {}
        if {[file exists $log]} {
            set kept [verdicts $bench [read_text $log]]
        }
        if {![llength [lsearch -all -inline -glob $kept "$bench *"]]} {
            lappend kept "$bench: no output"
            lappend gaps "$bench: no output"
        }
        lappend text {*}$kept
    }

    # Rows
    lappend text "" "# ROWS"
    foreach bench $benches {
        set table [file join $runs crossed.sim.$bench spec table.md]
        if {![file exists $table]} {
            lappend text "$bench: no table"
            lappend gaps "$bench: no table"
            continue
        }
        if {[catch {table_rows [read_text $table]} rows]} {
            error "$table: $rows"
        }
        lappend text {*}$rows
    }

    # Figures
    lappend text "" "# FIGURES"
    set picked {}
    foreach bench $benches {
        foreach corner $corners {
            # A deck's run prints into run.log and its post into post.log,
            # and a command bench prints into command.log.
            set folder [file join $runs crossed.sim.$bench spec $bench $corner]
            set outputs [lmap name {run.log post.log command.log} {
                set log [file join $folder $name]
                if {![file exists $log]} continue
                set log
            }]
            set lack ""
            if {![file exists [file join $folder run.log]] && ![file exists [file join $folder command.log]]} {
                set lack "no run log"
            }
            set figures {}
            if {$lack eq ""} {
                foreach log $outputs {
                    if {[catch {figures [read_text $log]} more]} {
                        error "$log: $more"
                    }
                    lappend figures {*}$more
                }
                if {![llength $figures]} {
                    set lack "no figure"
                }
            }
            if {$lack ne ""} {
                lappend text "$bench $corner: $lack"
                lappend gaps "$bench $corner: $lack"
                if {[dict exists $named $bench]} {
                    lappend picked "$bench $corner: $lack" ""
                }
                continue
            }
            lappend text "$bench $corner: [join $figures {, }]"
            if {[dict exists $named $bench]} {
                lappend picked {*}[pick $bench $corner $figures [dict get $named $bench]]
            }
        }
    }

    # Named figures
    if {[llength $picked]} {
        lappend text "" "# NAMED FIGURES"
        foreach {line gap} $picked {
            lappend text $line
            if {$gap ne ""} {
                lappend gaps $gap
            }
        }
    }
    return [list [join $text \n]\n $gaps]
}

# Writes a record as {text gaps}. A record with gaps is still written, so
# that it shows them, and then fails.
proc crossed::save {path record} {
    lassign $record text gaps
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    if {[llength $gaps]} {
        error "the record $path has gaps: [join $gaps {; }]"
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "crossed.tcl"} {
    if {[llength $::argv] != 7} {
        puts stderr "usage: tclsh scripts/crossed.tcl RECORD COMMIT DATE LOGS RUNS CORNERS BENCHES"
        exit 2
    }
    lassign $::argv path commit date logs runs corners benches
    if {[catch {crossed::save $path [crossed::record $commit $date $logs $runs $corners $benches]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
