.subckt bias EN IREF_LNA IREF_TIA_I IREF_TIA_Q VDD VSS

* ENABLE
XMPI enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNI enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* BETA MULTIPLIER
XMP1 nbias pbias VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XMP2 pbias pbias VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XMN1 nbias nbias VSS VSS sg13_lv_nmos w=4u l=1u
XMN2 pbias nbias deg VSS sg13_lv_nmos w=16u l=1u ng=4     ; K of 4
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
XMPL IREF_LNA pbias VDD VDD sg13_lv_pmos w=21u l=1u ng=5  ; 2.6x, 50 uA sourced
XMNTI IREF_TIA_I nbias VSS VSS sg13_lv_nmos w=4u l=1u     ; 1x, 20 uA sunk
XMNTQ IREF_TIA_Q nbias VSS VSS sg13_lv_nmos w=4u l=1u

.ends bias
