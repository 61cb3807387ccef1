.subckt tia_amp TAIL DP DN OUTP OUTN VCM IREF EN CMO CMG VDD VSS

* BIAS
XMB   IREF IREF VDD VDD sg13_lv_pmos w=12u l=0.4u ng=2     ; 20 uA reference diode
XMT   TAIL IREF VDD VDD sg13_lv_pmos w=96u l=0.4u ng=16    ; 160 uA tail, low VDS
XMBLP DP   IREF VDD VDD sg13_lv_pmos w=6u l=0.4u ng=1      ; 10 uA bleed
XMBLN DN   IREF VDD VDD sg13_lv_pmos w=6u l=0.4u ng=1      ; 10 uA bleed

* FIRST STAGE LOADS
XML1P DP NCM VSS VSS sg13_lv_nmos w=32u l=0.8u ng=4    ; 90 uA
XML1N DN NCM VSS VSS sg13_lv_nmos w=32u l=0.8u ng=4
XRC1P DP NCM VSS rhigh w=0.5u l=17u                   ; 50 kohm
XRC1N DN NCM VSS rhigh w=0.5u l=17u
XCC1P DP NCM cap_cmim w=8u l=8u                        ; 100 fF bypass
XCC1N DN NCM cap_cmim w=8u l=8u

* SECOND STAGE
* The outputs rest at VDD/4, so at ss_hot the NMOS leaves saturation after a
* small downward swing. Both it and the first-stage load it mirrors run at half
* the current density of the first cut, which lowers VDSAT by about 30 mV there.
XMN2P OUTP DP FOOT VSS sg13_lv_nmos w=96u l=0.8u ng=16    ; 3x first-stage load
XMN2N OUTN DN FOOT VSS sg13_lv_nmos w=96u l=0.8u ng=16
XMP2P OUTP CMG VDD VDD sg13_lv_pmos w=25.8u l=0.3u ng=6    ; 5.16x CMFB diode, centres the output common mode
XMP2N OUTN CMG VDD VDD sg13_lv_pmos w=25.8u l=0.3u ng=6

* MILLER COMPENSATION
XCMP OUTP ZP cap_cmim w=36.5u l=36.5u    ; 2 pF
XCMN OUTN ZN cap_cmim w=36.5u l=36.5u
XRZP ZP DP VSS rppd w=1u l=3.6u          ; 1 kohm nulling
XRZN ZN DN VSS rppd w=1u l=3.6u

* COMMON-MODE FEEDBACK
* The error amplifier's output (CMO) and the load gates (CMG) are separate
* ports, joined by the level above, so that a bench can open this loop.
XRSP OUTP VCS VSS rhigh w=0.5u l=20.3u    ; 60 kohm sense
XRSN OUTN VCS VSS rhigh w=0.5u l=20.3u
XCSP OUTP VCS cap_cmim w=8u l=8u          ; 100 fF bypass
XCSN OUTN VCS cap_cmim w=8u l=8u
XMCT CT   IREF VDD VDD sg13_lv_pmos w=48u l=0.4u ng=8    ; 80 uA error amplifier tail
XMCA NA   VCS  CT  VDD sg13_lv_pmos w=16u l=0.3u ng=4
XMCB NB   VCM  CT  VDD sg13_lv_pmos w=16u l=0.3u ng=4
XMNA NA   NA   VSS VSS sg13_lv_nmos w=4u l=0.5u
XMNB NB   NB   VSS VSS sg13_lv_nmos w=4u l=0.5u
XMNC CMO  NA   VSS VSS sg13_lv_nmos w=4u l=0.5u             ; sense-side current to the load diode
XMPC CMO  CMO  VDD VDD sg13_lv_pmos w=5u l=0.3u             ; load bias diode

* ENABLE
XMEP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMOB IREF EN  VDD VDD sg13_lv_pmos w=2u l=0.13u    ; bias line to VDD
XMOC CMO  EN  VDD VDD sg13_lv_pmos w=2u l=0.13u    ; load gates to VDD
XMO1 NCM  ENB VSS VSS sg13_lv_nmos w=1u l=0.13u    ; first-stage loads off
XMOA NA   ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* The first-stage nodes are held low while the TIA is off. Left floating,
* they relax through the 50 kohm CMFB resistors and drag the precharged
* outputs through the Miller capacitors for hundreds of nanoseconds.
XMHP DP   ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMHN DN   ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* The second stage leaks about 0.5 uA per side at ff_hot with its gates at VSS,
* which would pull the clamped outputs and the divider far below VCM. The
* footer puts an off device in series so that the stack cuts the leakage.
XMF FOOT EN VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8    ; shared second-stage footer

.ends tia_amp
