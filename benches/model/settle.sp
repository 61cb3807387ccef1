Subvane model block run: TIA outputs from the deepest power-down state through the precharge and the clamp release, every switch off

* clamp_count is set by the model script from the sequencer's RTL.
.param edge=100p reset=20n bias_rise=100n
.param release={bias_rise+clamp_count*20n}
.param tstop={release+700n}

* SUPPLIES AND ENABLES
* The operating point has every enable low and the clamp open, as the
* wakeup bench's co-simulated sequencer leaves them, so the outputs start
* where leakage puts them. The clamp closes with the reset, the bias and the
* precharge start with BIAS_EN, and the clamp lets go clamp_count clock
* periods later, as the sequencer does.
VDD vdd 0 {vdd}
VBIAS bias_en 0 pwl(0 0 {bias_rise} 0 {bias_rise+edge} {vdd})
VCLAMP clamp 0 pwl(0 0 {reset} 0 {reset+edge} {vdd} {release} {vdd} {release+edge} 0)

* RF SIDE STAND-IN
VG0   g0   0 0
VG90  g90  0 0
VG180 g180 0 0
VG270 g270 0 0
VRF rf_dc 0 {vdd/4}
RRF rf rf_dc 100

* BASEBAND BLOCKS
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
RLNA iref_lna 0 10k    ; stands in for the LNA mirror diode

* OUTPUT LOADS
RLI oip oin 10k
RLQ oqp oqn 10k
CLIP oip 0 2p
CLIN oin 0 2p
CLQP oqp 0 2p
CLQN oqn 0 2p

.save v(clamp) v(bias_en) v(vcm) v(oip) v(oin) v(oqp) v(oqn)
.tran 0.2n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
run
let out_ip = v(oip)
let out_in = v(oin)
let out_qp = v(oqp)
let out_qn = v(oqn)
let clamp_v = v(clamp)
let bias_en_v = v(bias_en)
let vcm = v(vcm)
wrdata settle.dat clamp_v bias_en_v vcm out_ip out_in out_qp out_qn
.endc
.end
