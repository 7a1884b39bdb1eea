* Non-overlap gate drivers
.subckt nov_buf HPON HNON GPP GNP GPN GNN VDD VSS PVDD PVSS

* HP half: gate sensing
* 3u/0.5u trips near VDD - |Vtp|, so the PMOS is off before the NMOS chain starts
XSPP_P SPP GPP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XSPP_N SPP GPP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 0.5u/2u trips near Vtn, so the NMOS is off before the PMOS chain starts
XSNP_P SNP GNP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSNP_N SNP GNP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* HP half: dead-time delay
* About 1 ns of RC sets most of the dead time, because rppd and MIM move less over the
* corners than gate delay. The longer resistor balances the PMOS-to-NMOS gap.
XRPP SPP DPP VSS rppd w=0.5u l=28u
XCPP DPP VSS cap_cmim w=8u l=8u
XRNP SNP DNP VSS rppd w=0.5u l=22u
XCNP DNP VSS cap_cmim w=8u l=8u

* HP half: PMOS gate chain
* NAND with strong pull-up and first inverter with strong pull-down speed the turn-off edge
XNAP_P1 XPP HPON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNAP_P2 XPP DNP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNAP_N1 XPP HPON NAP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNAP_N2 NAP DNP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP1P_P YPP XPP VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XIP1P_N YPP XPP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
* last stage on PVDD and PVSS, so the power gates' charge stays off VDD and VSS
* 128u pull-up holds GPP within 0.2 V of PVDD while the output slews against the power PMOS's Cgd
* 12u pull-down sets a turn-on edge of about 1 ns into 6 pF of gate
XIP2P_P GPP YPP PVDD PVDD sg13_lv_pmos w=128u l=0.13u ng=16
XIP2P_N GPP YPP PVSS PVSS sg13_lv_nmos w=12u l=0.13u ng=4

* HP half: NMOS gate chain
* NOR with strong pull-down and first inverter with strong pull-up speed the turn-off edge
XNOP_P1 NOP HPON VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XNOP_P2 XNP DPP NOP VDD sg13_lv_pmos w=3u l=0.13u ng=1
XNOP_N1 XNP HPON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNOP_N2 XNP DPP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIN1P_P YNP XNP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
XIN1P_N YNP XNP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* last stage on PVDD and PVSS
* 32u pull-down holds GNP low while the output slews against the power NMOS's Cgd
* 12u pull-up sets a turn-on edge of about 1 ns into 2 pF of gate
XIN2P_P GNP YNP PVDD PVDD sg13_lv_pmos w=12u l=0.13u ng=4
XIN2P_N GNP YNP PVSS PVSS sg13_lv_nmos w=32u l=0.13u ng=4

* HN half: gate sensing
* 3u/0.5u trips near VDD - |Vtp|, so the PMOS is off before the NMOS chain starts
XSPN_P SPN GPN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XSPN_N SPN GPN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 0.5u/2u trips near Vtn, so the NMOS is off before the PMOS chain starts
XSNN_P SNN GNN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSNN_N SNN GNN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* HN half: dead-time delay
* About 1 ns of RC sets most of the dead time, because rppd and MIM move less over the
* corners than gate delay. The longer resistor balances the PMOS-to-NMOS gap.
XRPN SPN DPN VSS rppd w=0.5u l=28u
XCPN DPN VSS cap_cmim w=8u l=8u
XRNN SNN DNN VSS rppd w=0.5u l=22u
XCNN DNN VSS cap_cmim w=8u l=8u

* HN half: PMOS gate chain
* NAND with strong pull-up and first inverter with strong pull-down speed the turn-off edge
XNAN_P1 XPN HNON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNAN_P2 XPN DNN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNAN_N1 XPN HNON NAN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNAN_N2 NAN DNN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP1N_P YPN XPN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XIP1N_N YPN XPN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
* last stage on PVDD and PVSS, so the power gates' charge stays off VDD and VSS
* 128u pull-up holds GPN within 0.2 V of PVDD while the output slews against the power PMOS's Cgd
* 12u pull-down sets a turn-on edge of about 1 ns into 6 pF of gate
XIP2N_P GPN YPN PVDD PVDD sg13_lv_pmos w=128u l=0.13u ng=16
XIP2N_N GPN YPN PVSS PVSS sg13_lv_nmos w=12u l=0.13u ng=4

* HN half: NMOS gate chain
* NOR with strong pull-down and first inverter with strong pull-up speed the turn-off edge
XNON_P1 NON HNON VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XNON_P2 XNN DPN NON VDD sg13_lv_pmos w=3u l=0.13u ng=1
XNON_N1 XNN HNON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNON_N2 XNN DPN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIN1N_P YNN XNN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
XIN1N_N YNN XNN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* last stage on PVDD and PVSS
* 32u pull-down holds GNN low while the output slews against the power NMOS's Cgd
* 12u pull-up sets a turn-on edge of about 1 ns into 2 pF of gate
XIN2N_P GNN YNN PVDD PVDD sg13_lv_pmos w=12u l=0.13u ng=4
XIN2N_N GNN YNN PVSS PVSS sg13_lv_nmos w=32u l=0.13u ng=4
.ends nov_buf
