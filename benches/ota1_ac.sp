ota1 loop gain in the first integrator
.include ../cells/int1_core.spice

.param ph=2 kv=1 ki=0 kcv=0 kci=0

* supplies and bias
VDD vdd 0 {vdd}
IREF vdd ibias 10u
XBIAS ibias ib1 ib2 ib3 vcm vdd 0 bias
XL2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1
XL3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1
VREFS vrefs 0 {vref}
RREF vrefs vref 20

* phases held static, ph selects phase 1 or phase 2
VP1 p1s 0 {vdd*(2-ph)}
VP1B p1bs 0 {vdd*(ph-1)}
VP2 p2s 0 {vdd*(ph-1)}
VP2B p2bs 0 {vdd*(2-ph)}
RP1 p1s p1 200
RP1E p1s p1e 200
RP1B p1bs p1b 200
RP1EB p1bs p1eb 200
RP2 p2s p2 200
RP2E p2s p2e 200
RP2B p2bs p2b 200
RP2EB p2bs p2eb 200

* code 0, no reset, bridge at state 0 through its on-resistance
* with the phases held, the summing nodes sit at VDD/4 instead of about 0.33 V in operation,
* which reads the gain about 1 dB low
RDP dpos 0 200
RDN dneg 0 200
RRST rst 0 200
RHP hp 0 1.5
RHN hn 0 1.5

* trim code 54
VTH th 0 {vdd}
RT6 t6 0 200
RT5 t5 th 200
RT4 t4 th 200
RT3 t3 0 200
RT2 t2 th 200
RT1 t1 th 200
RT0 t0 0 200

XDUT hp hn dpos dneg p1 p1b p1e p1eb p2 p2b p2e p2eb rst t6 t5 t4 t3 t2 t1 t0
+ y1p y1n vref ib1 vcm vdd 0 fbp fbn cmo cmc int1_core

* next stage: CS2, two a1 capacitors and wire on each output
XLP1 y1p 0 cap_cmim w=12.91u l=12.91u
XLP2 y1p 0 cap_cmim w=8.16u l=8.16u
XLP3 y1p 0 cap_cmim w=8.16u l=8.16u
CWP y1p 0 50f
XLN1 y1n 0 cap_cmim w=12.91u l=12.91u
XLN2 y1n 0 cap_cmim w=8.16u l=8.16u
XLN3 y1n 0 cap_cmim w=8.16u l=8.16u
CWN y1n 0 50f

* loop probes: zero-volt sources in series at the breaks and current injection
* differential loop between the outputs and CI1, common-mode loop between CMFB output and control
VPP fbp y1p dc 0 ac {0.5*kv}
VPN fbn y1n dc 0 ac {0.5*kv} 180
IPP 0 fbp dc 0 ac {0.5*ki}
IPN 0 fbn dc 0 ac {0.5*ki} 180
VPC cmc cmo dc 0 ac {kcv}
ICC 0 cmc dc 0 ac {kci}

.control
set wr_singlescale
set wr_vecnames
foreach phase 2 1
  alterparam ph = $phase

  * differential loop, voltage then current injection
  alterparam kv = 1
  alterparam ki = 0
  alterparam kcv = 0
  alterparam kci = 0
  reset
  ac dec 20 100 10g
  let a_dm = -(v(y1p) - v(y1n)) / (v(fbp) - v(fbn))
  let gol = (v(y1p) - v(y1n)) / (v(xdut.sn) - v(xdut.sp))
  wrdata loop_p{$phase}_dmv.txt a_dm gol
  alterparam kv = 0
  alterparam ki = 1
  reset
  ac dec 20 100 10g
  let iy = i(vpp) - i(vpn)
  let b_dm = iy / (1 - iy)
  wrdata loop_p{$phase}_dmi.txt b_dm

  * common-mode loop, voltage then current injection
  alterparam ki = 0
  alterparam kcv = 1
  reset
  ac dec 20 100 10g
  let a_cm = -v(cmo) / v(cmc)
  wrdata loop_p{$phase}_cmv.txt a_cm
  alterparam kcv = 0
  alterparam kci = 1
  reset
  ac dec 20 100 10g
  let b_cm = i(vpc) / (1 - i(vpc))
  wrdata loop_p{$phase}_cmi.txt b_cm
end
.endc
.end
