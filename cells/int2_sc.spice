* Second integrator capacitors and switches
.subckt int2_sc Y1P Y1N SP SN OUTP OUTN P1 P1B P1E P2 P2B P2E RST VDD VSS

* sampling capacitors, 250 fF a side
XCSP AP BP cap_cmim w=12.9u l=12.9u
XCSN AN BN cap_cmim w=12.9u l=12.9u

* integrating capacitors, 1 pF a side for CS2/CI2 = 0.25
XCIP SN OUTP cap_cmim w=25.8u l=25.8u
XCIN SP OUTN cap_cmim w=25.8u l=25.8u

* sample y1 in P2, right plates to VSS on the early phase
XMSPN Y1P P2 AP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSPP Y1P P2B AP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMSNN Y1N P2 AN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSNP Y1N P2B AN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMBP BP P2E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMBN BN P2E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* transfer in P1, left plates shorted, right plates onto the summing nodes
* CSP dumps into SN, whose CI faces OUTP, so y2 rises with y1
XMTN AP P1 AN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTP AP P1B AN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMDP BP P1E SN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMDN BN P1E SP VSS sg13_lv_nmos w=1u l=0.13u ng=1

* reset, outputs shorted and summing nodes at VSS
XMRO OUTP RST OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMRP SP RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMRN SN RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends int2_sc
