* Supply decoupling
.subckt decap VDD VSS PVDD PVSS

* MIM banks, 1.5 fF/um2, each tiled from one square here
* The rsil in series damps each bank against the two pins' 2 nH, so a supply step settles
* within about one period of that resonance instead of ringing for tens of nanoseconds.
* MIM rather than NMOS gate: an NMOS bank's capacitance rose several times as the supply ramp
* passed its threshold, and loop runs under KLU then stopped with "timestep too small" there.

* 600 pF and 1.3 ohm on VDD, for clkgen, the comparators and the bridge's pre-drivers
XRCORE VDD TCORE VSS rsil w=12u l=1u
XCCORE TCORE VSS cap_cmim w=629u l=629u

* 1 nF and 0.8 ohm on PVDD, for the bridge's 28 mA hand-over and its gate drive
XRPOWER PVDD TPOWER PVSS rsil w=20u l=1u
XCPOWER TPOWER PVSS cap_cmim w=812u l=812u
.ends decap
