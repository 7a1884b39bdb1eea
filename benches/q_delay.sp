Quantizer code delay at the Q pins
.include ../cells/quant3.spice

* supplies, bias and reference
VDD vdd 0 pwl(0 0 100n {vdd})
VPVDD pvdd 0 pwl(0 0 100n {vdd})
IREF vdd ibias 10u
XBIAS ibias ib1 ib2 ib3 vcm vdd 0 bias
VVREF vref_source 0 pwl(0 0 100n {vref})
RVREF vref_source vref 20
CW_vcm vcm 0 50f
CW_vref vref 0 100f

* CLK rising through mid-rail at 200 ns + k x 156.25 ns, through the pin
VCLK clk_source 0 pulse(0 {vdd} 199.5n 1n 1n 77.125n 156.25n)
RCLK clk_source clk 200
CPIN_CLK clk 0 1p
XCLOCK clk p1 p1b p1e p1eb p2 p2b p2e p2eb stb stbb vdd 0 clkgen
CW_p1 p1 0 40f
CW_p1b p1b 0 40f
CW_p1e p1e 0 40f
CW_p1eb p1eb 0 40f
CW_p2 p2 0 40f
CW_p2b p2b 0 40f
CW_p2e p2e 0 40f
CW_p2eb p2eb 0 40f
CW_stb stb 0 25f
CW_stbb stbb 0 25f

* u = y1 for the decisions of edges 2 to 9: +1, -1, 0, -1, +1, 0, then +1 with 8 mV of
* overdrive, then 0; each level is set 10 ns after the edge before its own
.param u=0.06 us=0.058 h={vdd/2}
VY1P y1p_source 0 pwl(0 0 100n {h} 366.25n {h} 367.25n {h+u/2} 522.5n {h+u/2} 523.5n {h-u/2}
+ 678.75n {h-u/2} 679.75n {h} 835n {h} 836n {h-u/2} 991.25n {h-u/2} 992.25n {h+u/2}
+ 1147.5n {h+u/2} 1148.5n {h} 1303.75n {h} 1304.75n {h+us/2} 1460n {h+us/2} 1461n {h})
VY1N y1n_source 0 pwl(0 0 100n {h} 366.25n {h} 367.25n {h-u/2} 522.5n {h-u/2} 523.5n {h+u/2}
+ 678.75n {h+u/2} 679.75n {h} 835n {h} 836n {h+u/2} 991.25n {h+u/2} 992.25n {h-u/2}
+ 1147.5n {h-u/2} 1148.5n {h} 1303.75n {h} 1304.75n {h-us/2} 1460n {h-us/2} 1461n {h})
RY1P y1p_source y1p 200
RY1N y1n_source y1n 200
VY2 y2_source 0 pwl(0 0 100n {h})
RY2P y2_source y2p 200
RY2N y2_source y2n 200
XQUANT y1p y1n y2p y2n p1 p1b p2 p2b p2e p2eb stb stbb vref qp qn ib3 vcm vdd 0 quant3
CW_y1p y1p 0 50f
CW_y1n y1n 0 50f
CW_y2p y2p 0 50f
CW_y2n y2n 0 50f
CW_qp qp 0 20f
CW_qn qn 0 20f

* state logic and the bridge it drives, test pins low
RD1 d1 0 200
RD0 d0 0 200
RTEN ten 0 200
RTS1 ts1 0 200
RTS0 ts0 0 200
RHOLD hold 0 200
XLOGIC clk d1 d0 ten ts1 ts0 qp qn hold dpos dneg hpon hnon q1 q0 tens vdd 0 state_logic
XNOV hpon hnon gpp gnp gpn gnn vdd 0 pvdd 0 nov_buf
XHB gpp gnp gpn gnn hp hn pvdd 0 hbridge
RREC hp rx 32
LREC rx hn 1m
CW_dpos dpos 0 30f
CW_dneg dneg 0 30f
CW_hpon hpon 0 20f
CW_hnon hnon 0 20f
CW_gpp gpp 0 60f
CW_gnp gnp 0 60f
CW_gpn gpn 0 60f
CW_gnn gnn 0 60f
CW_hp hp 0 300f
CW_hn hn 0 300f

* Q pins into the test logic's pad and wire
CQ1 q1 0 100f
CQ0 q0 0 100f

.options method=gear reltol=3e-4
.save v(vdd) v(clk) v(q1) v(q0)
.tran 1n 1700n 0 2n
.control
run

* delay from CLK to each Q bit that changes, both bits on the double changes 11 to 00 and 00 to 11
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran d2q0 trig v(clk) val=$&half rise=3 targ v(q0) val=$&half rise=1 td=512n
meas tran d3q1 trig v(clk) val=$&half rise=4 targ v(q1) val=$&half rise=1 td=668n
meas tran d4q1 trig v(clk) val=$&half rise=5 targ v(q1) val=$&half fall=1 td=824n
meas tran d4q0 trig v(clk) val=$&half rise=5 targ v(q0) val=$&half fall=1 td=824n
meas tran d5q1 trig v(clk) val=$&half rise=6 targ v(q1) val=$&half rise=1 td=981n
meas tran d5q0 trig v(clk) val=$&half rise=6 targ v(q0) val=$&half rise=1 td=981n
meas tran d6q1 trig v(clk) val=$&half rise=7 targ v(q1) val=$&half fall=1 td=1137n
meas tran d7q0 trig v(clk) val=$&half rise=8 targ v(q0) val=$&half fall=1 td=1293n
meas tran d8q0 trig v(clk) val=$&half rise=9 targ v(q0) val=$&half rise=1 td=1449n
meas tran d9q0 trig v(clk) val=$&half rise=10 targ v(q0) val=$&half fall=1 td=1606n

* worst of them
let delays = vector(10)
let delays[0] = d2q0
let delays[1] = d3q1
let delays[2] = d4q1
let delays[3] = d4q0
let delays[4] = d5q1
let delays[5] = d5q0
let delays[6] = d6q1
let delays[7] = d7q0
let delays[8] = d8q0
let delays[9] = d9q0
let q_delay_min_ns = vecmin(delays) * 1e9
let q_delay_max_ns = vecmax(delays) * 1e9
let skews = vector(2)
let skews[0] = abs(d4q1 - d4q0)
let skews[1] = abs(d5q1 - d5q0)
let q_skew_ns = vecmax(skews) * 1e9
let q_near_trip_ns = d8q0 * 1e9
print q_delay_min_ns q_delay_max_ns q_skew_ns q_near_trip_ns
.endc
.end
