package require Tcl 8.6

namespace eval benches {}

proc benches::read_text {path} {
    if {![file readable $path]} {
        error "no configuration at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# Names of the [[bench]] tables in a configuration, in their order. Only the
# lines that this needs are read: table headers and each bench's name key.
proc benches::names {text} {
    set names {}
    set in_bench 0
    set named 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        # Table headers
        if {[string index $line 0] eq "\["} {
            if {$in_bench && !$named} {
                error "a bench above line $number has no name"
            }
            set in_bench [regexp {^\[\[\s*bench\s*\]\]\s*(#.*)?$} $line]
            set named 0
            continue
        }
        if {!$in_bench || ![regexp {^name\s*=} $line]} continue

        # Bench names
        if {![regexp {^name\s*=\s*(?:"([^"]*)"|'([^']*)')\s*(#.*)?$} $line -> double single]} {
            error "line $number holds a bench name that is not a plain string: $line"
        }
        set name [expr {$double ne "" ? $double : $single}]
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $name]} {
            error "line $number names a bench '$name', which can't be a make target"
        }
        if {$named} {
            error "line $number names a bench twice"
        }
        if {$name in $names} {
            error "the bench $name is declared twice"
        }
        lappend names $name
        set named 1
    }
    if {$in_bench && !$named} {
        error "the last bench has no name"
    }
    if {[llength $names] == 0} {
        error "the configuration declares no bench"
    }
    return $names
}

if {[info exists ::argv0] && [file tail $::argv0] eq "benches.tcl"} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh scripts/benches.tcl CONFIG"
        exit 2
    }
    if {[catch {puts [join [benches::names [benches::read_text [lindex $::argv 0]]]]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
