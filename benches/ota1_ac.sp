ota1 loop gain in the first integrator

.param ph=2 kv=1 ki=0 kcv=0 kci=0 side_mv=0
* summing-node level of the running loop, (VDD/2 + VREF/2) / 3
.param vsum={(vdd/2 + vref/2)/3}

* supplies and bias
* The bias cell's devices that feed IB1 and VCM, placed in the bench, so that the drawn
* core is the only cell under test: the 10 uA reference, its mirror and the VDD/2 divider
VDD vdd 0 {vdd}
IREF vdd ibias 10u
XMNREF ibias ibias 0 0 sg13_lv_nmos w=8u l=2u ng=4
XMNPD pd ibias 0 0 sg13_lv_nmos w=8u l=2u ng=4
XMPPD pd pd vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XMP1 ib1 pd vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XRTOP vdd vcm 0 rhigh w=0.5u l=80u
XRBOT vcm 0 0 rhigh w=0.5u l=80u
XCVCM vcm 0 cap_cmim w=20u l=20u
VREFS vrefs 0 {vref}
RREF vrefs vref 20

* phases held static, ph selects phase 1 or phase 2
* The core's gate drive is held through 200 ohm at the levels that int1's decode gives for
* code 0 (RPA and RNA follow P1B, GPB and GNB follow P1, RPB and RNB high, GPA and GNA low),
* no reset, and CX high, as with both bridge requests low at state 0.
VP1 p1s 0 {vdd*(2-ph)}
VP1B p1bs 0 {vdd*(ph-1)}
VP2 p2s 0 {vdd*(ph-1)}
VP2B p2bs 0 {vdd*(2-ph)}
VHI hi 0 {vdd}
RP1E p1s p1e 200
RP2E p2s p2e 200
RP2B p2bs p2b 200
RRPA p1bs rpa 200
RGPA gpa 0 200
RRPB hi rpb 200
RGPB p1s gpb 200
RRNA p1bs rna 200
RGNA gna 0 200
RRNB hi rnb 200
RGNB p1s gnb 200
RRST rst 0 200
RRSTB hi rstb 200
RCX hi cx 200

* bridge at state 0 through its on-resistance, at the loop's operating point
* With the phases held, CS1 carries no DC and the summing nodes would sit at VDD/4.
* A common level of 2 vsum - VDD/2 behind the on-resistance lifts them through RF to
* the loop's level. A servo moves HP against HN until y1 sits side_mv away from its
* common mode on each side, and its 1e6 s time constant leaves it open over the sweep.
RHP hp hpx 1.5
RHN hn hnx 1.5
VHC hc 0 {2*vsum - vdd/2}
BERR err 0 v = v(y1p) - v(y1n) - {2e-3*side_mv}
RERR err errf 1meg
CERR errf 0 1
EHP hpx hc errf 0 10
EHN hnx hc errf 0 -10

* trim code 54, as the bypass drive of every rf_array copy (high while the bit is low)
RS6 hi s6 200
RS5 s5 0 200
RS4 s4 0 200
RS3 hi s3 200
RS2 s2 0 200
RS1 s1 0 200
RS0 hi s0 200

XDUT hp hn y1p y1n fbp fbn cmo cmc vref ib1 vcm p1e p2e p2b rst rstb
+ rpa gpa rpb gpb rna gna rnb gnb s6 s5 s4 s3 s2 s1 s0 cx vdd 0 int1_core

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
  foreach side 0 150 -150 250 -250
    alterparam side_mv = $side

    * differential loop, voltage then current injection
    alterparam kv = 1
    alterparam ki = 0
    alterparam kcv = 0
    alterparam kci = 0
    reset
    ac dec 10 1k 3g
    let a_dm = -(v(y1p) - v(y1n)) / (v(fbp) - v(fbn))
    let gol = (v(y1p) - v(y1n)) / (v(xdut.sn) - v(xdut.sp))
    wrdata loop_p{$phase}_{$side}_dmv.txt a_dm gol
    alterparam kv = 0
    alterparam ki = 1
    reset
    ac dec 10 1k 3g
    let iy = i(vpp) - i(vpn)
    let b_dm = iy / (1 - iy)
    wrdata loop_p{$phase}_{$side}_dmi.txt b_dm

    * common-mode loop, voltage then current injection
    alterparam ki = 0
    alterparam kcv = 1
    reset
    ac dec 10 1k 3g
    let a_cm = -v(cmo) / v(cmc)
    wrdata loop_p{$phase}_{$side}_cmv.txt a_cm
    alterparam kcv = 0
    alterparam kci = 1
    reset
    ac dec 10 1k 3g
    let b_cm = i(vpc) / (1 - i(vpc))
    wrdata loop_p{$phase}_{$side}_cmi.txt b_cm
  end
end
.endc
.end
