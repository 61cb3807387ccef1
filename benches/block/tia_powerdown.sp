Subvane TIA block testbench, TIA, clamp and core current in power-down
.include ../../spice/rx_core.sp
.include ../../spice/tia_amp.sp
.include ../../spice/clamp.sp

* SUPPLY AND CONTROLS
VDD VDD 0 {vdd}
VEN EN 0 0
VCL CLAMP 0 {vdd}

* RF SIDE STAND-IN
* Switch gates are static, and the RF node sits at VDD/4 through 100 ohm. The
* node is driven from its own source because tying it to the divider would
* move the CMFB reference with the output common mode.
VG0   G0   0 0
VG90  G90  0 0
VG180 G180 0 0
VG270 G270 0 0
VRF RFDC 0 {vdd/4}
RRF RF RFDC 100

* BLOCKS
XCORE RF G0 G90 G180 G270 TI TQ DIP DIN DQP DQN OIP OIN OQP OQN VDD 0 rx_core
XTI TI DIP DIN OIP OIN VCM IRI EN CMI CMI VDD 0 tia_amp
XTQ TQ DQP DQN OQP OQN VCM IRQ EN CMQ CMQ VDD 0 tia_amp
XCLAMP CLAMP EN OIP OIN OQP OQN VCM VDD 0 clamp

* BIAS STAND-IN
* The bias block is off in power-down, so its sinks carry nothing.
II IRI 0 0
IQ IRQ 0 0

* OUTPUT LOADS
RLI OIP OIN 10k
RLQ OQP OQN 10k
CLIP OIP 0 2p
CLIN OIN 0 2p
CLQP OQP 0 2p
CLQN OQN 0 2p

.control
tran 10n 2u
meas tran idd_avg avg i(vdd) from=1.5u to=2u
let idd_ua = -idd_avg*1e6
print idd_ua

* HELD LEVELS
op
let vcm_v = v(vcm)
let out_ip_v = v(oip)
let out_in_v = v(oin)
let out_qp_v = v(oqp)
let iref_i_v = v(iri)
let load_gate_i_v = v(cmi)
print vcm_v out_ip_v out_in_v out_qp_v iref_i_v load_gate_i_v
.endc
.end
