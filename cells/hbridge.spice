* H-bridge power stage
.subckt hbridge GPP GNP GPN GNN HP HN PVDD PVSS

* HP half-bridge
* PMOS 0.82 ohm and NMOS 0.63 ohm at ss, 1.08 V, 85 C (1.45 ohm path against 2 ohm), 10 um fingers
XMPP HP GPP PVDD PVDD sg13_lv_pmos w=3840u l=0.13u ng=384
XMNP HP GNP PVSS PVSS sg13_lv_nmos w=1320u l=0.13u ng=132

* HN half-bridge
XMPN HN GPN PVDD PVDD sg13_lv_pmos w=3840u l=0.13u ng=384
XMNN HN GNN PVSS PVSS sg13_lv_nmos w=1320u l=0.13u ng=132
.ends hbridge
