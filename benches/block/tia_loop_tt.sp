TIA loop gain and transimpedance, one switch on and all off, typical
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param gate_on=0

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
VG0   G0   0 {gate_on*vdd}
VG90  G90  0 0
VG180 G180 0 0
VG270 G270 0 0
VRF RFDC 0 {vdd/4}
RRF RF RFDC 100

* BLOCKS
XCORE RF G0 G90 G180 G270 TI TQ DIPY DINY DQP DQN OIP OIN OQP OQN VDD 0 rx_core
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

* DIFFERENTIAL LOOP PROBES
* The I first-stage wires are broken for Middlebrook's double injection.
VPP DIPY DIPX 0 ac 0
VQP DIPX DIP  0
IPP 0 DIPX 0 ac 0
VPN DINY DINX 0 ac 0
VQN DINX DIN  0
IPN 0 DINX 0 ac 0

* COMMON-MODE PROBES
* Blackman's formula: output CM impedance with the loop closed, and with the
* load gate line held at AC ground through CKILL.
ICMP 0 OIP 0 ac 0
ICMN 0 OIN 0 ac 0
CKILL XTI.PC VDD 1e-18

* TRANSIMPEDANCE SOURCE
IXP 0 XCORE.XIP 0 ac 0
IXN 0 XCORE.XIN 0 ac 0

.control
foreach gate 0 1
  if $gate = 1
    alterparam gate_on = 1
    reset
    echo "CASE switch G0 on"
  else
    echo "CASE all switches off"
  end
  op
  print v(vcm) v(oip) v(oin) v(dip) v(din) v(ti) i(vdd)

  * differential loop, voltage then current injection
  alter vpp acmag = 1
  alter vpn acmag = 1
  alter vpn acphase = 180
  ac dec 40 1e4 2e9
  let tv = -(v(dipy)-v(diny))/(v(dipx)-v(dinx))
  set plotv = $curplot
  alter vpp acmag = 0
  alter vpn acmag = 0
  alter ipp acmag = 1
  alter ipn acmag = 1
  alter ipn acphase = 180
  ac dec 40 1e4 2e9
  let ti = -(i(vpp)-i(vpn))/(i(vqp)-i(vqn))
  let tv = {$plotv}.tv
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  let tdm_db = db(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  meas ac dm_dc_db find tdm_db at=1e4
  meas ac dm_fc when tdm_db=0
  meas ac dm_ph find tdm_ph when tdm_db=0
  let dm_pm = 180 + dm_ph
  print dm_pm
  alter ipp acmag = 0
  alter ipn acmag = 0

  * common-mode loop
  alter icmp acmag = 0.5
  alter icmn acmag = 0.5
  ac dec 40 1e4 2e9
  let zcl = (v(oip)+v(oin))/2
  set plotc = $curplot
  alter @ckill[capacitance] = 1
  ac dec 40 1e4 2e9
  let zol = (v(oip)+v(oin))/2
  let zcl = {$plotc}.zcl
  let tcm = zol/zcl - 1
  let tcm_db = db(tcm)
  let tcm_ph = 180/pi*cph(tcm)
  meas ac cm_dc_db find tcm_db at=1e4
  meas ac cm_fc when tcm_db=0
  meas ac cm_ph find tcm_ph when tcm_db=0
  let cm_pm = 180 + cm_ph
  print cm_pm
  alter @ckill[capacitance] = 1e-18
  alter icmp acmag = 0
  alter icmn acmag = 0

  * transimpedance
  alter ixp acmag = 0.5
  alter ixn acmag = 0.5
  alter ixn acphase = 180
  ac dec 40 1e4 2e9
  let zt_db = db(v(oip)-v(oin))
  let zt_ph = 180/pi*cph(v(oip)-v(oin))
  meas ac zt_dc_db find zt_db at=1e4
  meas ac zt_4m_db find zt_db at=4e6
  meas ac zt_4m_ph find zt_ph at=4e6
  let zt_3db_level = zt_dc_db - 3
  meas ac zt_pole when zt_db=zt_3db_level
  alter ixp acmag = 0
  alter ixn acmag = 0
end
.endc
.end
