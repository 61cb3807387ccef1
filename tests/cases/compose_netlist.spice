* two cells as a signoff netlist defines them
.subckt rx_core RF G0 VDD VSS
.ends rx_core
.SUBCKT LNA IN OUT VDD VSS
.ENDS LNA
