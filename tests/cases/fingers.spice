* three fingers of one switch, one drawn the other way round, a wider device and a capacitor
.subckt core RF G0 XIP VSS
X0 XIP G0 RF VSS sg13_lv_nmos ad=0.6p pd=3.5u as=1.0p ps=7u w=3.13u l=0.18u pre_layout=0
X1 net_1 net_2 VSS rsil l=27.56u w=1u
X2 RF G0 XIP VSS sg13_lv_nmos ad=0.6p pd=3.5u as=0.6p ps=3.5u w=3.13u l=0.18u pre_layout=0
X3 XIP G0 RF VSS sg13_lv_nmos ad=0.6p pd=3.5u as=0.6p ps=3.5u w=3.13u l=0.18u pre_layout=0
X4 XIP G0 RF VSS sg13_lv_nmos ad=0.6p pd=3.5u as=0.6p ps=3.5u w=6.26u l=0.18u pre_layout=0
X5 XIP VSS cap_cmim l=28.81u w=28.81u
.ends core
