TIA output offset over 30 mismatch samples, LO stopped, typical
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2

.include "../../spice/rx_core.sp"
.include "../../spice/tia_amp.sp"
.include "../../spice/clamp.sp"

* SUPPLY AND CONTROLS
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VCL CLAMP 0 0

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
XTI TI DIP DIN OIP OIN VCM IRI EN VDD 0 tia_amp
XTQ TQ DQP DQN OQP OQN VCM IRQ EN VDD 0 tia_amp
XCLAMP CLAMP OIP OIN OQP OQN VCM VDD 0 clamp

* BIAS STAND-IN
II IRI 0 20u
IQ IRQ 0 20u

* OUTPUT LOADS
RLI OIP OIN 10k
RLQ OQP OQN 10k
CLIP OIP 0 2p
CLIN OIN 0 2p
CLQP OQP 0 2p
CLQN OQN 0 2p

.control
set rndseed = 17
let samples = 30
let vos_i = vector(samples)
let vos_q = vector(samples)
let index = 0
while index < samples
  reset
  op
  let vos_i[index] = v(oip) - v(oin)
  let vos_q[index] = v(oqp) - v(oqn)
  let index = index + 1
end
let mean_i = mean(vos_i)
let mean_q = mean(vos_q)
let sigma_i = sqrt(mean((vos_i - mean_i)^2)*samples/(samples-1))
let sigma_q = sqrt(mean((vos_q - mean_q)^2)*samples/(samples-1))
print mean_i sigma_i mean_q sigma_q
print vos_i
.endc
.end
