Second integrator step response
.include ../cells/int2.spice

* supplies and bias
VDD vdd 0 pwl 0 0 200n {vdd}
IREF vdd ibias 10u
XB ibias ib1 ib2 ib3 vcm vdd 0 bias

* phases: CLK rises at 400 ns + k Ts
.param ts=156.25n td0=400n
VP2 p2s 0 pulse(0 {vdd} {td0+2n} 1n 1n {ts/2-1.8n} {ts})
VP2B p2bs 0 pulse({vdd} 0 {td0+2n} 1n 1n {ts/2-1.8n} {ts})
VP2E p2es 0 pulse(0 {vdd} {td0+2n} 1n 1n {ts/2-2.4n} {ts})
VP1 p1s 0 pulse(0 {vdd} {td0+ts/2+2n} 1n 1n {ts/2-1.8n} {ts})
VP1B p1bs 0 pulse({vdd} 0 {td0+ts/2+2n} 1n 1n {ts/2-1.8n} {ts})
VP1E p1es 0 pulse(0 {vdd} {td0+ts/2+2n} 1n 1n {ts/2-2.4n} {ts})
VRST rsts 0 pwl 0 0 100n 0 101n {vdd} 1200n {vdd} 1201n 0
R1 p2s p2 200
R2 p2bs p2b 200
R3 p2es p2e 200
R4 p1s p1 200
R5 p1bs p1b 200
R6 p1es p1e 200
R7 rsts rst 200
VP2EB p2eb 0 0
VP1EB p1eb 0 0

* y1 of 20 mV around mid-rail through 1 kohm
VY1P y1ps 0 {vdd/2+0.01}
VY1N y1ns 0 {vdd/2-0.01}
RY1P y1ps y1p 1k
RY1N y1ns y1n 1k

X1 y1p y1n p1 p1b p1e p1eb p2 p2b p2e p2eb rst y2p y2n ib1 vcm vdd 0 int2
CLP y2p 0 450f
CLN y2n 0 450f

.tran 0.5n 6u
.control
run
* y2 should step by CS2/CI2 x 20 mV = 5 mV a clock once the reset is released
let y2 = v(y2p) - v(y2n)
let cm = (v(y2p) + v(y2n)) / 2
meas tran y2_early find y2 at=1957.5n
meas tran y2_late find y2 at=3520n
meas tran cm_late find cm at=3520n
let y2_step_mv = (y2_late - y2_early) / 10 * 1000
let y2_cm_mv = cm_late * 1000
print y2_step_mv y2_cm_mv
.endc
.end
