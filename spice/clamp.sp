.subckt clamp CLAMP OUT_IP OUT_IN OUT_QP OUT_QN VCM VDD VSS

* VCM DIVIDER
* Four equal rhigh segments set VDD/4 by matching alone.
XRD1 VDD  MID1 VSS rhigh w=0.5u l=119.2u    ; 352.5 kohm each
XRD2 MID1 MID2 VSS rhigh w=0.5u l=119.2u
XRD3 MID2 VCM  VSS rhigh w=0.5u l=119.2u
XRD4 VCM  VSS  VSS rhigh w=0.5u l=119.2u

* I OUTPUT CLAMP
XSIS OUT_IP CLAMP OUT_IN VSS sg13_lv_nmos w=2u l=0.13u    ; pair short
XSIP OUT_IP CLAMP VCM    VSS sg13_lv_nmos w=1u l=0.13u    ; tie to VCM
XSIN OUT_IN CLAMP VCM    VSS sg13_lv_nmos w=1u l=0.13u

* Q OUTPUT CLAMP
XSQS OUT_QP CLAMP OUT_QN VSS sg13_lv_nmos w=2u l=0.13u
XSQP OUT_QP CLAMP VCM    VSS sg13_lv_nmos w=1u l=0.13u
XSQN OUT_QN CLAMP VCM    VSS sg13_lv_nmos w=1u l=0.13u

.ends clamp
