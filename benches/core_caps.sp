Subvane rx_core gate and mixer node capacitance
.include ../spice/rx_core.sp

* SUPPLIES AND BIAS NEAR THE RECEIVE POINT
VDD vdd 0 {vdd}
VRF rf 0 0.3
VTI tail_i 0 0.9
VTQ tail_q 0 0.9
VDIP di_p 0 0.45
VDIN di_n 0 0.45
VDQP dq_p 0 0.45
VDQN dq_n 0 0.45
VOIP oip 0 0.3
VOIN oin 0 0.3
VOQP oqp 0 0.3
VOQN oqn 0 0.3

* LO STOPPED, EVERY SWITCH OPEN
VG0   g0   0 dc 0 ac 0
VG90  g90  0 dc 0 ac 0
VG180 g180 0 dc 0 ac 0
VG270 g270 0 dc 0 ac 0

XCORE rf g0 g90 g180 g270 tail_i tail_q di_p di_n dq_p dq_n oip oin oqp oqn vdd 0 rx_core

* The mixer nodes are inner nets, so each gets a test current by its
* flattened name and is read as admittance.
IXIP 0 xcore.xip dc 0 ac 0
IXIN 0 xcore.xin dc 0 ac 0
IXQP 0 xcore.xqp dc 0 ac 0
IXQN 0 xcore.xqn dc 0 ac 0

.control
let w = 2*pi*1e6

* GATE LINES, ONE AT A TIME
alter @vg0[acmag] = 1
ac lin 1 1meg 1meg
let cg0 = -imag(i(vg0))/const.w*1e15
alter @vg0[acmag] = 0
alter @vg90[acmag] = 1
ac lin 1 1meg 1meg
let cg90 = -imag(i(vg90))/const.w*1e15
alter @vg90[acmag] = 0
alter @vg180[acmag] = 1
ac lin 1 1meg 1meg
let cg180 = -imag(i(vg180))/const.w*1e15
alter @vg180[acmag] = 0
alter @vg270[acmag] = 1
ac lin 1 1meg 1meg
let cg270 = -imag(i(vg270))/const.w*1e15
alter @vg270[acmag] = 0

* MIXER NODES, ONE AT A TIME
alter @ixip[acmag] = 1
ac lin 1 1meg 1meg
let cxip = imag(1/v(xcore.xip))/const.w*1e15
alter @ixip[acmag] = 0
alter @ixin[acmag] = 1
ac lin 1 1meg 1meg
let cxin = imag(1/v(xcore.xin))/const.w*1e15
alter @ixin[acmag] = 0
alter @ixqp[acmag] = 1
ac lin 1 1meg 1meg
let cxqp = imag(1/v(xcore.xqp))/const.w*1e15
alter @ixqp[acmag] = 0
alter @ixqn[acmag] = 1
ac lin 1 1meg 1meg
let cxqn = imag(1/v(xcore.xqn))/const.w*1e15

* SPREADS
let c_g0_ff = ac1.cg0
let c_g90_ff = ac2.cg90
let c_g180_ff = ac3.cg180
let c_g270_ff = ac4.cg270
let c_xip_ff = ac5.cxip
let c_xin_ff = ac6.cxin
let c_xqp_ff = ac7.cxqp
let c_xqn_ff = ac8.cxqn
let g = vector(4)
let g[0] = c_g0_ff
let g[1] = c_g90_ff
let g[2] = c_g180_ff
let g[3] = c_g270_ff
let x = vector(4)
let x[0] = c_xip_ff
let x[1] = c_xin_ff
let x[2] = c_xqp_ff
let x[3] = c_xqn_ff
let gate_cap_spread_pct = (maximum(g) - minimum(g))/mean(g)*100
let mixer_cap_spread_pct = (maximum(x) - minimum(x))/mean(x)*100
let mixer_cap_delta_ff = maximum(x) - minimum(x)
print c_g0_ff c_g90_ff c_g180_ff c_g270_ff
print c_xip_ff c_xin_ff c_xqp_ff c_xqn_ff
print gate_cap_spread_pct mixer_cap_spread_pct mixer_cap_delta_ff
.endc
.end
