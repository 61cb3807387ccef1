Subvane TIA loop gain: differential and common-mode phase margins, one switch on and every switch off
.include ../spice/coil.sp
.include ../spice/lna.sp
.include ../spice/bias.sp
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.include ../spice/tia_amp.sp
.include ../spice/clamp.sp

.param on0=0 on90=0

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VBIAS bias_en 0 {vdd}
VLNA lna_en 0 {vdd}
VCLAMP clamp 0 0

* LO HELD, ACTIVE LOW
VLO0   lo0   0 {vdd*(1-on0)}
VLO90  lo90  0 {vdd*(1-on90)}
VLO180 lo180 0 {vdd}
VLO270 lo270 0 {vdd}
RLO0   lo0   lob0   50
RLO90  lo90  lob90  50
RLO180 lo180 lob180 50
RLO270 lo270 lob270 50

* RECEIVER
* Wired as subvane_rx wires it, with each TIA output and each CM net brought
* out to a probe.
RRF rf_in 0 50
XPAD rf_in 0 cparasitic c=80f
XLG rf_in in coil l=2.7n
XLS src 0 coil l=0.5n
XLD vdd lna_out coil l=2.5n
XLNA in src lna_out rf iref_lna lna_en vdd 0 lna
XLO0   lob0   g0   lna_en vddlo 0 lo_buffer
XLO90  lob90  g90  lna_en vddlo 0 lo_buffer
XLO180 lob180 g180 lna_en vddlo 0 lo_buffer
XLO270 lob270 g270 lna_en vddlo 0 lo_buffer
XWG0   g0   0 cparasitic c=20f
XWG90  g90  0 cparasitic c=20f
XWG180 g180 0 cparasitic c=20f
XWG270 g270 0 cparasitic c=20f
XCORE rf g0 g90 g180 g270 tail_i tail_q di_p di_n dq_p dq_n oip oin oqp oqn vdd 0 rx_core
XTIAEN tia_en clamp bias_en vdd 0 sg13g2_nor2b_1
XTIAI tail_i di_p di_n aip ain vcm iref_tia_i tia_en cmo_i cmg_i vdd 0 tia_amp
XTIAQ tail_q dq_p dq_n aqp aqn vcm iref_tia_q tia_en cmo_q cmg_q vdd 0 tia_amp
XWOIP oip 0 cparasitic c=30f
XWOIN oin 0 cparasitic c=30f
XWOQP oqp 0 cparasitic c=30f
XWOQN oqn 0 cparasitic c=30f
XBIAS bias_en iref_lna iref_tia_i iref_tia_q vdd 0 bias
XCLAMP clamp bias_en oip oin oqp oqn vcm vdd 0 clamp

* OUTPUT LOADS
RLI oip oin 10k
RLQ oqp oqn 10k
CLIP oip 0 2p
CLIN oin 0 2p
CLQP oqp 0 2p
CLQN oqn 0 2p

* DIFFERENTIAL PROBES
* Tian's probe at each TIA output, amplifier side first: a 0 V source in
* series and a current source into the load side.
VPIP aip oip dc 0 ac 0
VPIN ain oin dc 0 ac 0
IPIP 0 oip dc 0 ac 0
IPIN 0 oin dc 0 ac 0
VPQP aqp oqp dc 0 ac 0
VPQN aqn oqn dc 0 ac 0
IPQP 0 oqp dc 0 ac 0
IPQN 0 oqn dc 0 ac 0

* COMMON-MODE PROBES
* The same probe between the CMFB output and the load gates. Its 0 V source
* closes the loop at DC, so the operating point is the top level's, and the
* two runs keep the diode's load on CMO and the gates' load on CMG.
VPCI cmo_i cmg_i dc 0 ac 0
IPCI 0 cmg_i dc 0 ac 0
VPCQ cmo_q cmg_q dc 0 ac 0
IPCQ 0 cmg_q dc 0 ac 0

.control
set noaskquit

* LOOP GAIN
* Each loop is measured on its own, because a TIA with its switch on couples
* into the RF node and the other TIA. Tv is the return over the injected
* voltage, Ti the return over the injected current, and
* T = (Tv Ti - 1)/(Tv + Ti + 2). The margin is read at the first and the last
* unity crossing, and a loop with no crossing fails its measure.
let pm_deg = 360
let cm_pm_deg = 360
foreach case 1 2 3 4
  if $case = 1
    set tia = i
    set name = i_off
  end
  if $case = 2
    set tia = q
    set name = q_off
  end
  if $case = 3
    set tia = i
    set name = i_on
    alterparam on0=1
    reset
  end
  if $case = 4
    set tia = q
    set name = q_on
    alterparam on0=0
    alterparam on90=1
    reset
  end

  * differential, antiphase injection
  alter vp{$tia}p acmag = 1
  alter vp{$tia}n acmag = 1
  alter vp{$tia}n acphase = 180
  ac dec 40 1e4 1e10
  let tv = -(v(a{$tia}p)-v(a{$tia}n))/(v(o{$tia}p)-v(o{$tia}n))
  set voltage_run = $curplot
  alter vp{$tia}p acmag = 0
  alter vp{$tia}n acmag = 0
  alter ip{$tia}p acmag = 1
  alter ip{$tia}n acmag = 1
  alter ip{$tia}n acphase = 180
  ac dec 40 1e4 1e10
  let ti = -(i(vp{$tia}p)-i(vp{$tia}n))/(2+i(vp{$tia}p)-i(vp{$tia}n))
  let tv = {$voltage_run}.tv
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac dm_dc_db find loop_db at=1e4
  meas ac dm_first_hz when loop_db=0 cross=1
  meas ac dm_last_hz when loop_db=0 cross=last
  meas ac dm_first_deg find loop_deg when loop_db=0 cross=1
  meas ac dm_last_deg find loop_deg when loop_db=0 cross=last
  let pm_$name = 180 + (dm_first_deg+dm_last_deg-abs(dm_first_deg-dm_last_deg))/2
  let fc_mhz_$name = dm_first_hz/1e6
  print pm_$name fc_mhz_$name
  if pm_$name < pm_deg
    let pm_deg = pm_$name
  end
  alter ip{$tia}p acmag = 0
  alter ip{$tia}n acmag = 0

  * common mode, between CMO and CMG
  alter vpc{$tia} acmag = 1
  ac dec 40 1e4 1e10
  let tv = -v(cmo_{$tia})/v(cmg_{$tia})
  set voltage_run = $curplot
  alter vpc{$tia} acmag = 0
  alter ipc{$tia} acmag = 1
  ac dec 40 1e4 1e10
  let ti = -i(vpc{$tia})/(1+i(vpc{$tia}))
  let tv = {$voltage_run}.tv
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac cm_dc_db find loop_db at=1e4
  meas ac cm_first_hz when loop_db=0 cross=1
  meas ac cm_last_hz when loop_db=0 cross=last
  meas ac cm_first_deg find loop_deg when loop_db=0 cross=1
  meas ac cm_last_deg find loop_deg when loop_db=0 cross=last
  let cm_pm_$name = 180 + (cm_first_deg+cm_last_deg-abs(cm_first_deg-cm_last_deg))/2
  let cm_fc_mhz_$name = cm_first_hz/1e6
  print cm_pm_$name cm_fc_mhz_$name
  if cm_pm_$name < cm_pm_deg
    let cm_pm_deg = cm_pm_$name
  end
  alter ipc{$tia} acmag = 0
end

print pm_deg cm_pm_deg
.endc
.end
