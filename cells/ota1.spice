* First integrator op-amp
.subckt ota1 INP INN OUTP OUTN IB VCM VDD VSS CMO CMC

* bias
* NMOS mirrors at L = 1 um for matching, PMOS tails at 0.5 um to keep the tail nodes light
XMB0 IB IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB1 PB IB VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMBP PB PB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
* stage 1 tail, 6 x the 5 uA reference, 15 uA a side
XMT1 T1 PB VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3
* feedforward tail, 52 x the 5 uA reference, sets gmf and so the unity-gain frequency at ss_hot
XMTF TF PB VDD VDD sg13_lv_pmos w=104u l=0.5u ng=26

* stage 1
* PMOS pair for the 0.33 V summing nodes, 150 um2 a device against offset and flicker noise
* The loop carries ota1's offset to the output about three times over. The pair's input
* capacitance costs bandwidth, 72 MHz at ss_hot with this width.
XM1A XA INP T1 VDD sg13_lv_pmos w=200u l=0.75u ng=40
XM1B XB INN T1 VDD sg13_lv_pmos w=200u l=0.75u ng=40
* loads are diodes for common mode only, so stage 2 mirrors their current
* L = 3 um and W/L = 4 keep their gm low and their area large, because their mismatch
* was the largest part of the offset
* 250 kohm rhigh to the common-mode gate keeps its pole with the loads' gates above 2 MHz,
* where the CMFB loop would otherwise lose 20 degrees at ss_cold
XM3A XA XM VSS VSS sg13_lv_nmos w=12u l=3u ng=4
XM3B XB XM VSS VSS sg13_lv_nmos w=12u l=3u ng=4
XRXA XA XM VSS rhigh w=0.5u l=77u
XRXB XB XM VSS rhigh w=0.5u l=77u
* cross-coupled pair cancels part of the load conductance for more gain
* W/L = 0.13 with the long loads, because 0.2 cancelled nearly all of it at ff_cold
XM4A XA XB VSS VSS sg13_lv_nmos w=0.4u l=3u ng=1
XM4B XB XA VSS VSS sg13_lv_nmos w=0.4u l=3u ng=1

* common-mode neutralization, 200 fF crossed from the inputs
* CI1 carries the output common mode onto the inputs, and the stage 1 tail node then
* steers current so that stage 2 pushes the output further. Without these capacitors the
* CMFB loop peaks by 20 dB near 8 MHz at ss_cold. They add in phase with the differential signal.
XCNA INP XB cap_cmim w=11.55u l=11.55u
XCNB INN XA cap_cmim w=11.55u l=11.55u

* stage 2
* about 11 x M3's current, 175 uA a side, with the CMFB loads taking up the spread
* between the 3 um loads and this 1.5 um mirror
* L = 1.5 um for output resistance, and its gate capacitance places the feedforward zero
XM5A OUTP XA VSS VSS sg13_lv_nmos w=75u l=1.5u ng=20
XM5B OUTN XB VSS VSS sg13_lv_nmos w=75u l=1.5u ng=20
* common-mode controlled loads, 6 x the CMFB diode, about 35 uA a side
* short channel keeps the CMFB output pole above 100 MHz
XM6A OUTP CMC VDD VDD sg13_lv_pmos w=7.2u l=0.3u ng=4
XM6B OUTN CMC VDD VDD sg13_lv_pmos w=7.2u l=0.3u ng=4

* feedforward pair, 140 uA a side
* crossed so that its output adds in phase with the two-stage path, and dominant at crossing
XMFA OUTP INN TF VDD sg13_lv_pmos w=72u l=0.3u ng=12
XMFB OUTN INP TF VDD sg13_lv_pmos w=72u l=0.3u ng=12

* output common-mode sense
* about 250 kohm rhigh, bypassed by 50 fF to keep the sense pole out of the CMFB loop
XRSA OUTP CMS VSS rhigh w=0.5u l=77u
XRSB OUTN CMS VSS rhigh w=0.5u l=77u
XCSA OUTP CMS cap_cmim w=5.77u l=5.77u
XCSB OUTN CMS cap_cmim w=5.77u l=5.77u
* about 370 kohm from CMS to VDD, so that the outputs settle at a third of VDD while CMS sits at VCM
* The feedforward pair leaves saturation once an output rises about |Vtp| above the summing
* nodes (0.68 V at ss_hot) and stage 2 below about 0.2 V, and a third of VDD keeps a 0.25 V
* swing a side between them at every corner.
XRSU VDD CMS VSS rhigh w=0.5u l=113u

* CMFB amplifier, 11 uA tail
* wide NMOS pair leaves the tail in saturation at VCM = 0.54 V
XMCA CMO VCM CT VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMCB CMD CMS CT VSS sg13_lv_nmos w=8u l=0.5u ng=2
XMTC CT IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMDA CMO CMO VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=1
XMDB CMD CMD VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=1
.ends ota1
