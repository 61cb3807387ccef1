Subvane model block run: LNA compression at the RF tone, one switch held on

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VBIAS bias_en 0 {vdd}
VLNA lna_en 0 {vdd}
VCLAMP clamp 0 0

* SOURCE
VRF rf_emf 0 dc 0 sin(0 20m 5.254g)
RRF rf_emf rf_in 50

* LO HELD, PHASE 0 ON
VLO0   lob0   0 0
VLO90  lob90  0 {vdd}
VLO180 lob180 0 {vdd}
VLO270 lob270 0 {vdd}

* RECEIVER
* Wired as subvane_rx wires it, with a sense source between the coupling
* capacitor and the mixer.
XPAD rf_in 0 cparasitic c=80f
XLG rf_in in coil l=2.7n
XLS src 0 coil l=0.5n
XLD vdd lna_out coil l=2.5n
XLNA in src lna_out rf_lna iref_lna lna_en vdd 0 lna
VSENSE rf_lna rf 0
XLO0   lob0   g0   lna_en vddlo 0 lo_buffer
XLO90  lob90  g90  lna_en vddlo 0 lo_buffer
XLO180 lob180 g180 lna_en vddlo 0 lo_buffer
XLO270 lob270 g270 lna_en vddlo 0 lo_buffer
XWG0   g0   0 cparasitic c=20f
XWG90  g90  0 cparasitic c=20f
XWG180 g180 0 cparasitic c=20f
XWG270 g270 0 cparasitic c=20f
XCORE rf g0 g90 g180 g270 tail_i tail_q di_p di_n dq_p dq_n oip oin oqp oqn vdd 0 rx_core
XTIAEN tia_en clamp bias_en vdd 0 sg13g2_nor2b_1
XTIAI tail_i di_p di_n oip oin vcm iref_tia_i tia_en cm_i cm_i vdd 0 tia_amp
XTIAQ tail_q dq_p dq_n oqp oqn vcm iref_tia_q tia_en cm_q cm_q vdd 0 tia_amp
XWOIP oip 0 cparasitic c=30f
XWOIN oin 0 cparasitic c=30f
XWOQP oqp 0 cparasitic c=30f
XWOQN oqn 0 cparasitic c=30f
XBIAS bias_en iref_lna iref_tia_i iref_tia_q vdd 0 bias
XCLAMP clamp bias_en oip oin oqp oqn vcm vdd 0 clamp

* OUTPUT LOADS
RLI oip oin 10k
RLQ oqp oqn 10k
CLIP oip 0 2p
CLIN oin 0 2p
CLQP oqp 0 2p
CLQN oqn 0 2p

.control
set wr_singlescale
set wr_vecnames

* COMPRESSION
* EMF amplitudes for -30 and -15 dBm available. The input network settles
* within 2 ns, and the last 1.5 ns are fitted.
save i(vsense)
tran 2p 4n 2.5n 2p
let current = i(vsense)
wrdata lna_small.dat current
alter @vrf[sin] = [ 0 112.46m 5.254g ]
tran 2p 4n 2.5n 2p
let current = i(vsense)
wrdata lna_large.dat current
.endc
.end
