.subckt subvane RF_IN LOB_0 LOB_90 LOB_180 LOB_270 CLK EN READY OUT_IP OUT_IN OUT_QP OUT_QN VDD VDDLO VSS

* SEQUENCER
* One threshold at VDD/2 for both bridge levels. With a gap between them the
* bridge passes an unknown state on each edge, and Icarus then sees two
* rising edges for every clock.
ASENSE [CLK EN] [CLK_D EN_D] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2})
ASEQ [CLK_D EN_D] [BIAS_EN_D LNA_EN_D CLAMP_D READY_D] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
ADRIVE [BIAS_EN_D LNA_EN_D CLAMP_D READY_D] [BIAS_EN_A LNA_EN_A CLAMP_A READY_A] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ENABLE DRIVERS
XBUFB BIAS_EN BIAS_EN_A VDD VSS sg13g2_buf_2
XBUFL LNA_EN  LNA_EN_A  VDD VSS sg13g2_buf_2
XBUFC CLAMP   CLAMP_A   VDD VSS sg13g2_buf_2
XBUFR READY   READY_A   VDD VSS sg13g2_buf_2

* RECEIVER
XRX RF_IN LOB_0 LOB_90 LOB_180 LOB_270 BIAS_EN LNA_EN CLAMP OUT_IP OUT_IN OUT_QP OUT_QN VDD VDDLO VSS subvane_rx

.ends subvane
