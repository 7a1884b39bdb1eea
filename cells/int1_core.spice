* Hybrid first integrator, the drawn core
* The gate drive (DAC decode, trim-bit inverters, reset inverter and the cancel NOR) is in int1.
.subckt int1_core HP HN Y1P Y1N FBP FBN CMO CMC VREF IB VCM P1E P2E P2B RST RSTB
+ RPA GPA RPB GPB RNA GNA RNB GNB S6 S5 S4 S3 S2 S1 S0 CX VDD VSS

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

* continuous-time feedback
* HP into SP, so bridge +1 pulls y1 down
XRFP HP SP S6 S5 S4 S3 S2 S1 S0 VSS rf_array
XRFN HN SN S6 S5 S4 S3 S2 S1 S0 VSS rf_array

* common-mode cancel
* CX is high only while both bridge requests are low (int1's NOR), and 2 x RF from it
* matches the bridge's VDD / (2 RF) common-mode step at every code
* each copy's switches sit at the summing node, as RF's do, so they conduct hard at both
* CX levels and no switch capacitance hangs mid-way along the cancel path
XRCP CX SP S6 S5 S4 S3 S2 S1 S0 VSS rf2_array
XRCN CX SN S6 S5 S4 S3 S2 S1 S0 VSS rf2_array

* summing-node common mode
* 2 x RF to VSS balances VDD / (2 RF) in against RF, the cancel network and CS1,
* which leaves the summing nodes at (VDD / 2 + VREF / 2) / 3, 0.35 V at 1.2 V
* and 0.33 V at 1.08 V, where ota1's feedforward pair keeps its drain headroom
* the switches face VSS, which keeps their capacitance off the summing nodes
XRGP SP VSS S6 S5 S4 S3 S2 S1 S0 VSS rf2_array
XRGN SN VSS S6 S5 S4 S3 S2 S1 S0 VSS rf2_array
.ends int1_core
