Subvane I/Q error: baseband response with each switch held on, and the LO buffer pulses
.include ../spice/coil.sp
.include ../spice/lna.sp
.include ../spice/bias.sp
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.include ../spice/tia_amp.sp
.include ../spice/clamp.sp

.param flo=5.25e9 period={1/flo} edge=20p
.param on0=0 on90=0 on180=0 on270=0

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VBIAS bias_en 0 {vdd}
VLNA lna_en 0 {vdd}
VCLAMP clamp 0 0

* LO: HELD FOR AC, ACTIVE-LOW 25% PULSES FOR THE TRANSIENT
* The hold is the pulse's idle level, not a DC value, because an operating
* point that falls back to a transient one takes the pulse's first level.
VLO0   lo0   0 pulse({vdd*(1-on0)} 0 {0.25*period} {edge} {edge} {period/4-edge} {period})
VLO90  lo90  0 pulse({vdd*(1-on90)} 0 {0.50*period} {edge} {edge} {period/4-edge} {period})
VLO180 lo180 0 pulse({vdd*(1-on180)} 0 {0.75*period} {edge} {edge} {period/4-edge} {period})
VLO270 lo270 0 pulse({vdd*(1-on270)} 0 {1.00*period} {edge} {edge} {period/4-edge} {period})
RLO0   lo0   lob0   50
RLO90  lo90  lob90  50
RLO180 lo180 lob180 50
RLO270 lo270 lob270 50

* RECEIVER, AS IN SUBVANE_RX WITH THE RF NODE BROUGHT OUT
* The baseband current is injected at the RF node, which the top level keeps
* inside, so the blocks are wired here as the top level wires them.
RRF rf_in 0 50
XPAD rf_in 0 cparasitic c=80f
XLG rf_in in coil l=2.0n
XLS src 0 coil l=0.7n
XLD vdd lna_out coil l=2.5n
XLNA in src lna_out rf iref_lna lna_en vdd 0 lna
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
XTIAI tail_i di_p di_n oip oin vcm iref_tia_i tia_en vdd 0 tia_amp
XTIAQ tail_q dq_p dq_n oqp oqn vcm iref_tia_q tia_en vdd 0 tia_amp
XWOIP oip 0 cparasitic c=30f
XWOIN oin 0 cparasitic c=30f
XWOQP oqp 0 cparasitic c=30f
XWOQN oqn 0 cparasitic c=30f
XBIAS bias_en iref_lna iref_tia_i iref_tia_q vdd 0 bias
XCLAMP clamp oip oin oqp oqn vcm vdd 0 clamp

* BASEBAND TEST CURRENT
IBB 0 rf dc 0 ac 1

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

.ac lin 1 4e6 4e6

.control
set noaskquit

* BASEBAND, EACH SWITCH ON IN TURN
alterparam on0=1
reset
ac lin 1 4e6 4e6
let h = v(oip)-v(oin)
let re0 = real(h)
let im0 = imag(h)
echo "re0 $&re0" > iq.txt
echo "im0 $&im0" >> iq.txt

alterparam on0=0
alterparam on180=1
reset
ac lin 1 4e6 4e6
let h = v(oip)-v(oin)
let re180 = real(h)
let im180 = imag(h)
echo "re180 $&re180" >> iq.txt
echo "im180 $&im180" >> iq.txt

alterparam on180=0
alterparam on90=1
reset
ac lin 1 4e6 4e6
let h = v(oqp)-v(oqn)
let re90 = real(h)
let im90 = imag(h)
echo "re90 $&re90" >> iq.txt
echo "im90 $&im90" >> iq.txt

alterparam on90=0
alterparam on270=1
reset
ac lin 1 4e6 4e6
let h = v(oqp)-v(oqn)
let re270 = real(h)
let im270 = imag(h)
echo "re270 $&re270" >> iq.txt
echo "im270 $&im270" >> iq.txt

* LO BUFFERS, SECOND PULSE OF EACH PHASE AT VCM + VT
alterparam on270=0
reset
tran 1p 1n
meas tran rise0   when v(g0)=v(rep_g)   rise=2
meas tran fall0   when v(g0)=v(rep_g)   fall=2
meas tran rise90  when v(g90)=v(rep_g)  rise=2
meas tran fall90  when v(g90)=v(rep_g)  fall=2
meas tran rise180 when v(g180)=v(rep_g) rise=2
meas tran fall180 when v(g180)=v(rep_g) fall=2
meas tran rise270 when v(g270)=v(rep_g) rise=2
meas tran fall270 when v(g270)=v(rep_g) fall=2
echo "rise0 $&rise0" >> iq.txt
echo "fall0 $&fall0" >> iq.txt
echo "rise90 $&rise90" >> iq.txt
echo "fall90 $&fall90" >> iq.txt
echo "rise180 $&rise180" >> iq.txt
echo "fall180 $&fall180" >> iq.txt
echo "rise270 $&rise270" >> iq.txt
echo "fall270 $&fall270" >> iq.txt
.endc
.end
