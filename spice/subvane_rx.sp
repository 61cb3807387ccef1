.subckt subvane_rx RF_IN LOB_0 LOB_90 LOB_180 LOB_270 BIAS_EN LNA_EN CLAMP OUT_IP OUT_IN OUT_QP OUT_QN VDD VDDLO VSS

* RF INPUT
XPAD RF_IN VSS cparasitic c=80f    ; pad and wiring estimate, the pad model has none
XLG RF_IN IN coil l=2.7n           ; gate coil, input match
XLS SRC VSS coil l=0.5n            ; degeneration
XLD VDD LNA_OUT coil l=2.5n        ; drain load
XLNA IN SRC LNA_OUT RF IREF_LNA LNA_EN VDD VSS lna

* LO BUFFERS
XLO0   LOB_0   G0   LNA_EN VDDLO VSS lo_buffer
XLO90  LOB_90  G90  LNA_EN VDDLO VSS lo_buffer
XLO180 LOB_180 G180 LNA_EN VDDLO VSS lo_buffer
XLO270 LOB_270 G270 LNA_EN VDDLO VSS lo_buffer
XWG0   G0   VSS cparasitic c=20f    ; buffer to core routes
XWG90  G90  VSS cparasitic c=20f
XWG180 G180 VSS cparasitic c=20f
XWG270 G270 VSS cparasitic c=20f

* CORE
XCORE RF G0 G90 G180 G270 TAIL_I TAIL_Q DI_P DI_N DQ_P DQ_N OUT_IP OUT_IN OUT_QP OUT_QN VDD VSS rx_core

* TIAS
* The TIAs run only once the clamp lets go. Biased while clamped, each CMFB
* would compare VCM with itself and push its imbalance into the divider.
XTIAEN TIA_EN CLAMP BIAS_EN VDD VSS sg13g2_nor2b_1    ; BIAS_EN and not CLAMP
* Each CM net joins its TIA's CMFB output to its load gates.
XTIAI TAIL_I DI_P DI_N OUT_IP OUT_IN VCM IREF_TIA_I TIA_EN CM_I CM_I VDD VSS tia_amp
XTIAQ TAIL_Q DQ_P DQ_N OUT_QP OUT_QN VCM IREF_TIA_Q TIA_EN CM_Q CM_Q VDD VSS tia_amp
XWOIP OUT_IP VSS cparasitic c=30f    ; output routes to the pins
XWOIN OUT_IN VSS cparasitic c=30f
XWOQP OUT_QP VSS cparasitic c=30f
XWOQN OUT_QN VSS cparasitic c=30f

* BIAS AND CLAMP
XBIAS BIAS_EN IREF_LNA IREF_TIA_I IREF_TIA_Q VDD VSS bias
XCLAMP CLAMP BIAS_EN OUT_IP OUT_IN OUT_QP OUT_QN VCM VDD VSS clamp

.ends subvane_rx
