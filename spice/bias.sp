.subckt bias EN IREF_LNA IREF_TIA_I IREF_TIA_Q VDD VSS

* ENABLE
XMPI enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNI enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* BETA MULTIPLIER
* Every device whose drain would follow VDD is cascoded, because at L = 1 um
* halo DIBL gives the NMOS an output conductance of 0.4 to 0.8 per volt of
* its current. The PMOS pairs are self-cascoded (top and bottom share the
* gate), which costs no extra branch and leaves 1.08 V enough at ss_cold.
* The NMOS cascode gates take the drop across XRC above nbias.
XMP1 p1 pbias VDD VDD sg13_lv_pmos w=4u l=1u
XMPC1 ncas pbias p1 VDD sg13_lv_pmos w=16u l=1u ng=4      ; 4x wider, keeps p1 near VDD
XMP2 p2 pbias VDD VDD sg13_lv_pmos w=4u l=1u
XMPC2 pbias pbias p2 VDD sg13_lv_pmos w=16u l=1u ng=4
XRC ncas nbias VSS rppd w=0.5u l=30u                      ; 16 kohm, sets the NMOS drains near 0.25 V
XMNC1 nbias ncas n1 VSS sg13_lv_nmos w=4u l=1u
XMN1 n1 nbias VSS VSS sg13_lv_nmos w=4u l=1u
XMNC2 pbias ncas n2 VSS sg13_lv_nmos w=8u l=1u ng=2
XMN2 n2 nbias deg VSS sg13_lv_nmos w=16u l=1u ng=4        ; K of 4
XRDEG deg VSS VSS rsil w=0.5u l=380u                      ; tracks Rf
XCP pbias VDD cap_cmim w=10u l=10u                        ; 150 fF loop compensation

* POWER-DOWN
XMPOFF pbias EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNOFF nbias enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* START-UP
* The sense node is pulled down weakly whenever the bias is enabled, so the
* zero-current state can't hold even at DC. The core copy overpowers the
* pull-down once the loop runs, at the cost of its small current.
XMPS run pbias VDD VDD sg13_lv_pmos w=4u l=1u
XMNS run EN VSS VSS sg13_lv_nmos w=0.15u l=8u             ; weak, loses to the copy
XMNR run enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; clears the sense node
XCRUN run VSS cap_cmim w=5u l=5u                          ; holds run low at power-up
XMPK1 norp run VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPK2 kick enb norp VDD sg13_lv_pmos w=1u l=0.13u
XMNK1 kick run VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNK2 kick enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMINJ pbias kick nbias VSS sg13_lv_nmos w=1u l=0.13u       ; injector

* OUTPUT MIRRORS
* Cascoded as in the core, so that each copy sees the drain voltages of its
* reference.
XMPL pl pbias VDD VDD sg13_lv_pmos w=12u l=1u ng=3        ; 3x, 50 uA sourced
XMPCL IREF_LNA pbias pl VDD sg13_lv_pmos w=48u l=1u ng=12
XMNTI ni nbias VSS VSS sg13_lv_nmos w=4.8u l=1u           ; 1.2x, 20 uA sunk
XMNCI IREF_TIA_I ncas ni VSS sg13_lv_nmos w=4.8u l=1u
XMNTQ nq nbias VSS VSS sg13_lv_nmos w=4.8u l=1u
XMNCQ IREF_TIA_Q ncas nq VSS sg13_lv_nmos w=4.8u l=1u

.ends bias
