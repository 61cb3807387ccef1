Subvane LNA block bench, power-down supply current at one corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.option reltol=1e-4 method=gear
.temp 105
.param vdd=1.32

.include "../../spice/coil.sp"
.include "../../spice/lna.sp"

* SUPPLY, ENABLE AND BIAS STAND-IN
* The LNA is entered from its active state. The bias current stops with EN
* because the bias block powers down on the same sequence.
VDD vdd 0 {vdd}
VEN en 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
IREF vdd iref pwl(0 50u 100n 50u 100.1n 0)

* SOURCE, PAD AND COILS
RS rf_in 0 50
XPAD rf_in 0 cparasitic c=80f
XLG rf_in in coil l=2.0n
XLS src 0 coil l=0.7n
XLD vdd out coil l=2.5n

XLNA in src out rf iref en vdd 0 lna

* MIXER AND TIA STAND-IN
RMIX rf vcm 40
VCM vcm 0 {vdd/4}
CRF rf 0 0.3p

.control
save i(vdd) v(en)
tran 0.1n 600n
meas tran idd_active_ma avg i(vdd) from=80n to=95n
meas tran idd_off_ua avg i(vdd) from=500n to=600n
let active_ma = -idd_active_ma*1e3
let off_ua = -idd_off_ua*1e6
print active_ma off_ua
.endc
.end
