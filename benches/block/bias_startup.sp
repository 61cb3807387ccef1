Subvane bias block bench, start-up, output currents and power-down at one corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option reltol=1e-4 method=gear
.temp 27
.param vdd=1.2

.include "../../spice/bias.sp"

* EN EDGE COPY
* Held in power-down for 2 us, then enabled.
VDDE vdde 0 {vdd}
VENE ene 0 pwl(0 0 2u 0 2.02u {vdd})
XBE ene lnae tiaie tiaqe vdde 0 bias
VLE lnae lnae_d 0
XDLE lnae_d lnae_d 0 0 sg13_lv_nmos w=1.3u l=0.13u
VIE tiaie_d tiaie 0
XDIE tiaie_d tiaie_d vdde vdde sg13_lv_pmos w=4u l=0.5u
VQE tiaqe_d tiaqe 0
XDQE tiaqe_d tiaqe_d vdde vdde sg13_lv_pmos w=4u l=0.5u

* SUPPLY RAMP COPY
* EN follows VDD over a 10 us ramp from zero.
VDDR vddr 0 pwl(0 0 10u {vdd})
XBR vddr lnar tiair tiaqr vddr 0 bias
VLR lnar lnar_d 0
XDLR lnar_d lnar_d 0 0 sg13_lv_nmos w=1.3u l=0.13u
VIR tiair_d tiair 0
XDIR tiair_d tiair_d vddr vddr sg13_lv_pmos w=4u l=0.5u
VQR tiaqr_d tiaqr 0
XDQR tiaqr_d tiaqr_d vddr vddr sg13_lv_pmos w=4u l=0.5u

.control
save i(vdde) i(vle) i(vie) i(vqe) i(vlr) i(vir)
tran 1n 12u

* FINAL CURRENTS
meas tran lna_ua avg i(vle) from=11.5u to=12u
meas tran tia_i_ua avg i(vie) from=11.5u to=12u
meas tran tia_q_ua avg i(vqe) from=11.5u to=12u
meas tran idd_on_ua avg i(vdde) from=11.5u to=12u
meas tran idd_off_ua avg i(vdde) from=1.5u to=1.9u
meas tran lna_ramp_ua avg i(vlr) from=11.5u to=12u
meas tran tia_ramp_ua avg i(vir) from=11.5u to=12u

* SETTLING TO 5 PERCENT OF FINAL
* Each time is the last exit from the band, counted from the EN edge or from
* the end of the ramp. A copy that never leaves the band after that reads 0.
let lna_e = i(vle)/lna_ua
let tia_e = i(vie)/tia_i_ua
let lna_r = i(vlr)/lna_ramp_ua
let tia_r = i(vir)/tia_ramp_ua
let t = time
let settle_en_ns = 0
let settle_ramp_ns = 0
let n = length(t)
let k = 0
while k < n
  if t[k] > 2u
    if abs(lna_e[k]-1) > 0.05 or abs(tia_e[k]-1) > 0.05
      let settle_en_ns = (t[k]-2u)*1e9
    end
  end
  if t[k] > 10u
    if abs(lna_r[k]-1) > 0.05 or abs(tia_r[k]-1) > 0.05
      let settle_ramp_ns = (t[k]-10u)*1e9
    end
  end
  let k = k + 1
end
let lna_out_ua = lna_ua*1e6
let tia_i_out_ua = tia_i_ua*1e6
let tia_q_out_ua = tia_q_ua*1e6
let supply_ua = -idd_on_ua*1e6
let powerdown_ua = -idd_off_ua*1e6
let settle_ns = max(settle_en_ns, settle_ramp_ns)
print lna_out_ua tia_i_out_ua tia_q_out_ua supply_ua powerdown_ua
print settle_en_ns settle_ramp_ns settle_ns
.endc
.end
