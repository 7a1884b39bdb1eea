* Hybrid first integrator
.subckt int1_core HP HN HPON HNON DPOS DNEG P1 P1B P1E P1EB P2 P2B P2E P2EB RST T6 T5 T4 T3 T2 T1 T0
+ Y1P Y1N VREF IB VCM VDD VSS FBP FBN CMO CMC

* op-amp
* SP is the summing node of Y1P, SN that of Y1N
XOTA SN SP Y1P Y1N IB VCM VDD VSS CMO CMC ota1

* integrating capacitors, 8 pF, top plate on the summing node
* FBP and FBN are tied to Y1P and Y1N outside, so that the loop can be opened for AC
XCIP SP FBP cap_cmim w=73u l=73u
XCIN SN FBN cap_cmim w=73u l=73u

* reset
* shorts the summing nodes and the outputs, so the differential charge of CI1 is cleared
* while both common modes stay where their own loops put them
XIRST RSTB RST VDD VSS sg13g2_inv_1
XRS SP RST SN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XROUTN Y1P RST Y1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
XROUTP Y1P RSTB Y1N VDD sg13_lv_pmos w=4u l=0.13u ng=1

* sampling capacitors, two 0.5 pF halves a side
* top plates on TP and TN, bottom plates driven
XCPA TP LPA cap_cmim w=18.26u l=18.26u
XCPB TP LPB cap_cmim w=18.26u l=18.26u
XCNA TN LNA cap_cmim w=18.26u l=18.26u
XCNB TN LNB cap_cmim w=18.26u l=18.26u

* top-plate switches
* phase 1 holds the top plates at VSS and opens first
* phase 2 dumps into the summing nodes and opens first
XS1TP TP P1E VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XS1TN TN P1E VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XS2TP TP P2E SP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XS2TN TN P2E SN VSS sg13_lv_nmos w=4u l=0.13u ng=1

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

* bottom-plate switches in phase 1
* about 1.5 ns with the top-plate switch on 0.5 pF, 50 time constants in a phase
XS1RPA LPA RPA VREF VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS1GPA LPA GPA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XS1RPB LPB RPB VREF VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS1GPB LPB GPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XS1RNA LNA RNA VREF VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS1GNA LNA GNA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XS1RNB LNB RNB VREF VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS1GNB LNB GNB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bottom plates to VREF in phase 2
* with the top plates at VSS in phase 1 this level puts the summing nodes near VDD/4
XS2PA LPA P2B VREF VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS2PB LPB P2B VREF VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS2NA LNA P2B VREF VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS2NB LNB P2B VREF VDD sg13_lv_pmos w=4u l=0.13u ng=1

* bypass drive for every rf_array copy, high while the trim bit is low
XI6 S6 T6 VDD VSS sg13g2_inv_1
XI5 S5 T5 VDD VSS sg13g2_inv_1
XI4 S4 T4 VDD VSS sg13g2_inv_1
XI3 S3 T3 VDD VSS sg13g2_inv_1
XI2 S2 T2 VDD VSS sg13g2_inv_1
XI1 S1 T1 VDD VSS sg13g2_inv_1
XI0 S0 T0 VDD VSS sg13g2_inv_1

* continuous-time feedback
* HP into SP, so bridge +1 pulls y1 down
XRFP HP SP S6 S5 S4 S3 S2 S1 S0 VSS rf_array
XRFN HN SN S6 S5 S4 S3 S2 S1 S0 VSS rf_array

* common-mode cancel
* CX is high only while both bridge requests are low, and 2 x RF from it
* matches the bridge's VDD / (2 RF) common-mode step at every code
* The NOR takes the requests, not HP and HN, because the outputs swing a diode drop
* past the rails in every dead time. CX then leads the bridge by its driver delay on
* both edges, so the charge it carries in a clock is unchanged.
* the copies next to the summing nodes face them with their fixed ends, so that
* their switch capacitance stays off the summing nodes
XNCX CX HPON HNON VDD VSS sg13g2_nor2_1
XRCP1 CX CXP S6 S5 S4 S3 S2 S1 S0 VSS rf_array
XRCP2 SP CXP S6 S5 S4 S3 S2 S1 S0 VSS rf_array
XRCN1 CX CXN S6 S5 S4 S3 S2 S1 S0 VSS rf_array
XRCN2 SN CXN S6 S5 S4 S3 S2 S1 S0 VSS rf_array

* summing-node common mode
* 2 x RF to VSS balances VDD / (2 RF) in against RF, the cancel network and CS1,
* which leaves the summing nodes at (VDD / 2 + VREF / 2) / 3, 0.35 V at 1.2 V
* and 0.33 V at 1.08 V, where ota1's feedforward pair keeps its drain headroom
XRGP1 VSS GP S6 S5 S4 S3 S2 S1 S0 VSS rf_array
XRGP2 SP GP S6 S5 S4 S3 S2 S1 S0 VSS rf_array
XRGN1 VSS GN S6 S5 S4 S3 S2 S1 S0 VSS rf_array
XRGN2 SN GN S6 S5 S4 S3 S2 S1 S0 VSS rf_array
.ends int1_core
