.subckt rx_core RF G0 G90 G180 G270 TAIL_I TAIL_Q DI_P DI_N DQ_P DQ_N OUT_IP OUT_IN OUT_QP OUT_QN VDD VSS

* MIXER SWITCHES
* Each switch is two halves, drawn 0 90 180 270 270 180 90 0 along the shared
* RF diffusion so that every phase sees the same neighbours.
XS0A XIP G0 RF VSS sg13_lv_nmos w=25u l=0.18u ng=8    ; 37 ohm per pair at ss_cold, flat Ron C, lower VT
XS0B XIP G0 RF VSS sg13_lv_nmos w=25u l=0.18u ng=8
XS180A XIN G180 RF VSS sg13_lv_nmos w=25u l=0.18u ng=8
XS180B XIN G180 RF VSS sg13_lv_nmos w=25u l=0.18u ng=8
XS90A XQP G90 RF VSS sg13_lv_nmos w=25u l=0.18u ng=8
XS90B XQP G90 RF VSS sg13_lv_nmos w=25u l=0.18u ng=8
XS270A XQN G270 RF VSS sg13_lv_nmos w=25u l=0.18u ng=8
XS270B XQN G270 RF VSS sg13_lv_nmos w=25u l=0.18u ng=8

* BASEBAND SHUNT CAPACITORS
* Each mixer output goes to VSS rather than across the pair, so that the
* common-mode LO harmonics are shunted as well and both TIA loops see the same
* input capacitance. Four array units make 5 pF.
XCBIP1 XIP VSS cap_cmim w=28.81u l=28.81u    ; 1.25 pF array unit
XCBIP2 XIP VSS cap_cmim w=28.81u l=28.81u
XCBIP3 XIP VSS cap_cmim w=28.81u l=28.81u
XCBIP4 XIP VSS cap_cmim w=28.81u l=28.81u
XCBIN1 XIN VSS cap_cmim w=28.81u l=28.81u
XCBIN2 XIN VSS cap_cmim w=28.81u l=28.81u
XCBIN3 XIN VSS cap_cmim w=28.81u l=28.81u
XCBIN4 XIN VSS cap_cmim w=28.81u l=28.81u
XCBQP1 XQP VSS cap_cmim w=28.81u l=28.81u
XCBQP2 XQP VSS cap_cmim w=28.81u l=28.81u
XCBQP3 XQP VSS cap_cmim w=28.81u l=28.81u
XCBQP4 XQP VSS cap_cmim w=28.81u l=28.81u
XCBQN1 XQN VSS cap_cmim w=28.81u l=28.81u
XCBQN2 XQN VSS cap_cmim w=28.81u l=28.81u
XCBQN3 XQN VSS cap_cmim w=28.81u l=28.81u
XCBQN4 XQN VSS cap_cmim w=28.81u l=28.81u

* I INPUT PAIR
* The device on the plus input drains into the minus first-stage node, so each
* output is the inverted copy of its own mixer node. Halves are drawn ABBA.
XPIPA DI_N XIP TAIL_I VDD sg13_lv_pmos w=20u l=0.3u ng=4    ; low VSG for tail headroom
XPIPB DI_N XIP TAIL_I VDD sg13_lv_pmos w=20u l=0.3u ng=4
XPINA DI_P XIN TAIL_I VDD sg13_lv_pmos w=20u l=0.3u ng=4    ; 12 um2 a side for offset
XPINB DI_P XIN TAIL_I VDD sg13_lv_pmos w=20u l=0.3u ng=4

* Q INPUT PAIR
XPQPA DQ_N XQP TAIL_Q VDD sg13_lv_pmos w=20u l=0.3u ng=4
XPQPB DQ_N XQP TAIL_Q VDD sg13_lv_pmos w=20u l=0.3u ng=4
XPQNA DQ_P XQN TAIL_Q VDD sg13_lv_pmos w=20u l=0.3u ng=4
XPQNB DQ_P XQN TAIL_Q VDD sg13_lv_pmos w=20u l=0.3u ng=4

