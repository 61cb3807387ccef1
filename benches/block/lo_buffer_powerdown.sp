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

* LO PINS HELD HIGH
VLO0 lo0 0 {vdd}
VLO90 lo90 0 {vdd}
VLO180 lo180 0 {vdd}
VLO270 lo270 0 {vdd}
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
tran 10p 200n 0 1n
meas tran idd_avg avg i(vddlo) from=150n to=200n
meas tran ien_avg avg i(ven) from=150n to=200n
meas tran gate_max max v(g0) from=150n to=200n
meas tran header_node avg v(xb0.vs) from=150n to=200n
let idd_ua = -idd_avg*1e6
let en_pin_ua = -ien_avg*1e6
let gate_max_v = gate_max
let header_node_v = header_node
print idd_ua en_pin_ua gate_max_v header_node_v
.endc

.end
