Subvane wake-up from EN, whole IP with the co-simulated sequencer, no RF
.include ../spice/coil.sp
.include ../spice/lna.sp
.include ../spice/bias.sp
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.include ../spice/tia_amp.sp
.include ../spice/clamp.sp
.include ../spice/subvane_rx.sp
.include ../spice/subvane.sp

.param flo=5.25e9 period={1/flo} edge=20p
.param en_rise=60n
.param lo_start=297n
.param tstop=0.652u

* SUPPLIES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}

* CLOCK AND EN
* EN starts high and falls at 20 ns, because the sequencer sees its inputs
* only once the simulation runs and needs a falling EN to reset. The
* operating point already has every block off, so a 40 ns reset pulse
* starts the wake-up from the power-down state.
VCLK clk_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
RCLK clk_source clk 50
VEN en_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 {en_rise} 0 {en_rise+0.2n} {vdd})
REN en_source en 50

* NO RF, LO FROM SHORTLY BEFORE CLAMP FALLS
* BIAS_EN rises about 47 ns after EN, CLAMP falls 200 ns later and READY
* 440 ns later, so the run ends 105 ns after READY with the final-value
* window.
RRF rf_in 0 50
VLO0   lo0   0 pulse({vdd} 0 {lo_start+0.25*period} {edge} {edge} {period/4-edge} {period})
VLO90  lo90  0 pulse({vdd} 0 {lo_start+0.50*period} {edge} {edge} {period/4-edge} {period})
VLO180 lo180 0 pulse({vdd} 0 {lo_start+0.75*period} {edge} {edge} {period/4-edge} {period})
VLO270 lo270 0 pulse({vdd} 0 {lo_start+1.00*period} {edge} {edge} {period/4-edge} {period})
RLO0   lo0   lob0   50
RLO90  lo90  lob90  50
RLO180 lo180 lob180 50
RLO270 lo270 lob270 50

XIP rf_in lob0 lob90 lob180 lob270 clk en ready oip oin oqp oqn vdd vddlo 0 subvane

* OUTPUT LOADS
RLI oip oin 10k
RLQ oqp oqn 10k
CLIP oip 0 2p
CLIN oin 0 2p
CLQP oqp 0 2p
CLQN oqn 0 2p
CLREADY ready 0 10f

* ngspice tightens its truncation tolerance to xtrtol whenever event-driven
* instances are present, which doubled the time points of a running LO here.
* The co-simulated sequencer's deck takes the same tolerance as every other.
* Trapezoidal integration keeps the slowest corner's run inside its time
* budget and gave the same settling as gear at ss_cold and ff_cold.
.options xtrtol=7 method=trap

.save v(en) v(ready) v(xip.clamp) v(xip.bias_en) v(oip) v(oin) v(oqp) v(oqn)
.tran 100p {tstop}

.control
set wr_singlescale
set wr_vecnames
run
meas tran clamp_before_en_v find v(xip.clamp) at=59n
meas tran bias_en_before_en_v find v(xip.bias_en) at=59n
let en = v(en)
let ready = v(ready)
let clamp = v(xip.clamp)
let bias_en = v(xip.bias_en)
let out_ip = v(oip)
let out_in = v(oin)
let out_qp = v(oqp)
let out_qn = v(oqn)
linearize en ready clamp bias_en out_ip out_in out_qp out_qn
wrdata wakeup.dat en ready clamp bias_en out_ip out_in out_qp out_qn
.endc
.end
