Clock phase timing
VDD vdd 0 pwl(0 0 100n {vdd})
VCLK clks 0 pulse(0 {vdd} 200n 1n 1n 77.125n 156.25n)
RCLK clks clk 200
X1 clk p1 p1b p1e p1eb p2 p2b p2e p2eb stb stbb vdd 0 clkgen
* estimated switch gate loads
CL1 p1 0 150f
CL2 p1b 0 150f
CL3 p1e 0 100f
CL4 p1eb 0 100f
CL5 p2 0 150f
CL6 p2b 0 150f
CL7 p2e 0 100f
CL8 p2eb 0 100f
CL9 stb 0 60f
CL10 stbb 0 60f
.tran 10p 560n
.control
run
meas tran tclk when v(clk)=0.6 rise=2
meas tran tstb when v(stb)=0.6 rise=2
meas tran tp1ef when v(p1e)=0.6 fall=2
meas tran tp1f when v(p1)=0.6 fall=2
meas tran tp2er when v(p2e)=0.6 rise=2
meas tran tp2r when v(p2)=0.6 rise=2
meas tran tclkf when v(clk)=0.6 fall=2
meas tran tp2ef when v(p2e)=0.6 fall=2
meas tran tp2f when v(p2)=0.6 fall=2
meas tran tp1er when v(p1e)=0.6 rise=3
meas tran tp1r when v(p1)=0.6 rise=3
let stb_ns = (tstb-tclk)*1e9
let p1e_fall_ns = (tp1ef-tclk)*1e9
let p1_fall_ns = (tp1f-tclk)*1e9
let p2_rise_ns = (tp2er-tclk)*1e9
let gap12_ns = (tp2er-tp1f)*1e9
let p2e_fall_ns = (tp2ef-tclkf)*1e9
let p2_fall_ns = (tp2f-tclkf)*1e9
let gap21_ns = (tp1er-tp2f)*1e9
print stb_ns p1e_fall_ns p1_fall_ns p2_rise_ns gap12_ns p2e_fall_ns p2_fall_ns gap21_ns
.endc
.end
