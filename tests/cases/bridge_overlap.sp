bridge measurement known answer: overlapping drive
* Each entering switch turns on 1 ns before the leaving switch turns off
.include kit_tt.spice
.include hbridge.spice
.param vdd=1.2
.param ipre=28m

* Ideal supplies, every chip rail 60 mV above node 0
* The lift makes a measurement that takes the NMOS against node 0 read 50 ps off.
VPVSS pvss 0 60m
VPVDD pvdd pvss {vdd}
VVSS vss 0 60m
VVDD vdd vss {vdd}

* Bridge and receiver with its current preset at the start
XHB gpp gnp gpn gnn hp hn pvdd pvss hbridge
RREC hp rx 32
LREC rx hn 1m
RPAR rx hn 200k
IPRE hn rx PWL(0 {ipre} 100p 0)

* Threshold replica, biased at half the supply across each switch
XREP vthgp 0 prepd vthgn repd repd prepd 0 hbridge
VREPP prepd 0 {vdd}
VREPGP vthgp 0 {vdd-0.4}
VREPGN vthgn 0 0.4
VREPD repd 0 {vdd/2}

* Requests, 1 ns ahead of the first gate edge
VHPON hpon vss PWL(0 0 99n 0 99.1n {vdd} 199n {vdd} 199.1n 0)
VHNON hnon vss PWL(0 0 299n 0 299.1n {vdd} 399n {vdd} 399.1n 0)
RHPON hpon 0 1meg
RHNON hnon 0 1meg

* Gate drive, 0 +1 0 on HP, then 0 -1 0 on HN
VGNP gnp vss PWL(0 {vdd} 100n {vdd} 101n 0 199n 0 200n {vdd})
VGPP gpp vss PWL(0 {vdd} 99n {vdd} 100n 0 200n 0 201n {vdd})
VGNN gnn vss PWL(0 {vdd} 300n {vdd} 301n 0 399n 0 400n {vdd})
VGPN gpn vss PWL(0 {vdd} 299n {vdd} 300n 0 400n 0 401n {vdd})

.control
op
let vthn = @n.xrep.xmnn.nsg13_lv_nmos[vth]
let vthp = @n.xrep.xmpp.nsg13_lv_pmos[vth]
set wr_vecnames
set wr_singlescale
wrdata bridge_vth.txt vthn vthp
save v(hpon) v(hnon) v(gpp) v(gnp) v(gpn) v(gnn) v(hp) v(hn) v(vdd) v(vss) v(pvdd) v(pvss)
save @n.xhb.xmpp.nsg13_lv_pmos[ids] @n.xhb.xmnp.nsg13_lv_nmos[ids]
save @n.xhb.xmpn.nsg13_lv_pmos[ids] @n.xhb.xmnn.nsg13_lv_nmos[ids]
tran 0.1n 480n 0 0.1n
let idpp = @n.xhb.xmpp.nsg13_lv_pmos[ids]
let idnp = @n.xhb.xmnp.nsg13_lv_nmos[ids]
let idpn = @n.xhb.xmpn.nsg13_lv_pmos[ids]
let idnn = @n.xhb.xmnn.nsg13_lv_nmos[ids]
wrdata bridge_nov_case.txt v(hpon) v(hnon) v(gpp) v(gnp) v(gpn) v(gnn) v(hp) v(hn) v(vdd) v(vss) v(pvdd) v(pvss) idpp idnp idpn idnn
.endc
.end
