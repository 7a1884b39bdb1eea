* Bridge state logic
.subckt state_logic CLK D1 D0 TEN TS1 TS0 QP QN HOLD DPOS DNEG HPON HNON Q1 Q0 TENS VDD VSS

* Local clock pair shared by every flop
XICK CLKB CLK VDD VSS sg13g2_inv_2
XICI CLKI CLKB VDD VSS sg13g2_inv_2

* DAC code, decoded ahead of the falling-edge registers so DPOS and DNEG never glitch
* the registers take CLKB as their clock, so they load on the falling CLK edge
XDPD DPOSD D1 D0 VDD VSS sg13g2_nor2b_1
XDND DNEGD D1 D0 VDD VSS sg13g2_and2_1
XFDP DPOSD CLKB CLKI DPOS VDD VSS logic_dff
XFDN DNEGD CLKB CLKI DNEG VDD VSS logic_dff

* Test pins on the rising edge, two flops for TEN and one for each TS bit
* TS acts only through the synchronised TEN, and nov_buf's cross-coupling keeps a
* late TS edge from ever overlapping the switches
XFTE1 TEN CLKI CLKB TENA VDD VSS logic_dff
XFTE2 TENA CLKI CLKB TENS VDD VSS logic_dff
XFS1 TS1 CLKI CLKB TS1S VDD VSS logic_dff
XFS0 TS0 CLKI CLKB TS0S VDD VSS logic_dff

* Forced state, decoded off the quantizer path
XIHD HOLDB HOLD VDD VSS sg13g2_inv_1
XENQ ENQ HOLD TENS VDD VSS sg13g2_nor2_1
XTSP TSPOS TS1S TS0S VDD VSS sg13g2_nor2b_1
XTSN TSNEG TS1S TS0S VDD VSS sg13g2_and2_1
XFPB FORCEPB TENS TSPOS HOLDB VDD VSS sg13g2_nand3_1
XFNB FORCENB TENS TSNEG HOLDB VDD VSS sg13g2_nand3_1

* Quantizer to bridge request, two gates from QP and QN
* QP and QN each see one inverter and one NAND input
XIQP QPB QP VDD VSS sg13g2_inv_1
XIQN QNB QN VDD VSS sg13g2_inv_1
XQPS QPSELB QP QNB ENQ VDD VSS sg13g2_nand3_1
XQNS QNSELB QN QPB ENQ VDD VSS sg13g2_nand3_1
XHPO HPON QPSELB FORCEPB VDD VSS sg13g2_nand2_1
XHNO HNON QNSELB FORCENB VDD VSS sg13g2_nand2_1

* Quantizer code for the test logic, buffered for the pin load
XQ1D Q1D QNB QPB VDD VSS sg13g2_nor2b_1
XQ0D Q0D QPB QNB VDD VSS sg13g2_xor2_1
XQ1B Q1 Q1D VDD VSS sg13g2_buf_2
XQ0B Q0 Q0D VDD VSS sg13g2_buf_2
.ends state_logic
