Subvane model block run: whole receiver on transistors, RF tone 4 MHz above a running LO
.include ../../spice/subvane_rx.sp

.param flo=5.25e9 period={1/flo} edge=20p
.param frf={flo+4e6}
.param emf={sqrt(8*50*100e-9)}    ; -40 dBm available from 50 ohm
.param tstop=170n

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VBIAS bias_en 0 {vdd}
VLNA lna_en 0 {vdd}
VCLAMP clamp 0 0

* RF SOURCE
VRF rf_emf 0 dc 0 sin(0 {emf} {frf})
RRF rf_emf rf_in 50

* LO, ACTIVE-LOW 25% PULSES
VLO0   lo0   0 pulse({vdd} 0 {0.25*period} {edge} {edge} {period/4-edge} {period})
VLO90  lo90  0 pulse({vdd} 0 {0.50*period} {edge} {edge} {period/4-edge} {period})
VLO180 lo180 0 pulse({vdd} 0 {0.75*period} {edge} {edge} {period/4-edge} {period})
VLO270 lo270 0 pulse({vdd} 0 {1.00*period} {edge} {edge} {period/4-edge} {period})
RLO0   lo0   lob0   50
RLO90  lo90  lob90  50
RLO180 lo180 lob180 50
RLO270 lo270 lob270 50

XRX rf_in lob0 lob90 lob180 lob270 bias_en lna_en clamp oip oin oqp oqn vdd vddlo 0 subvane_rx

* OUTPUT LOADS
RLI oip oin 10k
RLQ oqp oqn 10k
CLIP oip 0 2p
CLIN oin 0 2p
CLQP oqp 0 2p
CLQN oqn 0 2p

.save v(oip) v(oin) v(oqp) v(oqn)
.tran 5p {tstop} 0 5p

.control
set wr_singlescale
set wr_vecnames
run
let vi = v(oip)-v(oin)
let vq = v(oqp)-v(oqn)
wrdata chain.dat vi vq
.endc
.end
