TIA common-mode start from both rails, all switches off, typical
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param start=1.2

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

* START STATE
* The outputs are held at the start level through the initial operating point.
.ic v(OIP)={start} v(OIN)={start} v(OQP)={start} v(OQN)={start}

* OUTPUT LOADS
RLI OIP OIN 10k
RLQ OQP OQN 10k
CLIP OIP 0 2p
CLIN OIN 0 2p
CLQP OQP 0 2p
CLQN OQN 0 2p

.control
foreach level 1 0
  if $level = 1
    echo "CASE outputs start at VDD"
  else
    echo "CASE outputs start at VSS"
    alterparam start = 0
    reset
  end
  tran 1n 3u
  let cmi = (v(oip)+v(oin))/2
  let cmq = (v(oqp)+v(oqn))/2
  meas tran cmi_end avg cmi from=2.75u to=3u
  meas tran cmq_end avg cmq from=2.75u to=3u
  meas tran vcm_end avg v(vcm) from=2.75u to=3u
  let erri = abs(cmi - cmi_end)
  meas tran settle_i when erri=5m fall=last
  let errq = abs(cmq - cmq_end)
  meas tran settle_q when errq=5m fall=last
end
.endc
.end
