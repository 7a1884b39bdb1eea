ota1 on the extracted core
==========================

The CI run of commit bd6cecb simulated ``ota1_ac`` on the extracted int1_core (capacitance only,
reduced as in the design note on the extracted core's simulation time) at the four locked corners.
Against the schematic, the unity-gain frequency fell by 5 to 7 MHz (72.2 to 66.7 MHz at ss_hot) and
the common-mode margin by 3.5 to 6.4 degrees (61.7 to 55.3 degrees at ss_cold); the gain did not
move and the phase margin rose by up to 1.4 degrees. The extraction loads the outputs with 159 and
184 fF, the summing nodes with 301 and 281 fF, the CMFB sense node with 58 fF, and CMO and CMD with
39 and 38 fF. No figure moved by more than its margin to its limit, so nothing was changed for it.
