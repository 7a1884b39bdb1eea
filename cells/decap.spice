* Supply decoupling
.subckt decap VDD VSS PVDD PVSS

* NMOS gate in inversion, 12.7 fF/um2, in 10 um square fingers
* The rsil in series damps each bank against the two pins' 2 nH, so a supply step settles
* within about one period of that resonance instead of ringing for tens of nanoseconds.

* 600 pF and 1.3 ohm on VDD, for clkgen, the comparators and the bridge's pre-drivers
XRCORE VDD GCORE VSS rsil w=12u l=1u
XMCORE VSS GCORE VSS VSS sg13_lv_nmos w=4740u l=10u ng=474

* 1 nF and 0.8 ohm on PVDD, for the bridge's 28 mA hand-over and its gate drive
XRPOWER PVDD GPOWER PVSS rsil w=20u l=1u
XMPOWER PVSS GPOWER PVSS PVSS sg13_lv_nmos w=7900u l=10u ng=790
.ends decap
