package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts verilog_to_spice.tcl]
set cases [file join $here cases]

proc case {name} {
    to_spice::read_text [file join $::cases $name] case
}

proc convert {name} {
    set netlist [to_spice::read_netlist [case $name]]
    set cells [to_spice::kit_cells [case gates.spice]]
    to_spice::subcircuit $netlist $cells tiny_cells {CLK A Y}
}

test kit-pins {pin orders of the kit's cells, continuation lines joined} -body {
    set cells [to_spice::kit_cells [case gates.spice]]
    list [dict get $cells sg13g2_inv_1] [dict get $cells sg13g2_dfrbpq_1]
} -result {{Y A VDD VSS} {Q CLK D RESET_B VDD VSS}}

test convert-known {a known netlist in the kit's pin order, names made safe} -body {
    convert gates.v
} -result {.subckt tiny_cells CLK A Y VDD VSS
Xq_0___DFF_ q_0_ CLK _1_ A VDD VSS sg13g2_dfrbpq_1
X_2_ Y q_0_ VDD VSS sg13g2_inv_1
X_3_ _1_ VDD VSS sg13g2_tiehi
.ends tiny_cells}

test convert-ports {a port order that differs from the module fails} -body {
    set netlist [to_spice::read_netlist [case gates.v]]
    to_spice::subcircuit $netlist [to_spice::kit_cells [case gates.spice]] tiny_cells {CLK A}
} -returnCodes error -match glob -result {the module's ports * differ from CLK A}

test convert-unknown-cell {a cell that the kit lacks fails} -body {
    convert gates_unknown_cell.v
} -returnCodes error -result {cell sg13g2_inv_9 of _2_ is not in the kit's library}

test convert-open-pin {an open pin fails} -body {
    convert gates_open_pin.v
} -returnCodes error -result {pin A of _2_ is left open}

test convert-assign {an assignment fails} -body {
    convert gates_assign.v
} -returnCodes error -match glob -result {*assignments are not converted}

test convert-truncated {a netlist without endmodule fails} -body {
    convert gates_truncated.v
} -returnCodes error -result {module tiny has no endmodule}

test convert-missing {a missing netlist fails} -body {
    case no_such_netlist.v
} -returnCodes error -match glob -result {no case at *}

cleanupTests