* FEEDBACK RESISTORS
* Eight rsil segments in series make each Rf, so that the four resistors can be
* interleaved along one strip.
XRFIP1 XIP RIP1 VSS rsil w=1u l=15.08u    ; 112.5 ohm at tt, 0.9 kohm per Rf with the heads
XRFIP2 RIP1 RIP2 VSS rsil w=1u l=15.08u
XRFIP3 RIP2 RIP3 VSS rsil w=1u l=15.08u
XRFIP4 RIP3 RIP4 VSS rsil w=1u l=15.08u
XRFIP5 RIP4 RIP5 VSS rsil w=1u l=15.08u
XRFIP6 RIP5 RIP6 VSS rsil w=1u l=15.08u
XRFIP7 RIP6 RIP7 VSS rsil w=1u l=15.08u
XRFIP8 RIP7 OUT_IP VSS rsil w=1u l=15.08u
XRFIN1 XIN RIN1 VSS rsil w=1u l=15.08u
XRFIN2 RIN1 RIN2 VSS rsil w=1u l=15.08u
XRFIN3 RIN2 RIN3 VSS rsil w=1u l=15.08u
XRFIN4 RIN3 RIN4 VSS rsil w=1u l=15.08u
XRFIN5 RIN4 RIN5 VSS rsil w=1u l=15.08u
XRFIN6 RIN5 RIN6 VSS rsil w=1u l=15.08u
XRFIN7 RIN6 RIN7 VSS rsil w=1u l=15.08u
XRFIN8 RIN7 OUT_IN VSS rsil w=1u l=15.08u
XRFQP1 XQP RQP1 VSS rsil w=1u l=15.08u
XRFQP2 RQP1 RQP2 VSS rsil w=1u l=15.08u
XRFQP3 RQP2 RQP3 VSS rsil w=1u l=15.08u
XRFQP4 RQP3 RQP4 VSS rsil w=1u l=15.08u
XRFQP5 RQP4 RQP5 VSS rsil w=1u l=15.08u
XRFQP6 RQP5 RQP6 VSS rsil w=1u l=15.08u
XRFQP7 RQP6 RQP7 VSS rsil w=1u l=15.08u
XRFQP8 RQP7 OUT_QP VSS rsil w=1u l=15.08u
XRFQN1 XQN RQN1 VSS rsil w=1u l=15.08u
XRFQN2 RQN1 RQN2 VSS rsil w=1u l=15.08u
XRFQN3 RQN2 RQN3 VSS rsil w=1u l=15.08u
XRFQN4 RQN3 RQN4 VSS rsil w=1u l=15.08u
XRFQN5 RQN4 RQN5 VSS rsil w=1u l=15.08u
XRFQN6 RQN5 RQN6 VSS rsil w=1u l=15.08u
XRFQN7 RQN6 RQN7 VSS rsil w=1u l=15.08u
XRFQN8 RQN7 OUT_QN VSS rsil w=1u l=15.08u

* FEEDBACK CAPACITORS
* Fourteen array units make each 17.5 pF Cf, for the 10 MHz pole with 0.9 kohm.
XCFIP1 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP2 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP3 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP4 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP5 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP6 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP7 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP8 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP9 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP10 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP11 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP12 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP13 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIP14 OUT_IP XIP cap_cmim w=28.81u l=28.81u
XCFIN1 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN2 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN3 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN4 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN5 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN6 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN7 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN8 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN9 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN10 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN11 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN12 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN13 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFIN14 OUT_IN XIN cap_cmim w=28.81u l=28.81u
XCFQP1 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP2 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP3 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP4 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP5 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP6 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP7 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP8 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP9 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP10 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP11 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP12 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP13 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQP14 OUT_QP XQP cap_cmim w=28.81u l=28.81u
XCFQN1 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN2 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN3 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN4 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN5 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN6 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN7 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN8 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN9 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN10 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN11 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN12 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN13 OUT_QN XQN cap_cmim w=28.81u l=28.81u
XCFQN14 OUT_QN XQN cap_cmim w=28.81u l=28.81u

.ends rx_core
