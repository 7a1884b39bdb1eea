* Offset-storing comparator
.subckt cmp XP XN P2E L Q VBN VDD VSS

* preamplifier, 10 uA tail mirrored 1:1 from the bias diode
* Wide devices in weak inversion leave the tail about 0.13 V at ss_cold. L = 1 um sets
* the gain near 20, which the input pair's own gds limits.
XMT T VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=4
XM1 DN XP T VSS sg13_lv_nmos w=4u l=1u ng=2
XM2 DP XN T VSS sg13_lv_nmos w=4u l=1u ng=2

* loads, gates held on G1 and G2 between auto-zero phases
XML1 DN G1 VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XML2 DP G2 VDD VDD sg13_lv_pmos w=4u l=1u ng=2

* load gates coupled to both drains, 10 fF each
* G1 and G2 follow the drains' common mode and not their difference, so the held gates
* keep the common mode without a bias line or resistors.
XCG1N G1 DN cap_cmim w=2.5u l=2.5u
XCG1P G1 DP cap_cmim w=2.5u l=2.5u
XCG2N G2 DN cap_cmim w=2.5u l=2.5u
XCG2P G2 DP cap_cmim w=2.5u l=2.5u

* auto-zero in P2, every gate to its own drain
* Both halves settle as plain diodes without ringing, and the load mismatch is stored on
* G1 and G2 along with the input offset on XP and XN. NMOS switches because the nodes sit
* near 0.52 V at ss_cold. P2E opens them before the plates move.
XMA1 XP P2E DN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMA2 XN P2E DP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG1 G1 P2E DN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMG2 G2 P2E DP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* StrongARM latch, the side with the higher gate falls
* Its offset divides by the preamplifier gain alone, so the pairs are sized for matching.
XMS S L VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMI1 SA DP S VSS sg13_lv_nmos w=4u l=0.3u ng=2
XMI2 SB DN S VSS sg13_lv_nmos w=4u l=0.3u ng=2
XMC1 OA OB SA VSS sg13_lv_nmos w=2u l=0.18u ng=2
XMC2 OB OA SB VSS sg13_lv_nmos w=2u l=0.18u ng=2
XMP1 OA OB VDD VDD sg13_lv_pmos w=2u l=0.18u ng=2
XMP2 OB OA VDD VDD sg13_lv_pmos w=2u l=0.18u ng=2
XMR1 OA L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR2 OB L VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* SR latch, set by OA falling
* The latch outputs drive the lower NMOS, whose channel stays at VSS in either state,
* so the previous decision adds no load to either side.
XSR1 Q QB OA VDD VSS sg13g2_nand2_1
XSR2 QB Q OB VDD VSS sg13g2_nand2_1
.ends cmp
