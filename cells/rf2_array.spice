* Trim array of twice RF, for the common-mode cancel and the resistor to VSS
* One array in place of two rf_array copies in series: every segment is twice RF's, so the
* array is 2 x RF at every code, and its one string of bypass switches sits at end B.
.subckt rf2_array A B S6 S5 S4 S3 S2 S1 S0 VSS

* rppd at w = 2 um as in rf_array, 2 LSB = 1121 ohm per bit-0 segment
* series pieces are merged into one device for simulation, so every length
* below carries the heads of the 32-LSB pieces (138.46 um) it stands for

* fixed part, 450 LSB (fourteen 32-LSB pieces and two LSB)
XRF A N6 VSS rppd w=2u l=1950.63u

* trim segments, bit 6 next to the fixed part and bit 0 at B
XR6 N6 N5 VSS rppd w=2u l=554.65u
XR5 N5 N4 VSS rppd w=2u l=277.19u
XR4 N4 N3 VSS rppd w=2u l=138.46u
XR3 N3 N2 VSS rppd w=2u l=69.10u
XR2 N2 N1 VSS rppd w=2u l=34.41u
XR1 N1 N0 VSS rppd w=2u l=17.07u
XR0 N0 B VSS rppd w=2u l=8.40u

* bypass switches, on while S is high (the bit is low)
* End B faces a node that stays near VSS (the summing node, or VSS itself), so every switch
* conducts hard whatever the far end carries. One switch stands for rf_array's two in series,
* so it takes half their width: twice the on-resistance, and half the capacitance.
XS6 N6 S6 N5 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XS5 N5 S5 N4 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XS4 N4 S4 N3 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XS3 N3 S3 N2 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XS2 N2 S2 N1 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XS1 N1 S1 N0 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XS0 N0 S0 B VSS sg13_lv_nmos w=20u l=0.13u ng=4
.ends rf2_array
