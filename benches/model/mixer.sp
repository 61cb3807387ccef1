Subvane model block run: running mixer with its baseband nodes held, LNA current, harmonic shunt and switch gates

.param flo=5.25e9 period={1/flo} edge=20p
.param frf={flo+4e6}
.param emf={sqrt(8*50*100e-9)}    ; -40 dBm available from 50 ohm
.param tone=1 di=0 dq=0

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VBIAS bias_en 0 {vdd}
VLNA lna_en 0 {vdd}
VCLAMP clamp 0 0

* RF SOURCE
VRF rf_emf 0 dc 0 sin(0 {emf*tone} {frf})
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
* The TIAs are held off, because a TIA whose inputs are forced would rail
* and pull current through Rf.
VTIAEN tia_en 0 0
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

* SWITCH THRESHOLD REPLICA
* A copy of the switch at 1 uA per square, its source on a copy of VCM,
* gives VCM + VT at this corner without loading the divider.
.param irep={1u*50/0.18}
EREP rep_s 0 vcm 0 1
IREP vdd rep_g {irep}
XREP rep_g rep_g rep_s 0 sg13_lv_nmos w=50u l=0.18u ng=16

* BASEBAND NODES HELD
* Each mixer node is held at a copy of VCM, or 10 mV off it on one pair. The
* RF current then needs no baseband settling, and the held sources read the
* current that the running mixer draws from each node.
EVCM vcm_copy 0 vcm 0 1
VXIP xcore.xip vcm_copy {di}
VXIN xcore.xin vcm_copy {-di}
VXQP xcore.xqp vcm_copy {dq}
VXQN xcore.xqn vcm_copy {-dq}

.save i(vsense) i(vxip) i(vxin) i(vxqp) i(vxqn) v(g0) v(g90) v(g180) v(g270) v(rep_g)

.control
set wr_singlescale
set wr_vecnames
echo "step 0.01" > mixer.txt

* Runs: 1 the RF tone, 2 nothing, 3 each I node 10 mV off VCM, 4 each Q node.
* The operating point has every switch open, so it reads the path through
* Rf alone. The last four LO periods of each run are kept.
foreach case 1 2 3 4
  if $case = 2
    alterparam tone=0
  end
  if $case = 3
    alterparam di=10m
  end
  if $case = 4
    alterparam di=0
    alterparam dq=10m
  end
  reset
  op
  let held_i = -i(vxip)+i(vxin)
  let held_q = -i(vxqp)+i(vxqn)
  echo "held_i_$case $&held_i" >> mixer.txt
  echo "held_q_$case $&held_q" >> mixer.txt
  tran 5p 6n 5.2n 5p
  let current = i(vsense)
  let jip = -i(vxip)
  let jin = -i(vxin)
  let jqp = -i(vxqp)
  let jqn = -i(vxqn)
  let g0 = v(g0)
  let g90 = v(g90)
  let g180 = v(g180)
  let g270 = v(g270)
  let threshold = v(rep_g)
  wrdata mixer_{$case}.dat current jip jin jqp jqn g0 g90 g180 g270 threshold
end
.endc
.end
