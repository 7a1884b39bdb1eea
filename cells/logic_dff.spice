* Static master-slave flip-flop
.subckt logic_dff D CK CKB Q VDD VSS

* master, transparent while CK is low
XTMN D CKB M VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTMP D CK M VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XIMN MB M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XIMP MB M VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* master keeper, holds M while CK is high
* weak devices so the input gate always overrides it
XKMN1 M MB KMN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKMN2 KMN CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKMP1 M MB KMP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XKMP2 KMP CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, transparent while CK is high
XTSN MB CK S VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTSP MB CKB S VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XISN Q S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XISP Q S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* slave keeper, holds S while CK is low
XKSN1 S Q KSN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKSN2 KSN CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XKSP1 S Q KSP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XKSP2 KSP CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends logic_dff
