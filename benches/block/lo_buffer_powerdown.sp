Subvane LO buffer block testbench, power-down leakage from VDDLO
.include ../../spice/lo_buffer.sp

.param vcm={vdd/4}

* SUPPLIES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VCM vcm 0 {vcm}

* ENABLE
* Starts enabled and falls at 2 ns, so the buffers enter power-down
* from the active state rather than from an operating point.
VEN en 0 pwl 0 {vdd} 2n {vdd} 2.1n 0

* LO PINS HIGH, THEN LOW FROM 6 US
VLO0 lo0 0 pwl 0 {vdd} 6u {vdd} 6.001u 0
VLO90 lo90 0 pwl 0 {vdd} 6u {vdd} 6.001u 0
VLO180 lo180 0 pwl 0 {vdd} 6u {vdd} 6.001u 0
VLO270 lo270 0 pwl 0 {vdd} 6u {vdd} 6.001u 0
RLO0 lo0 lob0 50
RLO90 lo90 lob90 50
RLO180 lo180 lob180 50
RLO270 lo270 lob270 50

* BUFFERS
XB0 lob0 g0 en vddlo 0 lo_buffer
XB90 lob90 g90 en vddlo 0 lo_buffer
XB180 lob180 g180 en vddlo 0 lo_buffer
XB270 lob270 g270 en vddlo 0 lo_buffer
XW0 g0 0 cparasitic c=20f
XW90 g90 0 cparasitic c=20f
XW180 g180 0 cparasitic c=20f
XW270 g270 0 cparasitic c=20f

* MIXER SWITCHES
XS0 rf g0 bb0 0 sg13_lv_nmos w=50u l=0.18u ng=16
XS90 rf g90 bb90 0 sg13_lv_nmos w=50u l=0.18u ng=16
XS180 rf g180 bb180 0 sg13_lv_nmos w=50u l=0.18u ng=16
XS270 rf g270 bb270 0 sg13_lv_nmos w=50u l=0.18u ng=16
RRF rf vcm 50
RBB0 bb0 vcm 20
RBB90 bb90 vcm 20
RBB180 bb180 vcm 20
RBB270 bb270 vcm 20

.control
save i(vddlo) i(ven) g0 xb0.vs

* With the pins high the header holds only a few tens of mV, so its drain
* falls slowly through leakage and takes about 3 us to settle at ff_hot.
tran 10p 9u 0 10n
let start = 5e-6
foreach state high low
  let stop = start + 1e-6
  meas tran supply_$state avg i(vddlo) from=$&start to=$&stop
  meas tran enable_$state avg i(ven) from=$&start to=$&stop
  meas tran gate_$state max v(g0) from=$&start to=$&stop
  meas tran header_$state avg v(xb0.vs) from=$&start to=$&stop
  let idd_{$state}_ua = -supply_$state*1e6
  let en_pin_{$state}_ua = -enable_$state*1e6
  let gate_max_{$state}_v = gate_$state
  let header_node_{$state}_v = header_$state
  print idd_{$state}_ua en_pin_{$state}_ua gate_max_{$state}_v header_node_{$state}_v
  let start = 8e-6
end
.endc

.end
