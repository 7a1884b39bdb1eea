* Three-level quantizer
.subckt quant3 Y1P Y1N Y2P Y2N P1 P1B P2 P2B P2E P2EB STB STBB VREF QP QN IB VCM VDD VSS

* bias diode for both preamplifier tails, the same unit as each tail
XMB IB IB VSS VSS sg13_lv_nmos w=8u l=1u ng=4

* latch clock, STB high and P2 low
* The latches reset as auto-zero starts, so their reset kick settles out before P2E opens.
XLC L STBB P2 VDD VSS sg13g2_nor2_2

* switched plates, own input in P1 and the opposite input in P2
* Each comparator has one switched and one fixed plate a pair, with the roles swapped between
* the two, so every input sees the same load in both phases and no bias level is needed.
* Transmission gates pass the whole swing. At ss_cold they conduct weakly near mid-rail,
* and narrower ones let the P2E charge split unevenly between the switched and fixed sides.
XA1PN Y1P P1 A1P VSS sg13_lv_nmos w=1u l=0.13u ng=1
XA1PP Y1P P1B A1P VDD sg13_lv_pmos w=2u l=0.13u ng=1
XA1NN Y1N P2 A1P VSS sg13_lv_nmos w=1u l=0.13u ng=1
XA1NP Y1N P2B A1P VDD sg13_lv_pmos w=2u l=0.13u ng=1
XA2PN Y2P P1 A2P VSS sg13_lv_nmos w=1u l=0.13u ng=1
XA2PP Y2P P1B A2P VDD sg13_lv_pmos w=2u l=0.13u ng=1
XA2NN Y2N P2 A2P VSS sg13_lv_nmos w=1u l=0.13u ng=1
XA2NP Y2N P2B A2P VDD sg13_lv_pmos w=2u l=0.13u ng=1
XB1NN Y1N P1 B1N VSS sg13_lv_nmos w=1u l=0.13u ng=1
XB1NP Y1N P1B B1N VDD sg13_lv_pmos w=2u l=0.13u ng=1
XB1PN Y1P P2 B1N VSS sg13_lv_nmos w=1u l=0.13u ng=1
XB1PP Y1P P2B B1N VDD sg13_lv_pmos w=2u l=0.13u ng=1
XB2NN Y2N P1 B2N VSS sg13_lv_nmos w=1u l=0.13u ng=1
XB2NP Y2N P1B B2N VDD sg13_lv_pmos w=2u l=0.13u ng=1
XB2PN Y2P P2 B2N VSS sg13_lv_nmos w=1u l=0.13u ng=1
XB2PP Y2P P2B B2N VDD sg13_lv_pmos w=2u l=0.13u ng=1

* threshold plate, VSS in P2 and VREF in P1, on the fixed side
* On the switched side its step would land while the switched plates still float between
* phases, and would swing that whole node by some 200 mV at ss_cold.
XRG R P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRV R P1B VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* QP sum: Ca1 = 101 fF and Ca2 = 2 Ca1, the input loads of a comparator
* Cr VREF = Ca1 Vq with the 40 aF/um edge term included gives 5.62 fF. Cr is drawn 2% above
* that, which centres the threshold against the switches' charge at tt and ss.
XCP1P XPP A1P cap_cmim w=8.16u l=8.16u
XCP1N XPN Y1N cap_cmim w=8.16u l=8.16u
XCP2P XPP A2P cap_cmim w=11.56u l=11.56u
XCP2N XPN Y2N cap_cmim w=11.56u l=11.56u
XCPR XPN R cap_cmim w=1.9u l=1.9u
XCPD XPP VSS cap_cmim w=1.9u l=1.9u

* QN sum, the same with the inputs swapped, so it trips at u = -Vq
XCN1P XNP B1N cap_cmim w=8.16u l=8.16u
XCN1N XNN Y1P cap_cmim w=8.16u l=8.16u
XCN2P XNP B2N cap_cmim w=11.56u l=11.56u
XCN2N XNN Y2P cap_cmim w=11.56u l=11.56u
XCNR XNN R cap_cmim w=1.9u l=1.9u
XCND XNP VSS cap_cmim w=1.9u l=1.9u

* comparators
XCP XPP XPN P2E L QP IB VDD VSS cmp
XCN XNP XNN P2E L QN IB VDD VSS cmp
.ends quant3
