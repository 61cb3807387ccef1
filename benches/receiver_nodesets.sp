* Rest values of the receiver's nodes outside the drawn core, for decks
* that instantiate subvane_rx as xrx and its outputs as oip, oin, oqp, oqn.
* Each is a straight line in VDD fitted to the node's rest value at the five
* corners, within 65 mV of every mismatch sample. Refit them when a block
* outside the core moves its rest voltages by more than a few tens of mV,
* because Newton then falls back to gmin stepping again.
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
