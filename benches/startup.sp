Subvane start-up: bias after an EN edge and after a supply ramp, TIA common mode from both rails
.include ../spice/coil.sp
.include ../spice/lna.sp
.include ../spice/bias.sp
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.include ../spice/tia_amp.sp
.include ../spice/clamp.sp

* RECEIVER COPY
* Wired as subvane_rx wires it, with the three bias lines brought out so that
* the bench reads each current through a 0 V source. The LO is stopped with
* every switch open, and there is no RF.
.subckt rx_start EN CLAMP OIP OIN OQP OQN VCM LNA_BIAS LNA_LOAD TIA_I_BIAS TIA_I_LOAD TIA_Q_BIAS TIA_Q_LOAD VDD
RRF rf_in 0 50
XPAD rf_in 0 cparasitic c=80f
XLG rf_in in coil l=2.7n
XLS src 0 coil l=0.5n
XLD VDD lna_out coil l=2.5n
XLNA in src lna_out rf LNA_LOAD EN VDD 0 lna
XLO0   VDD g0   EN VDD 0 lo_buffer
XLO90  VDD g90  EN VDD 0 lo_buffer
XLO180 VDD g180 EN VDD 0 lo_buffer
XLO270 VDD g270 EN VDD 0 lo_buffer
XWG0   g0   0 cparasitic c=20f
XWG90  g90  0 cparasitic c=20f
XWG180 g180 0 cparasitic c=20f
XWG270 g270 0 cparasitic c=20f
XCORE rf g0 g90 g180 g270 tail_i tail_q di_p di_n dq_p dq_n OIP OIN OQP OQN VDD 0 rx_core
XTIAEN tia_en CLAMP EN VDD 0 sg13g2_nor2b_1
XTIAI tail_i di_p di_n OIP OIN VCM TIA_I_LOAD tia_en cm_i cm_i VDD 0 tia_amp
XTIAQ tail_q dq_p dq_n OQP OQN VCM TIA_Q_LOAD tia_en cm_q cm_q VDD 0 tia_amp
XWOIP OIP 0 cparasitic c=30f
XWOIN OIN 0 cparasitic c=30f
XWOQP OQP 0 cparasitic c=30f
XWOQN OQN 0 cparasitic c=30f
XBIAS EN LNA_BIAS TIA_I_BIAS TIA_Q_BIAS VDD 0 bias
XCLAMP CLAMP EN OIP OIN OQP OQN VCM VDD 0 clamp
RLI OIP OIN 10k
RLQ OQP OQN 10k
CLIP OIP 0 2p
CLIN OIN 0 2p
CLQP OQP 0 2p
CLQN OQN 0 2p
.ends rx_start

* BIAS COPY
* VDD ramps from zero over 10 us with every enable tied to it. EN then falls
* at 12 us for 1 us, which returns the bias to its zero-current state, and
* rises again at 13 us with VDD up. The LNA and both TIAs are enabled with
* the bias, so that each line carries its working current.
VDDB vdd_b 0 pwl(0 0 10u {vdd})
VENB en_b 0 pwl(0 0 10u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd})
VCLB clamp_b 0 0
XB en_b clamp_b bip bin bqp bqn vcm_b lna_b lna_load_b tia_i_b tia_i_load_b tia_q_b tia_q_load_b vdd_b rx_start
VILB lna_b lna_load_b 0
VIIB tia_i_load_b tia_i_b 0
VIQB tia_q_load_b tia_q_b 0

* TIA COPIES
* Enabled with the clamp released from the start. Both outputs of each TIA
* are held at VDD in one copy and at VSS in the other through the initial
* operating point.
VDDT vdd_t 0 {vdd}
VCLT clamp_t 0 0
XH vdd_t clamp_t hip hin hqp hqn vcm_h lna_h lna_h tia_i_h tia_i_h tia_q_h tia_q_h vdd_t rx_start
XL vdd_t clamp_t lip lin lqp lqn vcm_l lna_l lna_l tia_i_l tia_i_l tia_q_l tia_q_l vdd_t rx_start
.ic v(hip)={vdd} v(hin)={vdd} v(hqp)={vdd} v(hqn)={vdd}
.ic v(lip)=0 v(lin)=0 v(lqp)=0 v(lqn)=0

.control
set noaskquit
save v(vdd_b) i(vilb) i(viib) i(viqb) v(hip) v(hin) v(hqp) v(hqn) v(vcm_h) v(lip) v(lin) v(lqp) v(lqn) v(vcm_l)
tran 5n 14.5u

