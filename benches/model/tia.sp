Subvane model block run: TIA transimpedance, pole, offset and compression, every switch off

* shunt is set by the model script: 0 for none, or the ohms of the running
* mixer's shunt across each TIA input pair.
.param length=10u

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VBIAS bias_en 0 {vdd}
VCLAMP clamp 0 0

* RF SIDE STAND-IN
* The switches are held open and the RF node sits at VDD/4 through 100 ohm,
* as in the TIA swing testbench.
VG0   g0   0 0
VG90  g90  0 0
VG180 g180 0 0
VG270 g270 0 0
VRF rf_dc 0 {vdd/4}
RRF rf rf_dc 100

* BASEBAND BLOCKS
* Wired as subvane_rx wires them.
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

* MIXER SHUNT STAND-IN
* With the LO running, the switches' harmonic currents load each input pair
* like a resistor and cut the loop gain. An rppd resistor stands in for it,
* its length set from two replicas at this corner.
.if (shunt > 0)
XRSHI xcore.xip xcore.xin 0 rppd w=1u l={length}
XRSHQ xcore.xqp xcore.xqn 0 rppd w=1u l={length}
.endif
VSHUNT shunt_value 0 {shunt}
VREP1 rep1 0 0.1
XREP1 rep1 0 0 rppd w=1u l=5u
VREP2 rep2 0 0.1
XREP2 rep2 0 0 rppd w=1u l=10u
VREP3 rep3 0 0.1
XREP3 rep3 0 0 rppd w=1u l={length}

* BASEBAND CURRENT INTO THE I MIXER NODES
* Equal and opposite, so the differential current is twice the source's.
IXP 0 xcore.xip dc 0 ac 1 sin(0 20u 4meg)
IXN xcore.xin 0 dc 0 ac 1 sin(0 20u 4meg)

.control
set wr_singlescale
set wr_vecnames

* SHUNT LENGTH
op
let shunt_ohms = v(shunt_value)
if shunt_ohms > 0
  let short = -0.1/i(vrep1)
  let long = -0.1/i(vrep2)
  let metres = 5e-6+5e-6*(shunt_ohms-short)/(long-short)
  set metres = "$&metres"
  alterparam length = $metres
  reset
  op
  let built = -0.1/i(vrep3)
  echo "shunt_length $metres" > shunt.txt
  echo "shunt_ohms $&built" >> shunt.txt
end

* OFFSET AND COMMON MODE
let offset_i = v(oip)-v(oin)
let offset_q = v(oqp)-v(oqn)
let common_mode = (v(oip)+v(oin)+v(oqp)+v(oqn))/4
echo "offset_i $&offset_i" > tia.txt
echo "offset_q $&offset_q" >> tia.txt
echo "common_mode $&common_mode" >> tia.txt

* TRANSIMPEDANCE
ac lin 1 100k 100k
let z = (v(oip)-v(oin))/2
let re_low = real(z)
let im_low = imag(z)
echo "re_low $&re_low" >> tia.txt
echo "im_low $&im_low" >> tia.txt
ac lin 1 4meg 4meg
let z = (v(oip)-v(oin))/2
let re_tone = real(z)
let im_tone = imag(z)
echo "re_tone $&re_tone" >> tia.txt
echo "im_tone $&im_tone" >> tia.txt

* INPUT IMPEDANCE AT THE TONE
let z = (v(xcore.xip)-v(xcore.xin))/2
let re_input = real(z)
let im_input = imag(z)
echo "re_input $&re_input" >> tia.txt
echo "im_input $&im_input" >> tia.txt

* COMPRESSION AT 4 MHZ
* One period of the tone is kept, from 150 ns, well past the pole's settling.
save oip oin
foreach amp 20 100
  let peak = $amp*1e-6
  alter @ixp[sin] = [ 0 $&peak 4meg ]
  alter @ixn[sin] = [ 0 $&peak 4meg ]
  tran 0.5n 400n 150n 0.5n
  let vi = v(oip)-v(oin)
  wrdata tia_{$amp}u.dat vi
end
.endc
.end
