Deck of the LO buffer alone
.include ../../spice/lo_buffer.sp
* rx_core.sp is not included here
.end
