bridge path resistance in forced states
.options method=gear reltol=1e-4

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

* Clock and test pins through 200 ohm: TS = 01 (+1), then 11 (-1) from 560 ns
VCLK clks 0 PULSE(0 {vdd} 40n 1n 1n 77.125n 156.25n)
RCLK clks clk 200
VTEN ten_source 0 PWL(0 0 20n {vdd})
RTEN ten_source ten 200
VTS0 ts0s 0 PWL(0 0 20n {vdd})
RTS0 ts0s ts0 200
VTS1 ts1s 0 PWL(0 0 560n 0 561n {vdd})
RTS1 ts1s ts1 200
RD1 d1 0 200
RD0 d0 0 200
RQP qp 0 200
RQN qn 0 200
RHOLD hold 0 200

* Logic, drivers and bridge
XLOGIC clk d1 d0 ten ts1 ts0 qp qn hold dpos dneg hpon hnon q1 q0 tens vdd vss state_logic
XNOV hpon hnon gpp gnp gpn gnn vdd vss pvdd pvss nov_buf
XDECAP vdd vss pvdd pvss decap
XHB gpp gnp gpn gnn hp hn pvdd pvss hbridge
CQ1 q1 vss 100f
CQ0 q0 vss 100f
CDP dpos vss 20f
CDN dneg vss 20f

* 28 mA through the path, reversed with the state
ILOAD hp hm PWL(0 28m 700n 28m 710n -28m)
VMEAS hm hn 0

.control
save v(hp) v(hn) v(pvdd) v(pvss) i(vmeas)
tran 1n 1050n
let iload = i(vmeas)
set wr_vecnames
set wr_singlescale
wrdata bridge_ron.txt v(hp) v(hn) v(pvdd) v(pvss) iload
.endc
.end
