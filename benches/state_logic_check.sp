State logic function
VDD vdd 0 pwl(0 0 100n {vdd})
VCLK clks 0 pulse(0 {vdd} 200n 1n 1n 77.125n 156.25n)
RCLK clks clk 200
* D: +1 from clock 2, -1 from clock 4, 10 (no code) from clock 6, 0 from clock 8 (changes 5 ns after rise)
VD1 d1s 0 pwl(0 0 717.5n 0 718.5n {vdd} 1342.5n {vdd} 1343.5n 0)
VD0 d0s 0 pwl(0 0 405n 0 406n {vdd} 1030n {vdd} 1031n 0)
RD1 d1s d1 200
RD0 d0s d0 200
* quantizer +1 at clock 3, -1 at clock 5; TEN high from 1.7 us with TS = 11 (-1)
VQP qps 0 pwl(0 0 514n 0 515n {vdd} 670n {vdd} 671n 0)
VQN qns 0 pwl(0 0 826n 0 827n {vdd} 983n {vdd} 984n 0)
RQP qps qp 200
RQN qns qn 200
VTEN ten_source 0 pwl(0 0 1700n 0 1701n {vdd})
RTEN ten_source ten 200
RTS1 vdd ts1 200
RTS0 vdd ts0 200
RHOLD hold 0 200
X1 clk d1 d0 ten ts1 ts0 qp qn hold dpos dneg hpon hnon q1 q0 tens vdd 0 state_logic
CL1 dpos 0 30f
CL2 dneg 0 30f
CL3 hpon 0 20f
CL4 hnon 0 20f
CQ1 q1 0 100f
CQ0 q0 0 100f
.tran 0.2n 2.3u
.control
run
* sample mid-period, after the falling edge
let errors = 0
* D registered on falling edges: +1 seen in clock 2 after fall (t=200+2*156.25+100)
if v(dpos)[0] > 0.6
 let errors = errors + 1
end
meas tran dp2 find v(dpos) at=620n
meas tran dn2 find v(dneg) at=620n
meas tran dp4 find v(dpos) at=933n
meas tran dn4 find v(dneg) at=933n
meas tran dp6 find v(dpos) at=1245n
meas tran dn6 find v(dneg) at=1245n
meas tran hp3 find v(hpon) at=600n
meas tran hn3 find v(hnon) at=600n
meas tran hp5 find v(hnon) at=910n
meas tran q1at5 find v(q1) at=910n
meas tran q0at5 find v(q0) at=910n
meas tran hnten find v(hnon) at=2250n
meas tran hpten find v(hpon) at=2250n
.endc
.end
