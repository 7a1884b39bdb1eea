* Second integrator switched-capacitor CMFB
.subckt int2_cmfb OUTP OUTN CMC VREFN VCM P1 P1B P2 P2B VDD VSS

* fixed sense capacitors
XCCP OUTP CMC cap_cmim w=8.2u l=8.2u
XCCN OUTN CMC cap_cmim w=8.2u l=8.2u

* switched capacitors, a third of the fixed ones
XCSP AP BP cap_cmim w=5.8u l=5.8u
XCSN AN BN cap_cmim w=5.8u l=5.8u

* refresh in P1 to VCM minus the sinks' nominal gate voltage
XMRPN AP P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRPP AP P1B VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRNN AN P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRNP AN P1B VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRBP BP P1 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRBN BN P1 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* sense in P2 across the outputs and the control node
XMSPN AP P2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSPP AP P2B OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSNN AN P2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSNP AN P2B OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMSBP BP P2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSBN BN P2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends int2_cmfb
