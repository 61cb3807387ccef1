Subvane LNA noise figure at 5.25 GHz, loaded by the mixer and TIA with LOB_0 held on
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

* SOURCE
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

* The LNA output is the current through its coupling capacitor, which is
* proportional to the voltage across it. The RF node voltage is printed
* beside it, and counts the on switch's own channel noise as well.
.noise v(xrx.lna_out,xrx.rf) VRF lin 1 5.25e9 5.25e9

.control
set wr_singlescale
set wr_vecnames
run
let inoise = inoise_spectrum
wrdata noise.dat inoise
noise v(xrx.rf) VRF lin 1 5.25e9 5.25e9
let inoise = inoise_spectrum
wrdata noise_rf.dat inoise
.endc
.end
