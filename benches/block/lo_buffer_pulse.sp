Subvane LO buffer block testbench, four phases into the mixer switches
.include ../../spice/lo_buffer.sp

.param vcm={vdd/4} period={1/5.25g} edge=20p width={period/4-edge} start=100p

* SUPPLIES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VCM vcm 0 {vcm}

* LO SOURCES
* Active-low pulses, 50 ohm each, 25% duty at the 50% points.
VLO0 lo0 0 pulse({vdd} 0 {start} {edge} {edge} {width} {period})
VLO90 lo90 0 pulse({vdd} 0 {start+period/4} {edge} {edge} {width} {period})
VLO180 lo180 0 pulse({vdd} 0 {start+period/2} {edge} {edge} {width} {period})
VLO270 lo270 0 pulse({vdd} 0 {start+3*period/4} {edge} {edge} {width} {period})
RLO0 lo0 lob0 50
RLO90 lo90 lob90 50
RLO180 lo180 lob180 50
RLO270 lo270 lob270 50

* BUFFERS
XB0 lob0 g0 vdd vddlo 0 lo_buffer
XB90 lob90 g90 vdd vddlo 0 lo_buffer
XB180 lob180 g180 vdd vddlo 0 lo_buffer
XB270 lob270 g270 vdd vddlo 0 lo_buffer
XW0 g0 0 cparasitic c=20f              ; gate route to core
XW90 g90 0 cparasitic c=20f
XW180 g180 0 cparasitic c=20f
XW270 g270 0 cparasitic c=20f

* MIXER SWITCHES
XS0 rf g0 bb0 0 sg13_lv_nmos w=50u l=0.18u ng=16
XS90 rf g90 bb90 0 sg13_lv_nmos w=50u l=0.18u ng=16
XS180 rf g180 bb180 0 sg13_lv_nmos w=50u l=0.18u ng=16
XS270 rf g270 bb270 0 sg13_lv_nmos w=50u l=0.18u ng=16
RRF rf vcm 50                          ; LNA side
RBB0 bb0 vcm 20                        ; TIA virtual grounds
RBB90 bb90 vcm 20
RBB180 bb180 vcm 20
RBB270 bb270 vcm 20

* STEP RESPONSE
* A fifth buffer on its own supply, hit by a 2 ps input step, gives the
* stage's own time constant without the LO source edge in it.
VDDSTEP vddstep 0 {vdd}
VSTEP lobstep 0 pwl 0 {vdd} 1n {vdd} 1.002n 0
XBSTEP lobstep gstep vdd vddstep 0 lo_buffer
XWSTEP gstep 0 cparasitic c=20f
XSSTEP rfstep gstep bbstep 0 sg13_lv_nmos w=50u l=0.18u ng=16
RRFSTEP rfstep vcm 50
RBBSTEP bbstep vcm 20

* SWITCH RON AND THRESHOLD
VRON dron 0 {vcm+0.01}
XSRON dron vdd vcm 0 sg13_lv_nmos w=50u l=0.18u ng=16
VVTG gvt 0 0
VVTD dvt 0 {vcm+0.005}
XSVT dvt gvt vcm 0 sg13_lv_nmos w=50u l=0.18u ng=16

.control
save gvt g0 g90 g180 g270 gstep lobstep lob90 i(vddlo) i(vron) i(vvtd) i(vlo90) i(vstep) v(vdd)

* THRESHOLD FROM THE MODEL
* Extrapolated from the peak transconductance at 5 mV drain bias, with
* the source at VCM, so it includes the body effect of the switch.
op
let supply = v(vdd)
set supply = "$&supply"
let ron = 0.01/(-i(vron))
set ron = "$&ron"
dc VVTG 0 $supply 2m
let id = -i(vvtd)
let gm = deriv(id)
let peak = vecmax(gm)
let j = 0
let k = 0
while j < length(gm)
  if gm[j] >= peak
    let k = j
  end
  let j = j + 1
end
let vt = v(gvt)[k] - id[k]/gm[k] - 0.0025 - $supply/4
set vt = "$&vt"

* LO TRANSIENT
tran 0.5p 3.2n 0 0.5p
let vdd_v = $supply
let vcm_v = vdd_v/4
let vt_v = $vt
let level_on = vcm_v + vt_v + 0.1
let level_centre = vcm_v + vt_v
let period = 1/5.25e9
let window = 100e-12 + 12*period
let pwr_from = window
let pwr_to = window + 5*period

meas tran ilo avg i(vddlo) from=$&pwr_from to=$&pwr_to
let lo_mw = -ilo*vdd_v*1e3

set phases = ( 0 90 180 270 )
foreach p $phases
  let td = window + $p/360*period - 10e-12
  let tend = td + period
  meas tran peak_$p max v(g$p) from=$&td to=$&tend
  meas tran on_rise_$p when v(g$p)=$&level_on rise=1 td=$&td
  meas tran on_fall_$p when v(g$p)=$&level_on fall=1 td=$&td
  meas tran c_rise_$p when v(g$p)=$&level_centre rise=1 td=$&td
  meas tran c_fall_$p when v(g$p)=$&level_centre fall=1 td=$&td
  let on_$p = (on_fall_$p - on_rise_$p)*1e12
  let width_$p = (c_fall_$p - c_rise_$p)*1e12
  let centre_$p = ((c_fall_$p + c_rise_$p)/2 - $p/360*period - window)*1e12
end

* I AND Q PHASE
let phase_i = (centre_0 + centre_180)/2
let phase_q = (centre_90 + centre_270)/2
let skew_ps = phase_q - phase_i
let skew_deg = skew_ps*1e-12*5.25e9*360

* STAGE TIME CONSTANT
meas tran step_in when v(lobstep)=$&vcm_v fall=1
let level_63 = 0.632*vdd_v
meas tran step_63 when v(gstep)=$&level_63 rise=1
let tau_ps = (step_63 - step_in)*1e12

* PIN CAPACITANCE
* Charge drawn from the LO source over one falling edge and low phase, and
* the whole charge that the step buffer's pin takes for a full swing. The
* first stops before the pin settles, so the step figure is the pin load.
let q_from = 100e-12 + period/4 + 12*period
let q_to = q_from + period/4
meas tran pin_charge integ i(vlo90) from=$&q_from to=$&q_to
let pin_pulse_ff = pin_charge/vdd_v*1e15
meas tran step_charge integ i(vstep) from=0.9n to=3.2n
let lo_pin_ff = step_charge/vdd_v*1e15

* FIGURES
let switch_vt_v = vt_v
let switch_ron_ohm = $ron
print vdd_v switch_vt_v switch_ron_ohm lo_mw tau_ps lo_pin_ff pin_pulse_ff
foreach p $phases
  let gate_peak_{$p}_v = peak_$p
  let gate_on_{$p}_ps = on_$p
  let width_{$p}_ps = width_$p
  let centre_{$p}_ps = centre_$p
  print gate_peak_{$p}_v gate_on_{$p}_ps width_{$p}_ps centre_{$p}_ps
end

* WORST PHASE
let gate_peak_v = peak_0
let gate_on_ps = on_0
foreach p $phases
  if peak_$p < gate_peak_v
    let gate_peak_v = peak_$p
  end
  if on_$p < gate_on_ps
    let gate_on_ps = on_$p
  end
end
print gate_peak_v gate_on_ps skew_ps skew_deg
.endc

.end
