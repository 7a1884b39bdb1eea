Bridge drive power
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

* Clock, quantizer and static inputs through 200 ohm
VCLK clks 0 PULSE(0 {vdd} 40n 1n 1n 77.125n 156.25n)
RCLK clks clk 200
VQP qps 0 PULSE(0 {vdd} 354.5n 1n 1n 155.25n 625n)
VQN qns 0 PULSE(0 {vdd} 667n 1n 1n 155.25n 625n)
RQP qps qp 200
RQN qns qn 200
RD1 d1 0 200
RD0 d0 0 200
RTEN ten 0 200
RTS1 ts1 0 200
RTS0 ts0 0 200
RHOLD hold 0 200

* Logic, drivers and bridge without the receiver
XLOGIC clk d1 d0 ten ts1 ts0 qp qn hold dpos dneg hpon hnon q1 q0 tens vdd vss state_logic
XNOV hpon hnon gpp gnp gpn gnn vdd vss pvdd pvss nov_buf
XDECAP vdd vss pvdd pvss decap
XHB gpp gnp gpn gnn hp hn pvdd pvss hbridge
CQ1 q1 vss 100f
CQ0 q0 vss 100f
CDP dpos vss 20f
CDN dneg vss 20f

.control
save i(vdd) i(vpvdd) v(vdd_board) v(pvdd_board)
tran 1n 1600n
meas tran ivdd avg i(vdd) from=350n to=1600n
meas tran ipvdd avg i(vpvdd) from=350n to=1600n
meas tran vsupply find v(vdd_board) at=1000n
meas tran vpower find v(pvdd_board) at=1000n
let drive_mw = -ivdd * vsupply * 1e3
let output_mw = -ipvdd * vpower * 1e3
print drive_mw output_mw
.endc
.end
