Subvane I/Q error: baseband response with each switch held on, and the LO buffer pulses
.include ../spice/coil.sp
.include ../spice/lna.sp
.include ../spice/bias.sp
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.include ../spice/tia_amp.sp
.include ../spice/clamp.sp
.include ../spice/subvane_rx.sp

.param flo=5.25e9 period={1/flo} edge=20p

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VBIAS bias_en 0 {vdd}
VLNA lna_en 0 {vdd}
VCLAMP clamp 0 0

* LO: HELD FOR AC, ACTIVE-LOW 25% PULSES FOR THE TRANSIENT
* A hold source in series pulls one pin low for each AC run. It is a DC
* source, so an operating point that falls back to a transient one keeps it,
* and changing it needs no reset.
VLO0   lo0   hold0   pulse({vdd} 0 {0.25*period} {edge} {edge} {period/4-edge} {period})
VLO90  lo90  hold90  pulse({vdd} 0 {0.50*period} {edge} {edge} {period/4-edge} {period})
VLO180 lo180 hold180 pulse({vdd} 0 {0.75*period} {edge} {edge} {period/4-edge} {period})
VLO270 lo270 hold270 pulse({vdd} 0 {1.00*period} {edge} {edge} {period/4-edge} {period})
VH0   hold0   0 0
VH90  hold90  0 0
VH180 hold180 0 0
VH270 hold270 0 0
RLO0   lo0   lob0   50
RLO90  lo90  lob90  50
RLO180 lo180 lob180 50
RLO270 lo270 lob270 50

* RECEIVER
RRF rf_in 0 50
XRX rf_in lob0 lob90 lob180 lob270 bias_en lna_en clamp oip oin oqp oqn vdd vddlo 0 subvane_rx

* BASEBAND TEST CURRENT
* The RF node lies inside the top level and is reached by its flattened name.
IBB 0 xrx.rf dc 0 ac 1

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
EREP rep_s 0 xrx.vcm 0 1
IREP vdd rep_g {irep}
XREP rep_g rep_g rep_s 0 sg13_lv_nmos w=50u l=0.18u ng=16

* OPERATING-POINT START
* Newton fails from the zero start, and dynamic gmin stepping then takes
* hundreds of iterations for each operating point. With every node outside
* the drawn core started near its rest value, Newton converges in 12 to 24.
.include receiver_nodesets.sp
.nodeset v(rep_g)={0.96-0.15*vdd}

.ac lin 1 4e6 4e6

.control
set noaskquit
let low = -@VDD[dc]
set hold = "$&low"

* BASEBAND, EACH SWITCH ON IN TURN
alter VH0 dc = $hold
ac lin 1 4e6 4e6
let h = v(oip)-v(oin)
let re0 = real(h)
let im0 = imag(h)
echo "re0 $&re0" > iq.txt
echo "im0 $&im0" >> iq.txt

alter VH0 dc = 0
alter VH180 dc = $hold
ac lin 1 4e6 4e6
let h = v(oip)-v(oin)
let re180 = real(h)
let im180 = imag(h)
echo "re180 $&re180" >> iq.txt
echo "im180 $&im180" >> iq.txt

alter VH180 dc = 0
alter VH90 dc = $hold
ac lin 1 4e6 4e6
let h = v(oqp)-v(oqn)
let re90 = real(h)
let im90 = imag(h)
echo "re90 $&re90" >> iq.txt
echo "im90 $&im90" >> iq.txt

alter VH90 dc = 0
alter VH270 dc = $hold
ac lin 1 4e6 4e6
let h = v(oqp)-v(oqn)
let re270 = real(h)
let im270 = imag(h)
echo "re270 $&re270" >> iq.txt
echo "im270 $&im270" >> iq.txt

* LO BUFFERS, FOURTH PULSE OF EACH PHASE AT VCM + VT
* The first pulses after a static start see the reservoir and RF nodes still
* moving. The fourth pulse of the last phase ends near 0.86 ns.
alter VH270 dc = 0
tran 2p 0.92n
meas tran rise0   when v(xrx.g0)=v(rep_g)   rise=4
meas tran fall0   when v(xrx.g0)=v(rep_g)   fall=4
meas tran rise90  when v(xrx.g90)=v(rep_g)  rise=4
meas tran fall90  when v(xrx.g90)=v(rep_g)  fall=4
meas tran rise180 when v(xrx.g180)=v(rep_g) rise=4
meas tran fall180 when v(xrx.g180)=v(rep_g) fall=4
meas tran rise270 when v(xrx.g270)=v(rep_g) rise=4
meas tran fall270 when v(xrx.g270)=v(rep_g) fall=4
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
