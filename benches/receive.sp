Subvane receive: RF tone 4 MHz above a running LO, whole receiver on transistors
.include ../spice/coil.sp
.include ../spice/lna.sp
.include ../spice/bias.sp
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.include ../spice/tia_amp.sp
.include ../spice/clamp.sp
.include ../spice/subvane_rx.sp

.param flo=5.25e9 period={1/flo} edge=20p
.param frf={flo+4e6}
.param emf={sqrt(8*50*100e-9)}    ; -40 dBm available from 50 ohm
.param tstop=170n

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VBIAS bias_en 0 {vdd}
VLNA lna_en 0 {vdd}
VCLAMP clamp 0 0

* RF SOURCE
VRF rf_emf 0 dc 0 sin(0 {emf} {frf})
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

XRX rf_in lob0 lob90 lob180 lob270 bias_en lna_en clamp oip oin oqp oqn vdd vddlo 0 subvane_rx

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
VMARGIN gate_on rep_g 0.1

.save v(vdd) v(xrx.vcm) v(oip) v(oin) v(oqp) v(oqn) v(xrx.g0) v(xrx.g90) v(xrx.g180) v(xrx.g270) v(gate_on) i(VDD) i(VDDLO)
+ v(lo0) v(lo90) v(lo180) v(lo270) v(lob0) v(lob90) v(lob180) v(lob270)
.tran 5p {tstop} 0 5p

.control
set wr_singlescale
set wr_vecnames
run

* POWER, FROM 60 NS
* The LO drive is the power that the four LO sources spend behind their
* 50 ohm, which an on-chip LO would have to spend in its own drivers.
let pdd = -i(VDD)*v(vdd)
let pddlo = -i(VDDLO)*v(vdd)
let pdrive = (v(lo0)*(v(lo0)-v(lob0))+v(lo90)*(v(lo90)-v(lob90))+v(lo180)*(v(lo180)-v(lob180))+v(lo270)*(v(lo270)-v(lob270)))/50
meas tran pcore avg pdd from=60n to=170n
meas tran plo avg pddlo from=60n to=170n
meas tran pin avg pdrive from=60n to=170n
let power_mw = (pcore+plo)*1e3
let lo_mw = plo*1e3
let lo_drive_mw = pin*1e3
print power_mw lo_mw lo_drive_mw

* SWITCH GATES, LAST 20 LO PERIODS
meas tran peak0   max v(xrx.g0)   from=166.19n to=170n
meas tran peak90  max v(xrx.g90)  from=166.19n to=170n
meas tran peak180 max v(xrx.g180) from=166.19n to=170n
meas tran peak270 max v(xrx.g270) from=166.19n to=170n
* lower of two values is (a + b - |a - b|) / 2
let peak_i = (peak0 + peak180 - abs(peak0 - peak180))/2
let peak_q = (peak90 + peak270 - abs(peak90 - peak270))/2
let gate_peak_v = (peak_i + peak_q - abs(peak_i - peak_q))/2
let vt = v(gate_on) - 0.1 - v(xrx.vcm)
meas tran vt_switch_v avg vt from=60n to=170n
print gate_peak_v

* The post reads each gate's time above VCM + VT + 0.1 V from its crossings.
* An integral of the comparison in ngspice counts whole time steps, and read
* 26.4 or 30.1 ps for the same pulses.
let over0   = v(xrx.g0) - v(gate_on)
let over90  = v(xrx.g90) - v(gate_on)
let over180 = v(xrx.g180) - v(gate_on)
let over270 = v(xrx.g270) - v(gate_on)
wrdata gates.dat over0 over90 over180 over270

* OUTPUT TONES FOR THE POST
let vi = v(oip)-v(oin)
let vq = v(oqp)-v(oqn)
wrdata receive.dat vi vq
.endc
.end
