Guard release and hold
VDD vdd 0 pwl(0 0 1u {vdd})
* clock from 1.25 us, stopped (low) from 4 us to 9 us
VCLK clks 0 pulse(0 {vdd} 1.25u 1n 1n 77.125n 156.25n)
VGATE gate 0 pwl(0 1 3.99u 1 4u 0 9u 0 9.01u 1)
BCLK clkg 0 v = v(clks) * v(gate)
RCLK clkg clk 200
VTEN tens 0 pwl(0 0 10.5u 0 10.501u {vdd} 11.5u {vdd} 11.501u 0)
RTEN tens ten 200
X1 clk ten hold rst vdd 0 guard
CH hold 0 20f
CR rst 0 40f
.tran 1n 13u
.control
run
meas tran release when v(hold)=0.6 fall=1
meas tran stop_hold when v(hold)=0.6 rise=1 td=3.9u
meas tran restart when v(hold)=0.6 fall=2
meas tran ten_rst when v(rst)=0.6 rise=2
meas tran ten_rel when v(rst)=0.6 fall=3
meas tran sense_run find v(x1.sense) at=3.9u
meas tran s1 find v(x1.sense) at=1.2u
meas tran h2 find v(hold) at=2u
meas tran h3 find v(hold) at=3.5u
meas tran s5 find v(x1.sense) at=5u
meas tran h5 find v(hold) at=5u
meas tran h8 find v(hold) at=8.5u
meas tran r11 find v(rst) at=11u
meas tran r12 find v(rst) at=12.5u
meas tran h12 find v(hold) at=12.5u
.endc
.end
