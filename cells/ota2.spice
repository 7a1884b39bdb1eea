* Second integrator OTA
.subckt ota2 INP INN OUTP OUTN CMC IB VDD VSS

* bias mirrors, 2 uA a finger in every NMOS and PMOS unit
XMNB IB IB VSS VSS sg13_lv_nmos w=5u l=1u ng=5
XMNP VBP IB VSS VSS sg13_lv_nmos w=5u l=1u ng=5
XMPB VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=5

* cascode gate bias
* Long diodes at 2 uA keep the folding nodes at 0.2 to 0.28 V, under the input pair's
* saturation limit with its gates near VSS, and the PMOS sources at 0.25 V.
XMPN VCN VBP VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMNCB VCN VCN VSS VSS sg13_lv_nmos w=0.7u l=8u ng=1
XMNN VCP IB VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMPCB VCP VCP VDD VDD sg13_lv_pmos w=1u l=4u ng=1

* input pair near VSS, 16 uA tail, wells on VDD
* The wells stay on VDD because the body effect lifts TAIL. With the wells on TAIL the pair kept
* only 0.07 V across it at ff, 85 C and 1.08 V, and worked in triode.
XMPT TAIL VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XM1 F1 INP TAIL VDD sg13_lv_pmos w=12u l=0.5u ng=4
XM2 F2 INN TAIL VDD sg13_lv_pmos w=12u l=0.5u ng=4

* folding sinks, 14 uA each, 6 uA of it under common-mode control
* Three of seven fingers on CMC keep the common-mode loop near 200 MHz, where it has margin.
XMS1 F1 IB VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XMS2 F2 IB VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XMC1S F1 CMC VSS VSS sg13_lv_nmos w=3u l=1u ng=3
XMC2S F2 CMC VSS VSS sg13_lv_nmos w=3u l=1u ng=3

* NMOS cascodes
XMC1 OUTN VCN F1 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMC2 OUTP VCN F2 VSS sg13_lv_nmos w=4u l=0.5u ng=2

* PMOS sources, 6 uA a branch, and cascodes
XMPS1 G1 VBP VDD VDD sg13_lv_pmos w=6u l=1u ng=3
XMPS2 G2 VBP VDD VDD sg13_lv_pmos w=6u l=1u ng=3
XMPC1 OUTN VCP G1 VDD sg13_lv_pmos w=8u l=0.5u ng=2
XMPC2 OUTP VCP G2 VDD sg13_lv_pmos w=8u l=0.5u ng=2
.ends ota2
