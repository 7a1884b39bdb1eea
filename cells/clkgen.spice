* Clock phase generator
.subckt clkgen CLK P1 P1B P1E P1EB P2 P2B P2E P2EB STB STBB VDD VSS

* input buffer and complement
XCKA CKA CLK VDD VSS sg13g2_buf_2
XCKB CKB CKA VDD VSS sg13g2_inv_2

* comparator strobe, CLK polarity
XSTB STB CKA VDD VSS sg13g2_buf_4
XSTBB STBB CKA VDD VSS sg13g2_inv_4

* phase 1 while CLK is low, released by phase 2 after its delay
XN1 E1 CKA P2D VDD VSS sg13g2_nor2_1
XP1E P1E E1 VDD VSS sg13g2_buf_4
XP1EB P1EB E1 VDD VSS sg13g2_inv_4
XL1 L1 E1 VDD VSS sg13g2_dlygate4sd3_1
XP1 P1 L1 VDD VSS sg13g2_buf_4
XP1B P1B L1 VDD VSS sg13g2_inv_4

* phase 2 while CLK is high, released by phase 1 after its delay
XN2 E2 CKB P1D VDD VSS sg13g2_nor2_1
XP2E P2E E2 VDD VSS sg13g2_buf_4
XP2EB P2EB E2 VDD VSS sg13g2_inv_4
XL2 L2 E2 VDD VSS sg13g2_dlygate4sd3_1
XP2 P2 L2 VDD VSS sg13g2_buf_4
XP2B P2B L2 VDD VSS sg13g2_inv_4

* non-overlap delays, taken from the late phases
XD1 P1D P1 VDD VSS sg13g2_dlygate4sd3_1
XD2 P2D P2 VDD VSS sg13g2_dlygate4sd3_1
.ends clkgen
