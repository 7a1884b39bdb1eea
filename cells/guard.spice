* Power-on and missing-clock guard
.subckt guard CLK TENS HOLD RST VDD VSS

* clock detector
* every CLK high phase dumps CPUMP (2 pF, emptied while CLK is low) into CSENSE (1 pF),
* and RLEAK pulls SENSE back to VDD, so SENSE sits at 0.22 V to 0.40 V while CLK runs and climbs
* past the detector threshold about three periods after CLK stops (tau = 1 us)
* CSENSE hangs from VDD and CLK rests low before it starts, so SENSE starts high at
* power-up, which reads as no clock
XICK CLKB CLK VDD VSS sg13g2_inv_1
XSEMPTY PUMP CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSDUMP PUMP CLK SENSE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCPUMP PUMP VSS cap_cmim w=36.5u l=36.5u
XCSENSE VDD SENSE cap_cmim w=25.8u l=25.8u
XRLEAK VDD SENSE VSS rhigh w=0.5u l=167u

* clock present while SENSE is low, three stages to square the slow edge
XIOK1 OK1 SENSE VDD VSS sg13g2_inv_1
XIOK2 OK2 OK1 VDD VSS sg13g2_inv_1
XIOK3 CLKOK OK2 VDD VSS sg13g2_inv_1

* release on a rising CLK edge, hold at once when the clock goes
XTIE ONE VDD VSS sg13g2_tiehi
XFRUN RUN CLK ONE CLKOK VDD VSS sg13g2_dfrbpq_1
XIHOLD HOLD RUN VDD VSS sg13g2_inv_1

* integrators also held in reset while the synchronised TEN is high
XITEN TENB TENS VDD VSS sg13g2_inv_1
XNRST RST RUN TENB VDD VSS sg13g2_nand2_1
.ends guard
