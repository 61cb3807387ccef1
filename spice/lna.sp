.subckt lna IN SRC OUT RF IREF EN VDD VSS

* ENABLE
XMPI enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNI enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* CASCODE GATE
XMPC casc enb VDD VDD sg13_lv_pmos w=2u l=0.13u       ; ties gate to VDD when enabled
XMNC casc enb VSS VSS sg13_lv_nmos w=1u l=0.13u       ; pull-down in power-down
XCCAS casc VSS cap_cmim w=20u l=20u                   ; 600 fF RF ground

* BIAS MIRROR
* The enable switch sits in the diode's source so that its drop matches the
* Ls drop under M1. A switch in the drain starves the diode at ss_cold.
XMB IREF IREF foot VSS sg13_lv_nmos w=1.0u l=0.13u    ; 1:120 of M1, 7.3 mA at tt, 5.8 mA at ss_hot
XMSW foot EN VSS VSS sg13_lv_nmos w=4u l=0.13u
XRB IREF gate VSS rppd w=0.5u l=40u                   ; 21 kohm, noise isolation
XMPD gate enb VSS VSS sg13_lv_nmos w=1u l=0.13u       ; gate pull-down

* INPUT
XCDC IN gate cap_cmim w=40u l=40u                     ; 2.4 pF DC block
XCEX gate SRC cap_cmim w=13u l=13u                    ; 256 fF, sets match with Lg 2.7 nH and Ls 0.5 nH

* CASCODE PAIR
* Both are the kit's RF MOS. Its 40 ohm gate offset is per instance and does
* not fall with ng, so each device is a parallel set of RF cells (m).
XM1 mid gate SRC VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=6 rfmode=1   ; gm about 51 mS at 7.3 mA
XM2 OUT casc mid VSS sg13_lv_nmos w=60u l=0.13u ng=6 m=4 rfmode=1   ; wide for M1's VDS at ss_hot

* OUTPUT
XCC OUT RF cap_cmim w=40u l=40u                       ; 2.4 pF coupling
XWRF RF VSS cparasitic c=20f                          ; route to the mixer

.ends lna
