Subvane TIA block testbench, compression at 4 MHz, all switches off
.include ../../spice/rx_core.sp
.include ../../spice/tia_amp.sp
.include ../../spice/clamp.sp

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
XTI TI DIP DIN OIP OIN VCM IRI EN CMI CMI VDD 0 tia_amp
XTQ TQ DQP DQN OQP OQN VCM IRQ EN CMQ CMQ VDD 0 tia_amp
XCLAMP CLAMP EN OIP OIN OQP OQN VCM VDD 0 clamp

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

* BASEBAND CURRENT INTO THE I MIXER NODES
IXP 0 XCORE.XIP dc 0 sin(0 20u 4meg)
IXN XCORE.XIN 0 dc 0 sin(0 20u 4meg)

.control
save oip oin
set first = 1
foreach amp 20 80 100 120 140
  let peak = $amp*1e-6
  alter @ixp[sin] = [ 0 $&peak 4meg ]
  alter @ixn[sin] = [ 0 $&peak 4meg ]
  tran 0.5n 1u 0.5u
  let side = v(oip) - (v(oip)+v(oin))/2
  let out = v(oip) - v(oin)
  meas tran side_max_{$amp}u max side from=0.5u to=1u
  meas tran side_min_{$amp}u min side from=0.5u to=1u
  meas tran out_max_{$amp}u max out from=0.5u to=1u
  meas tran out_min_{$amp}u min out from=0.5u to=1u
  let swing_{$amp}ua_v = (side_max_{$amp}u - side_min_{$amp}u)/2
  let gain_{$amp}ua_kohm = (out_max_{$amp}u - out_min_{$amp}u)/(4*peak)/1e3
  if $first = 1
    let small = gain_{$amp}ua_kohm
    set small_gain = "$&small"
    set first = 0
  end
  let compression_{$amp}ua_db = 20*log10(gain_{$amp}ua_kohm/$small_gain)
  print swing_{$amp}ua_v gain_{$amp}ua_kohm compression_{$amp}ua_db
end
.endc
.end
