Subvane input match over 5.15 to 5.35 GHz, LOB_0 held on
.include ../spice/coil.sp
.include ../spice/lna.sp
.include ../spice/bias.sp
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.include ../spice/tia_amp.sp
.include ../spice/clamp.sp
.include ../spice/subvane_rx.sp

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VBIAS bias_en 0 {vdd}
VLNA lna_en 0 {vdd}
VCLAMP clamp 0 0

* 1 V BEHIND 50 OHM, SO S11 = 2 V(RF_IN) - 1
VRF rf_emf 0 dc 0 ac 1
RRF rf_emf rf_in 50

* LO HELD, PHASE 0 ON
VLO0   lob0   0 0
VLO90  lob90  0 {vdd}
VLO180 lob180 0 {vdd}
VLO270 lob270 0 {vdd}

XRX rf_in lob0 lob90 lob180 lob270 bias_en lna_en clamp oip oin oqp oqn vdd vddlo 0 subvane_rx

* OUTPUT LOADS
RLI oip oin 10k
RLQ oqp oqn 10k
CLIP oip 0 2p
CLIN oin 0 2p
CLQP oqp 0 2p
CLQN oqn 0 2p

.ac lin 21 5.15e9 5.35e9

.control
set wr_singlescale
set wr_vecnames
run
let vr = real(v(rf_in))
let vi = imag(v(rf_in))
wrdata s11.dat vr vi
.endc
.end
