* Bias distribution
.subckt bias IBIAS IB1 IB2 IB3 VCM VDD VSS

* reference diode for the 10 uA bench current
* long channels for mirror accuracy, 4 fingers a device for common-centroid layout
XMNREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XMNPD PD IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=4

* PMOS mirror, 10 uA into each block's IB pin
* each output leaves 0.6 V of headroom above the block's NMOS diode
XMPPD PD PD VDD VDD sg13_lv_pmos w=16u l=2u ng=4
XMP1 IB1 PD VDD VDD sg13_lv_pmos w=16u l=2u ng=4
XMP2 IB2 PD VDD VDD sg13_lv_pmos w=16u l=2u ng=4
XMP3 IB3 PD VDD VDD sg13_lv_pmos w=16u l=2u ng=4

* mid-rail reference for the common-mode loops
* 2 x 240 kohm of rhigh draws 2.5 uA; VCM only drives gates and CMFB capacitors
XRTOP VDD VCM VSS rhigh w=0.5u l=80u
XRBOT VCM VSS VSS rhigh w=0.5u l=80u

* decoupling, so that switched-capacitor CMFB kicks settle within a phase
XCVCM VCM VSS cap_cmim w=20u l=20u
.ends bias
