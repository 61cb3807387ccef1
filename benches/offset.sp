Subvane output offset with the LO stopped
.include ../spice/coil.sp
.include ../spice/lna.sp
.include ../spice/bias.sp
.include ../spice/lo_buffer.sp
.include ../spice/rx_core.sp
.include ../spice/tia_amp.sp
.include ../spice/clamp.sp
.include ../spice/subvane_rx.sp

* SUPPLIES AND ENABLES
VDD vdd 0 {vdd}
VDDLO vddlo 0 {vdd}
VBIAS bias_en 0 {vdd}
VLNA lna_en 0 {vdd}
VCLAMP clamp 0 0

* NO RF, LO STOPPED WITH EVERY SWITCH OPEN
RRF rf_in 0 50
VLO0   lob0   0 {vdd}
VLO90  lob90  0 {vdd}
VLO180 lob180 0 {vdd}
VLO270 lob270 0 {vdd}

XRX rf_in lob0 lob90 lob180 lob270 bias_en lna_en clamp oip oin oqp oqn vdd vddlo 0 subvane_rx

* OUTPUT LOADS
RLI oip oin 10k
RLQ oqp oqn 10k
CLIP oip 0 2p
CLIN oin 0 2p
CLQP oqp 0 2p
CLQN oqn 0 2p

* OPERATING-POINT START
* Newton fails from the zero start, and dynamic gmin stepping then takes
* hundreds of iterations for each operating point. Every node outside the
* drawn core starts at a straight line in VDD, fitted to its rest value at
* the five corners, which is within 65 mV of every mismatch sample. Newton
* then converges in 12 to 24 iterations. A partial set failed on some samples.
.nodeset v(xrx.in)=0 v(xrx.src)={-0.01+0.02*vdd} v(xrx.lna_out)={0.07+0.9*vdd} v(xrx.xlna.enb)=0
.nodeset v(xrx.xlna.casc)={vdd} v(xrx.iref_lna)={0.98-0.22*vdd} v(xrx.xlna.foot)=0
.nodeset v(xrx.xlna.gate)={0.98-0.22*vdd} v(xrx.xlna.mid)={-0.79+1.11*vdd} v(xrx.xlo0.enb)=0
.nodeset v(xrx.xlo0.vs)={vdd} v(xrx.xlo90.enb)=0 v(xrx.xlo90.vs)={vdd} v(xrx.xlo180.enb)=0
.nodeset v(xrx.xlo180.vs)={vdd} v(xrx.xlo270.enb)=0 v(xrx.xlo270.vs)={vdd} v(oin)={-0.04+0.29*vdd}
.nodeset v(xrx.dq_p)={0.59-0.21*vdd} v(xrx.tail_q)={0.64+0.18*vdd} v(xrx.dq_n)={0.59-0.21*vdd}
.nodeset v(oip)={-0.04+0.29*vdd} v(oqp)={-0.04+0.29*vdd} v(oqn)={-0.04+0.29*vdd}
.nodeset v(xrx.tail_i)={0.64+0.18*vdd} v(xrx.di_n)={0.59-0.21*vdd} v(xrx.di_p)={0.59-0.21*vdd}
.nodeset v(xrx.tia_en)={vdd}
.nodeset v(xrx.iref_tia_i)={-0.78+1.25*vdd} v(xrx.xtiai.ncm)={0.59-0.21*vdd}
.nodeset v(xrx.xtiai.foot)={0.01*vdd} v(xrx.cm_i)={-0.73+1.09*vdd} v(xrx.xtiai.zp)={0.59-0.21*vdd}
.nodeset v(xrx.xtiai.zn)={0.59-0.21*vdd} v(xrx.xtiai.vcs)={-0.04+0.29*vdd}
.nodeset v(xrx.xtiai.ct)={0.66+0.17*vdd} v(xrx.xtiai.na)={0.69-0.2*vdd}
.nodeset v(xrx.xtiai.nb)={0.65-0.16*vdd} v(xrx.vcm)={0.25*vdd} v(xrx.xtiai.enb)=0
.nodeset v(xrx.iref_tia_q)={-0.78+1.25*vdd} v(xrx.xtiaq.ncm)={0.59-0.21*vdd}
.nodeset v(xrx.xtiaq.foot)={0.01*vdd} v(xrx.cm_q)={-0.73+1.09*vdd} v(xrx.xtiaq.zp)={0.59-0.21*vdd}
.nodeset v(xrx.xtiaq.zn)={0.59-0.21*vdd} v(xrx.xtiaq.vcs)={-0.04+0.29*vdd}
.nodeset v(xrx.xtiaq.ct)={0.65+0.17*vdd} v(xrx.xtiaq.na)={0.69-0.2*vdd}
.nodeset v(xrx.xtiaq.nb)={0.65-0.16*vdd} v(xrx.xtiaq.enb)=0 v(xrx.xbias.enb)=0
.nodeset v(xrx.xbias.p1)={-0.01+0.86*vdd} v(xrx.xbias.pbias)={-0.81+1.08*vdd}
.nodeset v(xrx.xbias.ncas)={0.6+0.06*vdd} v(xrx.xbias.p2)={-0.02+0.86*vdd}
.nodeset v(xrx.xbias.nbias)={0.66-0.21*vdd} v(xrx.xbias.n1)={0.04+0.16*vdd}
.nodeset v(xrx.xbias.n2)={-0.11+0.33*vdd} v(xrx.xbias.deg)={0.02+0.06*vdd}
.nodeset v(xrx.xbias.run)={0.03+0.96*vdd} v(xrx.xbias.norp)={-0.18+0.31*vdd} v(xrx.xbias.kick)=0
.nodeset v(xrx.xbias.pl)={0.85*vdd} v(xrx.xbias.ni)={-0.07+0.27*vdd}
.nodeset v(xrx.xbias.nq)={-0.07+0.27*vdd} v(xrx.xclamp.mid1)={0.75*vdd} v(xrx.xclamp.mid2)={0.5*vdd}
.nodeset v(xrx.xclamp.enb)=0 v(xrx.xclamp.ptop)={-0.02+1.01*vdd} v(xrx.xclamp.pm1)={-0.02+0.76*vdd}
.nodeset v(xrx.xclamp.pm2)={-0.01+0.51*vdd} v(xrx.xclamp.ptap)={0.25*vdd} v(xrx.xclamp.pbot)=0.01
.nodeset v(xrx.xclamp.clampb)={vdd}

.control
op
let vos_i_mv = (v(oip)-v(oin))*1e3
let vos_q_mv = (v(oqp)-v(oqn))*1e3
let vcm_out_v = (v(oip)+v(oin))/2
print vos_i_mv vos_q_mv vcm_out_v
.endc
.end
