package require Tcl 8.6

namespace eval crossed {
    variable config runs/crossed.toml
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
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

# RECORD

# Writes the record from the bench logs in 'logs' (BENCH.log) and the run
# folders under 'runs'. Returns the gaps: benches with no output or table,
# and runs with no run log or no figure. Each gap is written as such.
proc crossed::record {commit date logs runs corners benches} {
    variable config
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
    foreach bench $benches {
        foreach corner $corners {
            set log [file join $runs crossed.sim.$bench spec $bench $corner run.log]
            if {![file exists $log]} {
                lappend text "$bench $corner: no run log"
                lappend gaps "$bench $corner: no run log"
                continue
            }
            if {[catch {figures [read_text $log]} figures]} {
                error "$log: $figures"
            }
            # A bench with a post prints its own figures into post.log
            set post [file join [file dirname $log] post.log]
            if {[file exists $post]} {
                if {[catch {figures [read_text $post]} more]} {
                    error "$post: $more"
                }
                lappend figures {*}$more
            }
            if {![llength $figures]} {
                lappend text "$bench $corner: no figure"
                lappend gaps "$bench $corner: no figure"
                continue
            }
            lappend text "$bench $corner: [join $figures {, }]"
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
