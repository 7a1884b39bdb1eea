* First integrator with its gate drive
.subckt int1 HP HN HPON HNON DPOS DNEG P1 P1B P1E P1EB P2 P2B P2E P2EB RST T6 T5 T4 T3 T2 T1 T0
+ Y1P Y1N VREF IB VCM VDD VSS FBP FBN CMO CMC

* drawn core: ota1, CI1, CS1 and its switches, the RF arrays
XCORE HP HN Y1P Y1N FBP FBN CMO CMC VREF IB VCM P1E P2E P2B RST RSTB
+ RPA GPA RPB GPB RNA GNA RNB GNB S6 S5 S4 S3 S2 S1 S0 CX VDD VSS int1_core

* reset drive for the PMOS output short
XIRST RSTB RST VDD VSS sg13g2_inv_1

* DAC decode for phase 1
* +1 puts VREF on LPA and LPB, -1 on LNA and LNB, 0 on LPA and LNA
* so every code samples the same common-mode charge
XIDP DPOSB DPOS VDD VSS sg13g2_inv_1
XIDN DNEGB DNEG VDD VSS sg13g2_inv_1
XGRPA RPA P1 DNEGB VDD VSS sg13g2_nand2_1
XGGPA GPA P1B DNEGB VDD VSS sg13g2_nor2_1
XGRPB RPB P1 DPOS VDD VSS sg13g2_nand2_1
XGGPB GPB P1B DPOS VDD VSS sg13g2_nor2_1
XGRNA RNA P1 DPOSB VDD VSS sg13g2_nand2_1
XGGNA GNA P1B DPOSB VDD VSS sg13g2_nor2_1
XGRNB RNB P1 DNEG VDD VSS sg13g2_nand2_1
XGGNB GNB P1B DNEG VDD VSS sg13g2_nor2_1

* bypass drive for every rf_array copy, high while the trim bit is low
XI6 S6 T6 VDD VSS sg13g2_inv_1
XI5 S5 T5 VDD VSS sg13g2_inv_1
XI4 S4 T4 VDD VSS sg13g2_inv_1
XI3 S3 T3 VDD VSS sg13g2_inv_1
XI2 S2 T2 VDD VSS sg13g2_inv_1
XI1 S1 T1 VDD VSS sg13g2_inv_1
XI0 S0 T0 VDD VSS sg13g2_inv_1

* common-mode cancel drive, high only while both bridge requests are low
* The NOR takes the requests, not HP and HN, because the outputs swing a diode drop
* past the rails in every dead time. CX then leads the bridge by its driver delay on
* both edges, so the charge it carries in a clock is unchanged.
XNCX CX HPON HNON VDD VSS sg13g2_nor2_1
.ends int1
