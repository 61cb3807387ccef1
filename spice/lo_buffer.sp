.subckt lo_buffer LOB G EN VDDLO VSS

* ENABLE INVERTER
XPE ENB EN VDDLO VDDLO sg13_lv_pmos w=2u l=0.13u ng=1      ; static, slow edge is fine
XNE ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* SUPPLY HEADER
* A stopped LO can rest with LOB low, and the header then holds the whole
* supply in power-down. At 0.3 um it leaks about a quarter of what a 0.13 um
* header of the same on-resistance leaks there.
XPH VS ENB VDDLO VDDLO sg13_lv_pmos w=320u l=0.3u ng=64    ; 64 fingers of 5 um

* The pulse charge is taken from this local capacitor, so the header can
* stay narrow. At half the size the switch gate stays on 2.5 ps less at ss_cold.
XCD VS VSS cap_cmim w=56.6u l=56.6u                        ; 4.8 pF reservoir

* LO INVERTER
* Each side is split into separate finger groups, because the length
* mismatch of a 0.13 um device is drawn once per instance and sets the pulse
* skew when the whole pull-up is one instance.
* The NMOS is kept weak on purpose. Its high trip point starts G early
* and ends it late, which buys on-time above VCM + VT at ss_cold.
XP1 G LOB VS VDDLO sg13_lv_pmos w=19u l=0.13u ng=4         ; pull-up, 95 um in all, 195 fF pin load at ff_cold
XP2 G LOB VS VDDLO sg13_lv_pmos w=19u l=0.13u ng=4
XP3 G LOB VS VDDLO sg13_lv_pmos w=19u l=0.13u ng=4
XP4 G LOB VS VDDLO sg13_lv_pmos w=19u l=0.13u ng=4
XP5 G LOB VS VDDLO sg13_lv_pmos w=19u l=0.13u ng=4
XN1 G LOB VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2            ; skewed pull-down, 14 um in all
XN2 G LOB VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2

* GATE HOLD
XPD G ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1           ; switch off while EN is low

.ends lo_buffer
