Subvane LNA block testbench, Gm, S11 and noise figure
.include ../../spice/coil.sp
.include ../../spice/lna.sp

* SUPPLY AND BIAS STAND-IN
VDD vdd 0 {vdd}
VEN en 0 {vdd}
IREF vdd iref 50u

* SOURCE, PAD AND COILS
VSRC emf 0 dc 0 ac 1
RS emf rf_in 50
XPAD rf_in 0 cparasitic c=80f
XLG rf_in in coil l=2.7n
XLS src 0 coil l=0.5n
XLD vdd out coil l=2.5n

XLNA in src out rf iref en vdd 0 lna

* MIXER AND TIA STAND-IN
* The 40 ohm load is noiseless so that the figure holds the LNA alone.
VSENSE rf mixer 0
RMIX mixer vcm 40 noisy=0
VCM vcm 0 {vdd/4}
CRF rf 0 0.3p

.control
op
let idd_ma = -1e3*i(vdd)
print idd_ma
let celsius = @rs[temp]
print celsius

* GM AND S11
ac lin 21 5.15g 5.35g
let gm_ms = 2e3*abs(i(vsense))
let s11_db = db(abs(2*v(rf_in)-1))
meas ac gm_min_ms min gm_ms
meas ac gm_center_ms find gm_ms at=5.25g
meas ac s11_worst_db max s11_db

* NOISE FIGURE
noise v(mixer,vcm) vsrc lin 1 5.25g 5.25g
setplot noise1
let kelvin = op1.celsius + 273.15
let s_in = inoise_spectrum^2
let nf_db = 10*log10(1 + (s_in - 4*1.380649e-23*kelvin*50)/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
