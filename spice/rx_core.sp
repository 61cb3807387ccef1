.subckt rx_core RF G0 G90 G180 G270 TAIL_I TAIL_Q DI_P DI_N DQ_P DQ_N OUT_IP OUT_IN OUT_QP OUT_QN VDD VSS

* MIXER SWITCHES
XS0   XIP G0   RF VSS sg13_lv_nmos w=50u l=0.18u ng=16    ; 37 ohm at ss_cold, flat Ron C, lower VT
XS180 XIN G180 RF VSS sg13_lv_nmos w=50u l=0.18u ng=16    ; 37 ohm at ss_cold, flat Ron C, lower VT
XS90  XQP G90  RF VSS sg13_lv_nmos w=50u l=0.18u ng=16    ; 37 ohm at ss_cold, flat Ron C, lower VT
XS270 XQN G270 RF VSS sg13_lv_nmos w=50u l=0.18u ng=16    ; 37 ohm at ss_cold, flat Ron C, lower VT

* BASEBAND SHUNT CAPACITORS
* Each mixer output goes to VSS rather than across the pair, so that the
* common-mode LO harmonics are shunted as well and both TIA loops see the same
* input capacitance.
XCBIP XIP VSS cap_cmim w=57.7u l=57.7u    ; 5 pF
XCBIN XIN VSS cap_cmim w=57.7u l=57.7u    ; 5 pF
XCBQP XQP VSS cap_cmim w=57.7u l=57.7u    ; 5 pF
XCBQN XQN VSS cap_cmim w=57.7u l=57.7u    ; 5 pF

* I INPUT PAIR
* The device on the plus input drains into the minus first-stage node, so each
* output is the inverted copy of its own mixer node.
XPIP DI_N XIP TAIL_I VDD sg13_lv_pmos w=40u l=0.3u ng=8    ; low VSG for tail headroom
XPIN DI_P XIN TAIL_I VDD sg13_lv_pmos w=40u l=0.3u ng=8    ; 12 um2 for offset

* Q INPUT PAIR
XPQP DQ_N XQP TAIL_Q VDD sg13_lv_pmos w=40u l=0.3u ng=8
XPQN DQ_P XQN TAIL_Q VDD sg13_lv_pmos w=40u l=0.3u ng=8

* FEEDBACK
XRFIP XIP OUT_IP VSS rsil w=1u l=229.6u    ; 1.6 kohm
XRFIN XIN OUT_IN VSS rsil w=1u l=229.6u
XRFQP XQP OUT_QP VSS rsil w=1u l=229.6u
XRFQN XQN OUT_QN VSS rsil w=1u l=229.6u
XCFIP OUT_IP XIP cap_cmim w=81.5u l=81.5u    ; 10 pF, 10 MHz pole
XCFIN OUT_IN XIN cap_cmim w=81.5u l=81.5u
XCFQP OUT_QP XQP cap_cmim w=81.5u l=81.5u
XCFQN OUT_QN XQN cap_cmim w=81.5u l=81.5u

* WIRE LOADS
XWRF RF  VSS cparasitic c=40f    ; shared RF node
XWIP XIP VSS cparasitic c=20f
XWIN XIN VSS cparasitic c=20f
XWQP XQP VSS cparasitic c=20f
XWQN XQN VSS cparasitic c=20f

.ends rx_core
