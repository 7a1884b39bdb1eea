bridge non-overlap, shoot-through and delay
.options method=gear reltol=1e-4
.param ipre=28m

* Board supplies, ramped
VDD vdd_board 0 PWL(0 0 20n {vdd})
VPVDD pvdd_board 0 PWL(0 0 20n {vdd})

* Package pins with their own capacitance, VSS and PVSS returned apart to the board ground
RPIN_VDD vdd_board vdd_pin 0.2
CPKG_VDD vdd_pin 0 1p
LPIN_VDD vdd_pin vdd 1n
RPIN_VSS 0 vss_pin 0.2
CPKG_VSS vss_pin 0 1p
LPIN_VSS vss_pin vss 1n
RPIN_PVDD pvdd_board pvdd_pin 0.2
CPKG_PVDD pvdd_pin 0 1p
LPIN_PVDD pvdd_pin pvdd 1n
RPIN_PVSS 0 pvss_pin 0.2
CPKG_PVSS pvss_pin 0 1p
LPIN_PVSS pvss_pin pvss 1n

* Clock and static inputs through 200 ohm
VCLK clks 0 PULSE(0 {vdd} 40n 1n 1n 77.125n 156.25n)
RCLK clks clk 200
RD1 d1 0 200
RD0 d0 0 200
RTEN ten 0 200
RTS1 ts1 0 200
RTS0 ts0 0 200
RHOLD hold 0 200

* Quantizer decisions 2 ns after each rising CLK: 0 +1 0 -1 +1 -1 0
VQP qps 0 PWL(0 0 354.5n 0 355.5n {vdd} 510.75n {vdd} 511.75n 0 823.25n 0 824.25n {vdd} 979.5n {vdd} 980.5n 0)
VQN qns 0 PWL(0 0 667n 0 668n {vdd} 823.25n {vdd} 824.25n 0 979.5n 0 980.5n {vdd} 1135.75n {vdd} 1136.75n 0)
RQP qps qp 200
RQN qns qn 200

* Logic, drivers and bridge
XLOGIC clk d1 d0 ten ts1 ts0 qp qn hold dpos dneg hpon hnon q1 q0 tens vdd vss state_logic
XNOV hpon hnon gpp gnp gpn gnn vdd vss pvdd pvss nov_buf
XDECAP vdd vss pvdd pvss decap
XHB gpp gnp gpn gnn hp hn pvdd pvss hbridge

* Pin and DAC-switch loads
CQ1 q1 vss 100f
CQ0 q0 vss 100f
CDP dpos vss 20f
CDN dneg vss 20f

* Receiver, its current preset at the start by a source that dies within 100 ps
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

.control
op
let vthn = @n.xrep.xmnn.nsg13_lv_nmos[vth]
let vthp = @n.xrep.xmpp.nsg13_lv_pmos[vth]
set wr_vecnames
set wr_singlescale
wrdata bridge_vth.txt vthn vthp

* Run with the receiver current preset to +28 mA
save v(hpon) v(hnon) v(gpp) v(gnp) v(gpn) v(gnn) v(hp) v(hn) v(vdd) v(vss) v(pvdd) v(pvss) v(vdd_board) v(pvdd_board) i(lrec)
save @n.xhb.xmpp.nsg13_lv_pmos[ids] @n.xhb.xmnp.nsg13_lv_nmos[ids]
save @n.xhb.xmpn.nsg13_lv_pmos[ids] @n.xhb.xmnn.nsg13_lv_nmos[ids]
tran 1n 1270n
let idpp = @n.xhb.xmpp.nsg13_lv_pmos[ids]
let idnp = @n.xhb.xmnp.nsg13_lv_nmos[ids]
let idpn = @n.xhb.xmpn.nsg13_lv_pmos[ids]
let idnn = @n.xhb.xmnn.nsg13_lv_nmos[ids]
let ilrec = i(lrec)
wrdata bridge_nov_pos.txt v(hpon) v(hnon) v(gpp) v(gnp) v(gpn) v(gnn) v(hp) v(hn) v(vdd) v(vss) v(pvdd) v(pvss) v(vdd_board) v(pvdd_board) idpp idnp idpn idnn ilrec

* Run with the receiver current preset to 0 mA
alterparam ipre = 0
reset
save v(hpon) v(hnon) v(gpp) v(gnp) v(gpn) v(gnn) v(hp) v(hn) v(vdd) v(vss) v(pvdd) v(pvss) v(vdd_board) v(pvdd_board) i(lrec)
save @n.xhb.xmpp.nsg13_lv_pmos[ids] @n.xhb.xmnp.nsg13_lv_nmos[ids]
save @n.xhb.xmpn.nsg13_lv_pmos[ids] @n.xhb.xmnn.nsg13_lv_nmos[ids]
tran 1n 1270n
let idpp = @n.xhb.xmpp.nsg13_lv_pmos[ids]
let idnp = @n.xhb.xmnp.nsg13_lv_nmos[ids]
let idpn = @n.xhb.xmpn.nsg13_lv_pmos[ids]
let idnn = @n.xhb.xmnn.nsg13_lv_nmos[ids]
let ilrec = i(lrec)
wrdata bridge_nov_zero.txt v(hpon) v(hnon) v(gpp) v(gnp) v(gpn) v(gnn) v(hp) v(hn) v(vdd) v(vss) v(pvdd) v(pvss) v(vdd_board) v(pvdd_board) idpp idnp idpn idnn ilrec

* Run with the receiver current preset to -28 mA
alterparam ipre = -28m
reset
save v(hpon) v(hnon) v(gpp) v(gnp) v(gpn) v(gnn) v(hp) v(hn) v(vdd) v(vss) v(pvdd) v(pvss) v(vdd_board) v(pvdd_board) i(lrec)
save @n.xhb.xmpp.nsg13_lv_pmos[ids] @n.xhb.xmnp.nsg13_lv_nmos[ids]
save @n.xhb.xmpn.nsg13_lv_pmos[ids] @n.xhb.xmnn.nsg13_lv_nmos[ids]
tran 1n 1270n
let idpp = @n.xhb.xmpp.nsg13_lv_pmos[ids]
let idnp = @n.xhb.xmnp.nsg13_lv_nmos[ids]
let idpn = @n.xhb.xmpn.nsg13_lv_pmos[ids]
let idnn = @n.xhb.xmnn.nsg13_lv_nmos[ids]
let ilrec = i(lrec)
wrdata bridge_nov_neg.txt v(hpon) v(hnon) v(gpp) v(gnp) v(gpn) v(gnn) v(hp) v(hn) v(vdd) v(vss) v(pvdd) v(pvss) v(vdd_board) v(pvdd_board) idpp idnp idpn idnn ilrec
.endc
.end
