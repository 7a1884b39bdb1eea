* Second integrator
.subckt int2 Y1P Y1N P1 P1B P1E P1EB P2 P2B P2E P2EB RST Y2P Y2N IB VCM VDD VSS
XSC Y1P Y1N SP SN Y2P Y2N P1 P1B P1E P2 P2B P2E RST VDD VSS int2_sc
XOTA SP SN Y2P Y2N CMC IB VDD VSS ota2
XCM Y2P Y2N CMC IB VCM P1 P1B P2 P2B VDD VSS int2_cmfb
.ends int2
