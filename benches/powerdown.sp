Subvane power-down current, whole IP entered from the active state, clock stopped, LO static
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

* CLOCK FOR THE WAKE-UP ONLY, THEN STOPPED LOW
VCLK clk_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n 70)
RCLK clk_source clk 50

* EN: RESET AT 20 NS, AWAKE FROM 200 NS, DOWN AT 1.5 US
VEN en_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 200n 0 200.2n {vdd} 1.5u {vdd} 1.5002u 0)
REN en_source en 50

* NO RF, LO STATIC AT ITS IDLE LEVEL
RRF rf_in 0 50
VLO0   lob0   0 {vdd}
VLO90  lob90  0 {vdd}
VLO180 lob180 0 {vdd}
VLO270 lob270 0 {vdd}

XIP rf_in lob0 lob90 lob180 lob270 clk en ready oip oin oqp oqn vdd vddlo 0 subvane_cells

* OUTPUT LOADS
RLI oip oin 10k
RLQ oqp oqn 10k
CLIP oip 0 2p
CLIN oin 0 2p
CLQP oqp 0 2p
CLQN oqn 0 2p

.save v(xip.clamp) v(xip.bias_en) v(ready) i(VDD) i(VDDLO)
.tran 1n 2.5u

.control
run
meas tran ready_awake_v find v(ready) at=1.45u
meas tran idd avg i(VDD) from=2.3u to=2.5u
meas tran iddlo avg i(VDDLO) from=2.3u to=2.5u
let idd_ua = -(idd+iddlo)*1e6
print idd_ua
meas tran clamp find v(xip.clamp) at=2.5u
meas tran bias_en find v(xip.bias_en) at=2.5u
echo "ready_awake $&ready_awake_v" > levels.txt
echo "clamp $&clamp" >> levels.txt
echo "bias_en $&bias_en" >> levels.txt
.endc
.end
