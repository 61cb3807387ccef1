Subvane LNA block testbench, power-down supply current
.include ../../spice/coil.sp
.include ../../spice/lna.sp

* SUPPLY, ENABLE AND BIAS STAND-IN
* The LNA is entered from its active state. The bias current stops with EN
* because the bias block powers down on the same sequence.
VDD vdd 0 {vdd}
VEN en 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
IREF vdd iref pwl(0 50u 100n 50u 100.1n 0)

* SOURCE, PAD AND COILS
RS rf_in 0 50
XPAD rf_in 0 cparasitic c=80f
XLG rf_in in coil l=2.7n
XLS src 0 coil l=0.5n
XLD vdd out coil l=2.5n

XLNA in src out rf iref en vdd 0 lna

* MIXER AND TIA STAND-IN
RMIX rf vcm 40
VCM vcm 0 {vdd/4}
CRF rf 0 0.3p

.control
save i(vdd) v(en)
tran 0.1n 600n
meas tran idd_active avg i(vdd) from=80n to=95n
meas tran idd_off avg i(vdd) from=500n to=600n
let active_ma = -idd_active*1e3
let off_ua = -idd_off*1e6
print active_ma off_ua
.endc
.end
