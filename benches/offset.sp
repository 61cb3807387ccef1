Subvane output offset with the LO stopped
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

* NO RF, LO STOPPED WITH EVERY SWITCH OPEN
RRF rf_in 0 50
VLO0   lob0   0 {vdd}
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

* OPERATING-POINT START
* Newton fails from the zero start, and dynamic gmin stepping then takes
* hundreds of iterations for each operating point. With every node outside
* the drawn core started near its rest value, Newton converges in 12 to 24.
.include receiver_nodesets.sp

.control
op
let vos_i_mv = (v(oip)-v(oin))*1e3
let vos_q_mv = (v(oqp)-v(oqn))*1e3
let vcm_out_v = (v(oip)+v(oin))/2
print vos_i_mv vos_q_mv vcm_out_v
.endc
.end
