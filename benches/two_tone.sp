Subvane two tones: RF tones 4.0 and 4.5 MHz above a running LO, whole receiver on transistors
.include ../spice/coil.sp
.include ../spice/lna.sp
.include ../spice/bias.sp
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.include ../spice/tia_amp.sp
.include ../spice/clamp.sp
.include ../spice/subvane_rx.sp

.param flo=5.25e9 period={1/flo} edge=20p
.param f_low=4e6 f_high=4.5e6
.param tone_dbm=-40                              ; available power of each tone
.param emf={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
.param tstop=1.15u fit_from=150n

* FOR THE POST
.csparam lo_hz={flo}
.csparam low_hz={f_low}
.csparam high_hz={f_high}
.csparam tone_emf={emf}
.csparam tone_level={tone_dbm}
.csparam fit_start={fit_from}

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VBIAS bias_en 0 {vdd}
VLNA lna_en 0 {vdd}
VCLAMP clamp 0 0

* RF SOURCE, TWO TONES BEHIND ONE 50 OHM
VRFL rf_emf rf_mid dc 0 sin(0 {emf} {flo+f_low})
VRFH rf_mid 0 dc 0 sin(0 {emf} {flo+f_high})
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

* OUTPUTS AND SETTINGS FOR THE POST
let vi = v(oip)-v(oin)
let vq = v(oqp)-v(oqn)
wrdata two_tone.dat vi vq
echo "lo_hz $&lo_hz" > two_tone.txt
echo "low_hz $&low_hz" >> two_tone.txt
echo "high_hz $&high_hz" >> two_tone.txt
echo "emf $&tone_emf" >> two_tone.txt
echo "tone_dbm $&tone_level" >> two_tone.txt
echo "fit_from $&fit_start" >> two_tone.txt
.endc
.end
