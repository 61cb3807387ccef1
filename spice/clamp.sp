.subckt clamp CLAMP EN OUT_IP OUT_IN OUT_QP OUT_QN VCM VDD VSS

* VCM DIVIDER
* Four equal rhigh segments set VDD/4 by matching alone. This divider alone
* holds VCM in power-down.
XRD1 VDD  MID1 VSS rhigh w=0.5u l=119.2u    ; 352.5 kohm each
XRD2 MID1 MID2 VSS rhigh w=0.5u l=119.2u
XRD3 MID2 VCM  VSS rhigh w=0.5u l=119.2u
XRD4 VCM  VSS  VSS rhigh w=0.5u l=119.2u

* PRECHARGE DIVIDER
* Switched at both ends and at its tap, so that in power-down it neither draws
* current nor pulls VCM. With a foot alone, the upper segments would pull
* VCM towards VDD.
XPEP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPH PTOP ENB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8    ; 11 mV drop at tt
XRP1 PTOP PM1  VSS rppd w=2u l=9.9u                     ; 1.32 kohm each, 1 kohm at the tap
XRP2 PM1  PM2  VSS rppd w=2u l=9.9u
XRP3 PM2  PTAP VSS rppd w=2u l=9.9u
XRP4 PTAP PBOT VSS rppd w=2u l=9.9u
XPF PBOT EN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4     ; 9 mV drop at tt, tap within 4 mV of VDD/4
XPT PTAP EN VCM VSS sg13_lv_nmos w=16u l=0.13u ng=4     ; pass to VCM
XPTP PTAP ENB VCM VDD sg13_lv_pmos w=16u l=0.13u ng=4   ; passes a VCM left near VDD

* CLAMP INVERTER
XCEP CLAMPB CLAMP VDD VDD sg13_lv_pmos w=2u l=0.13u
XCEN CLAMPB CLAMP VSS VSS sg13_lv_nmos w=1u l=0.13u

* I OUTPUT CLAMP
* The ties to VCM carry the precharge of both outputs, so they are sized to
* add little to the tap's 1 kohm. The PMOS halves take over where an output
* starts near VDD and the NMOS halves have little gate drive.
XSIS OUT_IP CLAMP OUT_IN VSS sg13_lv_nmos w=4u l=0.13u    ; pair short
XSIP OUT_IP CLAMP VCM    VSS sg13_lv_nmos w=8u l=0.13u ng=2
XSIN OUT_IN CLAMP VCM    VSS sg13_lv_nmos w=8u l=0.13u ng=2
XPIP OUT_IP CLAMPB VCM   VDD sg13_lv_pmos w=8u l=0.13u ng=2
XPIN OUT_IN CLAMPB VCM   VDD sg13_lv_pmos w=8u l=0.13u ng=2

* Q OUTPUT CLAMP
XSQS OUT_QP CLAMP OUT_QN VSS sg13_lv_nmos w=4u l=0.13u
XSQP OUT_QP CLAMP VCM    VSS sg13_lv_nmos w=8u l=0.13u ng=2
XSQN OUT_QN CLAMP VCM    VSS sg13_lv_nmos w=8u l=0.13u ng=2
XPQP OUT_QP CLAMPB VCM   VDD sg13_lv_pmos w=8u l=0.13u ng=2
XPQN OUT_QN CLAMPB VCM   VDD sg13_lv_pmos w=8u l=0.13u ng=2

.ends clamp
