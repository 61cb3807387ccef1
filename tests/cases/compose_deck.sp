Compose case: a deck that includes two cells and a top level
.include ../spice/lna.sp
.include ../spice/rx_core.sp
.include ../spice/subvane_rx.sp
.include /abs/other.sp

.param tstop=1n
.end