* FINAL BIAS CURRENTS
* Supply ramp before EN falls, EN edge over the last 300 ns, power-down just
* before the edge.
meas tran lna_ramp avg i(vilb) from=11.5u to=12u
meas tran tia_i_ramp avg i(viib) from=11.5u to=12u
meas tran tia_q_ramp avg i(viqb) from=11.5u to=12u
meas tran lna_edge avg i(vilb) from=14.2u to=14.5u
meas tran tia_i_edge avg i(viib) from=14.2u to=14.5u
meas tran tia_q_edge avg i(viqb) from=14.2u to=14.5u
meas tran lna_off avg i(vilb) from=12.5u to=13u
meas tran tia_i_off avg i(viib) from=12.5u to=13u
meas tran tia_q_off avg i(viqb) from=12.5u to=13u

* A bias stuck at zero would sit within its band from the start, so each
* final current is checked against the EN-edge case and against power-down.
let ramp_ratio = vector(3)
let ramp_ratio[0] = lna_ramp/lna_edge
let ramp_ratio[1] = tia_i_ramp/tia_i_edge
let ramp_ratio[2] = tia_q_ramp/tia_q_edge
let on_off = vector(3)
let on_off[0] = abs(lna_edge/lna_off)
let on_off[1] = abs(tia_i_edge/tia_i_off)
let on_off[2] = abs(tia_q_edge/tia_q_off)
let ramp_deviation = vecmax(abs(ramp_ratio-1))
let on_off_ratio = vecmin(on_off)
print ramp_deviation on_off_ratio
if ramp_deviation > 0.2
  echo "Error: a bias current after the supply ramp is more than 20% from the EN-edge case"
end
if on_off_ratio < 10
  echo "Error: a bias current after the EN edge is under 10 times its power-down leakage"
end

* BIAS SETTLING
* Each error is the worst of the three currents against its own final value.
* Both times are the last exit from the 5% band, counted from VDD reaching
* 1.08 V (just under it, so that a 1.08 V corner still crosses) or from the
* EN edge.
let err_lna = abs(i(vilb)/lna_ramp-1)
let err_i = abs(i(viib)/tia_i_ramp-1)
let err_q = abs(i(viqb)/tia_q_ramp-1)
let err_two = (err_lna+err_i+abs(err_lna-err_i))/2
let err_ramp = (err_two+err_q+abs(err_two-err_q))/2
let err_lna = abs(i(vilb)/lna_edge-1)
let err_i = abs(i(viib)/tia_i_edge-1)
let err_q = abs(i(viqb)/tia_q_edge-1)
let err_two = (err_lna+err_i+abs(err_lna-err_i))/2
let err_edge = (err_two+err_q+abs(err_two-err_q))/2
meas tran supply_up when v(vdd_b)=1.0799 rise=1
meas tran ramp_settled when err_ramp=0.05 cross=last from=0 to=12u
meas tran edge_settled when err_edge=0.05 cross=last from=13u to=14.5u
let ramp_ns = (ramp_settled-supply_up)*1e9
let settle_ramp_ns = (ramp_ns+abs(ramp_ns))/2
let settle_edge_ns = (edge_settled-13u)*1e9
let settle_ns = (settle_ramp_ns+settle_edge_ns+abs(settle_ramp_ns-settle_edge_ns))/2
print settle_edge_ns settle_ramp_ns settle_ns

* TIA OUTPUTS
* Each output is timed to 5 mV of its own final value, the mean over the
* last 500 ns, and each final common mode must lie within 20 mV of VCM.
let start = vector(8)
let final = vector(8)
let common = vector(4)
let index = 0
foreach copy h l
  meas tran vcm_end avg v(vcm_{$copy}) from=14u to=14.5u
  foreach side ip in qp qn
    meas tran out_end avg v({$copy}{$side}) from=14u to=14.5u
    let err_out = abs(v({$copy}{$side})-out_end)
    meas tran out_settled when err_out=5m cross=last
    let start[index] = out_settled
    let final[index] = out_end
    let index = index+1
  end
  let common[index/2-2] = (final[index-4]+final[index-3])/2-vcm_end
  let common[index/2-1] = (final[index-2]+final[index-1])/2-vcm_end
end
let cm_error_mv = vecmax(abs(common))*1e3
print cm_error_mv
if cm_error_mv > 20
  echo "Error: a TIA output common mode ends more than 20 mV from VCM"
end
let tia_cm_start_ns = vecmax(start)*1e9
print tia_cm_start_ns
.endc
.end
