* demure-bridge top
.subckt demure_bridge VDD VSS PVDD PVSS CLK VREF IBIAS D1 D0 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ TEN TS1 TS0 HP HN Q1 Q0

* bias and clocks
XBIAS IBIAS IB1 IB2 IB3 VCM VDD VSS bias
XCLOCK CLK P1 P1B P1E P1EB P2 P2B P2E P2EB STB STBB VDD VSS clkgen

* loop filter
* the core's loop-break ports close here: CI1 to its outputs, the CMFB amplifier to ota1's first stage
XINT1 HP HN HPON HNON DPOS DNEG P1 P1B P1E P1EB P2 P2B P2E P2EB RST TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ Y1P Y1N VREF IB1 VCM VDD VSS Y1P Y1N CM1 CM1 int1
XINT2 Y1P Y1N P1 P1B P1E P1EB P2 P2B P2E P2EB RST Y2P Y2N IB2 VCM VDD VSS int2
XQUANT Y1P Y1N Y2P Y2N P1 P1B P2 P2B P2E P2EB STB STBB VREF QP QN IB3 VCM VDD VSS quant3

* state logic and bridge
XLOGIC CLK D1 D0 TEN TS1 TS0 QP QN HOLD DPOS DNEG HPON HNON Q1 Q0 TENS VDD VSS state_logic
XNOV HPON HNON GPP GNP GPN GNN VDD VSS PVDD PVSS nov_buf
XBRIDGE GPP GNP GPN GNN HP HN PVDD PVSS hbridge

* supply decoupling
XDECAP VDD VSS PVDD PVSS decap

* power-on and missing-clock hold, integrator reset
XGUARD CLK TENS HOLD RST VDD VSS guard

* estimated wire loads, the bridge's nodes over its own substrate taps on PVSS
XW1 P1 VSS cparasitic c=40f
XW2 P1B VSS cparasitic c=40f
XW3 P1E VSS cparasitic c=40f
XW4 P1EB VSS cparasitic c=40f
XW5 P2 VSS cparasitic c=40f
XW6 P2B VSS cparasitic c=40f
XW7 P2E VSS cparasitic c=40f
XW8 P2EB VSS cparasitic c=40f
XW9 STB VSS cparasitic c=25f
XW10 STBB VSS cparasitic c=25f
XW11 Y1P VSS cparasitic c=50f
XW12 Y1N VSS cparasitic c=50f
XW13 Y2P VSS cparasitic c=50f
XW14 Y2N VSS cparasitic c=50f
XW15 QP VSS cparasitic c=20f
XW16 QN VSS cparasitic c=20f
XW17 DPOS VSS cparasitic c=30f
XW18 DNEG VSS cparasitic c=30f
XW19 HPON VSS cparasitic c=20f
XW20 HNON VSS cparasitic c=20f
XW21 GPP PVSS cparasitic c=60f
XW22 GNP PVSS cparasitic c=60f
XW23 GPN PVSS cparasitic c=60f
XW24 GNN PVSS cparasitic c=60f
XW25 HP PVSS cparasitic c=300f
XW26 HN PVSS cparasitic c=300f
XW27 VCM VSS cparasitic c=50f
XW28 VREF VSS cparasitic c=100f
XW29 CLK VSS cparasitic c=30f
.ends demure_bridge
