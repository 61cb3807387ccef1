Subvane power-down current, whole IP entered from the active state, LO static, clock stopped and then running
.include ../spice/coil.sp
.include ../spice/lna.sp
.include ../spice/bias.sp
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.include ../spice/tia_amp.sp
.include ../spice/clamp.sp
.include ../spice/subvane_rx.sp
.include $ROOT/build/flow/sequencer_cells.sp

* RECEIVER WITH THE SEQUENCER AS STANDARD CELLS
* The same level as subvane, with the routed sequencer's own cells in place
* of its d_cosim model, so that their leakage is counted.
.subckt subvane_cells RF_IN LOB_0 LOB_90 LOB_180 LOB_270 CLK EN READY OUT_IP OUT_IN OUT_QP OUT_QN VDD VDDLO VSS
XSEQ CLK EN BIAS_EN_A LNA_EN_A CLAMP_A READY_A VDD VSS sequencer_cells
XBUFB BIAS_EN BIAS_EN_A VDD VSS sg13g2_buf_2
XBUFL LNA_EN  LNA_EN_A  VDD VSS sg13g2_buf_2
XBUFC CLAMP   CLAMP_A   VDD VSS sg13g2_buf_2
XBUFR READY   READY_A   VDD VSS sg13g2_buf_2
XRX RF_IN LOB_0 LOB_90 LOB_180 LOB_270 BIAS_EN LNA_EN CLAMP OUT_IP OUT_IN OUT_QP OUT_QN VDD VDDLO VSS subvane_rx
.ends subvane_cells

* SUPPLIES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}

* CLOCK FOR THE WAKE-UP, STOPPED LOW, RUNNING AGAIN FROM 20 US
* A user may leave CLK running while EN is low.
VCLK clk_wake 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n 40)
VCLKPD clk_source clk_wake pulse(0 {vdd} 20.005u 200p 200p 9.8n 20n 22)
RCLK clk_source clk 50

* EN: RESET AT 20 NS, AWAKE FROM 200 NS, DOWN AT 0.9 US
* READY rises near 690 ns, so the receiver is awake for about 200 ns.
VEN en_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 200n 0 200.2n {vdd} 0.9u {vdd} 0.9002u 0)
REN en_source en 50

* NO RF, LO STOPPED HIGH, THEN LOW FROM 10 US
* A stopped LO can rest in either state, and a pin held low leaks the most.
VLO0   lo0   0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
VLO90  lo90  0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
VLO180 lo180 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
VLO270 lo270 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
RLO0   lo0   lob0   50
RLO90  lo90  lob90  50
RLO180 lo180 lob180 50
RLO270 lo270 lob270 50
RRF rf_in 0 50

XIP rf_in lob0 lob90 lob180 lob270 clk en ready oip oin oqp oqn vdd vddlo 0 subvane_cells

* OUTPUT LOADS
RLI oip oin 10k
RLQ oqp oqn 10k
CLIP oip 0 2p
CLIN oin 0 2p
CLQP oqp 0 2p
CLQN oqn 0 2p

* VCM falls about 65 mV as the IP powers down and the divider brings it back
* with a time constant near 6 us at ff_hot, so the run is long enough for the
* VCM check. A step of at most 20 ns keeps the idle stretches cheap.
.save v(xip.clamp) v(xip.bias_en) v(ready) v(xip.xrx.vcm) i(VDD) i(VDDLO)
.tran 1n 20.44u 0 20n

.control
run
meas tran ready_awake_v find v(ready) at=0.85u
meas tran clamp find v(xip.clamp) at=20u
meas tran bias_en find v(xip.bias_en) at=20u
meas tran vcm avg v(xip.xrx.vcm) from=19u to=20u
echo "ready_awake $&ready_awake_v" > levels.txt
echo "clamp $&clamp" >> levels.txt
echo "bias_en $&bias_en" >> levels.txt
echo "vcm $&vcm" >> levels.txt

* SUPPLY CURRENTS
* Each state is read over the two halves of a window before the next event:
* 8.1 us after power-down with the pins high, 9 us after they fall, and 20
* clock periods with the pins low, from 35 ns after CLK starts again. The
* clock window starts and ends mid-way through a low phase.
compose starts values 9e-6 19e-6 20.04e-6
compose spans values 1e-6 1e-6 0.4e-6
let index = 0
foreach state high low clock
  let start = starts[index]
  let middle = start + spans[index]/2
  let stop = start + spans[index]
  foreach supply vdd vddlo
    meas tran first_{$state}_$supply avg i($supply) from=$&start to=$&middle
    meas tran second_{$state}_$supply avg i($supply) from=$&middle to=$&stop
    let first_ua = -first_{$state}_$supply*1e6
    let second_ua = -second_{$state}_$supply*1e6
    echo "{$state}_{$supply}_first_ua $&first_ua" >> levels.txt
    echo "{$state}_{$supply}_second_ua $&second_ua" >> levels.txt
  end
  let index = index + 1
end
.endc
.end
