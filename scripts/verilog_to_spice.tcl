package require Tcl 8.6

namespace eval to_spice {
    variable supplies {VDD VSS}
}

# KIT CELLS

# Returns a dict from each subcircuit name to its list of pins.
proc to_spice::kit_cells {text} {
    set cells [dict create]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            dict set cells [lindex $words 1] [lrange $words 2 end]
        }
    }
    if {[dict size $cells] == 0} {
        error "the cell library holds no subcircuit"
    }
    return $cells
}

# VERILOG

# Net names as written by the flow: plain, with a bit index, or escaped.
proc to_spice::net_name {word} {
    set word [string trim $word]
    if {[regexp {^\\(\S+)$} $word -> name]} {
        return $name
    }
    if {[regexp {^[A-Za-z_][\w$]*(\[\d+\])?$} $word]} {
        return $word
    }
    error "'$word' is not a net name"
}

# Reads one flat gate-level module. Returns a dict with name, ports (name to
# direction, in order) and instances (a list of {cell name connections}).
proc to_spice::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set module ""
    set ports [dict create]
    set instances {}
    set ended 0
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {$ended} {
            error "text after endmodule: '$statement'"
        }
        if {[regexp {^module ([A-Za-z_]\w*)\s*\((.*)\)$} $statement -> module header]} {
            foreach port [split $header ","] {
                dict set ports [net_name $port] ""
            }
            continue
        }
        if {$module eq ""} {
            error "'$statement' before the module header"
        }
        if {[regexp {^endmodule ?(.*)$} $statement -> rest]} {
            set ended 1
            set statement [string trim $rest]
            if {$statement eq ""} continue
            error "text after endmodule: '$statement'"
        }
        if {[regexp {^(input|output|inout) (.+)$} $statement -> direction names]} {
            if {[string match {\[*} $names]} {
                error "bus port '$names' is not supported"
            }
            foreach name [split $names ","] {
                set name [net_name $name]
                if {![dict exists $ports $name]} {
                    error "$direction $name is not in the module header"
                }
                dict set ports $name $direction
            }
            continue
        }
        if {[regexp {^wire } $statement]} continue
        if {[regexp {^assign } $statement]} {
            error "'$statement': assignments are not converted"
        }
        if {![regexp {^([A-Za-z_]\w*) (\\\S+|[A-Za-z_][\w$]*) ?\((.*)\)$} $statement -> cell name body]} {
            error "'$statement' is not a cell instance"
        }
        set connections [dict create]
        set body [string trim $body]
        while {$body ne ""} {
            if {![regexp {^\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)\s*,?\s*(.*)$} $body -> pin net body]} {
                error "instance [net_name $name] has '$body' where a pin belongs"
            }
            if {[string trim $net] eq ""} {
                error "pin $pin of [net_name $name] is left open"
            }
            dict set connections $pin [net_name $net]
        }
        lappend instances [list $cell [net_name $name] $connections]
    }
    if {$module eq ""} {
        error "no module in the netlist"
    }
    if {!$ended} {
        error "module $module has no endmodule"
    }
    dict for {port direction} $ports {
        if {$direction eq ""} {
            error "port $port has no direction"
        }
    }
    dict create name $module ports $ports instances $instances
}

# SPICE

proc to_spice::spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name "_" name
    return $name
}

# Writes the module as one subcircuit of kit cells with the ports in the order given.
proc to_spice::subcircuit {netlist cells subcircuit_name port_order} {
    variable supplies
    set ports [dict get $netlist ports]
    if {[lsort [dict keys $ports]] ne [lsort $port_order]} {
        error "the module's ports [dict keys $ports] differ from [join $port_order]"
    }
    set seen [dict create]
    foreach name $port_order {
        dict set seen [spice_name $name] $name
    }
    set lines [list ".subckt $subcircuit_name [join $port_order] [join $supplies]"]
    set names [dict create]
    foreach instance [dict get $netlist instances] {
        lassign $instance cell name connections
        if {![dict exists $cells $cell]} {
            error "cell $cell of $name is not in the kit's library"
        }
        set instance_name X[spice_name $name]
        if {[dict exists $names $instance_name]} {
            error "instances $name and [dict get $names $instance_name] both become $instance_name"
        }
        dict set names $instance_name $name
        set nodes {}
        foreach pin [dict get $cells $cell] {
            if {$pin in $supplies} {
                lappend nodes $pin
                continue
            }
            if {![dict exists $connections $pin]} {
                error "pin $pin of $name ($cell) is not connected"
            }
            set net [dict get $connections $pin]
            set node [spice_name $net]
            if {[dict exists $seen $node] && [dict get $seen $node] ne $net} {
                error "nets $net and [dict get $seen $node] both become $node"
            }
            dict set seen $node $net
            lappend nodes $node
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $cells $cell]} {
                error "$cell has no pin $pin (instance $name)"
            }
        }
        lappend lines "$instance_name [join $nodes] $cell"
    }
    lappend lines ".ends $subcircuit_name"
    return [join $lines \n]
}

proc to_spice::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

if {[info exists ::argv0] && [file tail $::argv0] eq "verilog_to_spice.tcl"} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: tclsh scripts/verilog_to_spice.tcl NETLIST.v CELLS.spice SUBCIRCUIT \"PORT ...\""
        exit 2
    }
    lassign $::argv netlist_path cells_path subcircuit_name port_order
    if {[catch {
        set netlist [to_spice::read_netlist [to_spice::read_text $netlist_path "gate-level netlist"]]
        set cells [to_spice::kit_cells [to_spice::read_text $cells_path "cell library"]]
        set text [to_spice::subcircuit $netlist $cells $subcircuit_name $port_order]
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
    puts "* Generated by scripts/verilog_to_spice.tcl from $netlist_path, do not edit"
    puts $text
}
