Deck with the core
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.end
