quantizer trip points after auto-zero
.include ../cells/quant3.spice

* supplies, bias and reference
VDD vdd 0 pwl 0 0 100n {vdd}
IREF vdd ibias 10u
XB ibias ib1 ib2 ib3 vcm vdd 0 bias
VREFS vrefs 0 {vref}
RREF vrefs vref 20

* phases, 50% points as clkgen makes them around CLK rising at td0 + k ts
.param ts=156.25n td0=250n tr=1n
.param tstb={td0+0.4n} tp2={td0+2.4n} tp1={td0+ts/2+2.4n}
VSTB stbs 0 pulse(0 {vdd} {tstb-tr/2} {tr} {tr} {ts/2-tr} {ts})
VSTBB stbbs 0 pulse({vdd} 0 {tstb-tr/2} {tr} {tr} {ts/2-tr} {ts})
VP2 p2s 0 pulse(0 {vdd} {tp2-tr/2} {tr} {tr} {ts/2-1.5n-tr} {ts})
VP2B p2bs 0 pulse({vdd} 0 {tp2-tr/2} {tr} {tr} {ts/2-1.5n-tr} {ts})
VP2E p2es 0 pulse(0 {vdd} {tp2-tr/2} {tr} {tr} {ts/2-1.95n-tr} {ts})
VP2EB p2ebs 0 pulse({vdd} 0 {tp2-tr/2} {tr} {tr} {ts/2-1.95n-tr} {ts})
VP1 p1s 0 pulse(0 {vdd} {tp1-tr/2} {tr} {tr} {ts/2-1.5n-tr} {ts})
VP1B p1bs 0 pulse({vdd} 0 {tp1-tr/2} {tr} {tr} {ts/2-1.5n-tr} {ts})
RSTB stbs stb 200
RSTBB stbbs stbb 200
RP2 p2s p2 200
RP2B p2bs p2b 200
RP2E p2es p2e 200
RP2EB p2ebs p2eb 200
RP1 p1s p1 200
RP1B p1bs p1b 200

* u = y1 with y2 at zero, 2 mV a clock through -Vq (strobes 2 to 18) and +Vq (19 to 35),
* then steps to -60 mV and +60 mV during P2 for the decision delay (strobes 36 and 37).
* The first two strobes come before the first auto-zero has settled, and are not read.
.param vq=0.05 du=0.002 ta={tstb+2*ts} tb={tstb+18*ts} tc={tstb+19*ts} td={tstb+35*ts}
.param te={tstb+35*ts+10n} tf={tstb+36*ts+10n} tend={tstb+37.6*ts}
.param ua={-vq-8*du} ub={-vq+8*du} uc={vq-8*du} ud={vq+8*du} ue={-vq-0.01} uf={vq+0.01}
VY1P y1ps 0 pwl 0 {vdd/2+ua/2} {ta} {vdd/2+ua/2} {tb} {vdd/2+ub/2} {tc} {vdd/2+uc/2} {td} {vdd/2+ud/2}
+ {te} {vdd/2+ud/2} {te+2n} {vdd/2+ue/2} {tf} {vdd/2+ue/2} {tf+2n} {vdd/2+uf/2}
VY1N y1ns 0 pwl 0 {vdd/2-ua/2} {ta} {vdd/2-ua/2} {tb} {vdd/2-ub/2} {tc} {vdd/2-uc/2} {td} {vdd/2-ud/2}
+ {te} {vdd/2-ud/2} {te+2n} {vdd/2-ue/2} {tf} {vdd/2-ue/2} {tf+2n} {vdd/2-uf/2}
VY2 y2s 0 {vdd/2}
RY1P y1ps y1p 1k
RY1N y1ns y1n 1k
RY2P y2s y2p 1k
RY2N y2s y2n 1k

X1 y1p y1n y2p y2n p1 p1b p2 p2b p2e p2eb stb stbb vref qp qn ib1 vcm vdd 0 quant3

* next stage: two gate loads and wire
XLP1 qpl1 qp vdd 0 sg13g2_inv_1
XLP2 qpl2 qp vdd 0 sg13g2_inv_1
XLN1 qnl1 qn vdd 0 sg13g2_inv_1
XLN2 qnl2 qn vdd 0 sg13g2_inv_1
CWP qp 0 20f
CWN qn 0 20f

* 4 ns at most between points, the phase edges are breakpoints
.options method=gear reltol=3e-4
.save v(stb) v(y1p) v(y1n) v(qp) v(qn)
.tran 4n {tend}
.control
run
wrdata cmp_offset.txt v(stb) v(y1p)-v(y1n) v(qp) v(qn)
.endc
.end
