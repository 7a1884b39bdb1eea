* Feedback resistor trim array
.subckt rf_array A B S6 S5 S4 S3 S2 S1 S0 VSS

* LSB = RF_MID x 0.44 / 127 = 560 ohm
* rppd at w = 2 um: a pair's P/N mismatch falls as the square root of its area, and RF's lag
* and area grow with w squared (design note on P/N mismatch in the loop model)
* l from 129.2 ohm/um plus 35 ohm of heads for each drawn piece
* series pieces are merged into one device for simulation, so every length
* below carries the heads of the 32-LSB pieces (138.46 um) it stands for

* fixed part, 225 LSB (seven 32-LSB pieces and one LSB)
XRF A N6 VSS rppd w=2u l=975.19u

* trim segments, bit 6 next to the fixed part and bit 0 at B
XR6 N6 N5 VSS rppd w=2u l=277.19u
XR5 N5 N4 VSS rppd w=2u l=138.46u
XR4 N4 N3 VSS rppd w=2u l=69.10u
XR3 N3 N2 VSS rppd w=2u l=34.41u
XR2 N2 N1 VSS rppd w=2u l=17.07u
XR1 N1 N0 VSS rppd w=2u l=8.40u
XR0 N0 B VSS rppd w=2u l=4.07u

* bypass switches, on while S is high (the bit is low)
* 110 um keeps the five in series at code 5 near 0.09% of RF at ss, 85 C, 1.08 V
XS6 N6 S6 N5 VSS sg13_lv_nmos w=110u l=0.13u ng=22
XS5 N5 S5 N4 VSS sg13_lv_nmos w=110u l=0.13u ng=22
XS4 N4 S4 N3 VSS sg13_lv_nmos w=110u l=0.13u ng=22
XS3 N3 S3 N2 VSS sg13_lv_nmos w=110u l=0.13u ng=22
XS2 N2 S2 N1 VSS sg13_lv_nmos w=110u l=0.13u ng=22
XS1 N1 S1 N0 VSS sg13_lv_nmos w=110u l=0.13u ng=22
XS0 N0 S0 B VSS sg13_lv_nmos w=110u l=0.13u ng=22
.ends rf_array
