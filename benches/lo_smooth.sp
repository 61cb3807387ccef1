* Smooth LO pin: the active-low 25% pulse of
*   pulse({vdd} 0 {td} {edge} {edge} {period/4-edge} {period})
* with its four corners rounded, so that it puts no breakpoint in the run.
* lo_ramp is a 0-to-1 step, linear over edge and centred at zero, convolved
* with a logistic kernel that rounds its corners over about lo_round. With
* lo_round = 2 ps and edge = 20 ps its 20% to 80% time is 12.04 ps and its
* 10% to 90% time 16.29 ps, against 12 and 16 ps for the linear ramp, and the
* pulse keeps its 50% width (period/4) and its centre. lo_pin(td) starts to
* fall at td, as the pulse source does, and is held at vdd until a quarter
* period before td, where the pulse is still zero. The deck gives vdd, period
* and edge. No bench includes it yet: the design note "Smooth LO edges"
* gives the comparison with the pulse sources, bench by bench.
.param lo_round=2p
.func lo_lncosh(y) {abs(y)+ln(1+exp(-2*abs(y)))}
.func lo_ramp(x) {0.5+lo_round/(2*edge)*(lo_lncosh((x+edge/2)/lo_round)-lo_lncosh((x-edge/2)/lo_round))}
.func lo_phase(x) {x-period*floor(x/period+0.5)}
.func lo_box(s) {lo_ramp(s+period/8)-lo_ramp(s-period/8)}
.func lo_pin(td) {vdd*(1-u(time-td+period/4)*lo_box(lo_phase(time-td-edge/2-period/8)))}
