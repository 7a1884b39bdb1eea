Block benches at the crossings of the ranges
============================================

The four locked corners pair slow transistors with slow passives and fast transistors with fast
passives (tt, ss_hot, ss_cold and ff_cold). The specification also asks for each block's shortest
bench to be run once, outside CI, at the crossings that its ranges allow: slow and cold, fast and hot
at low supply, and passives against transistors. These are the four crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Passives (res, cap, hbt)
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 0 C
     - wcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs

Every crossing keeps the locked corners' parameters (VREF at 0.9 V, trim at 1.2 V and 27 C). The
corners are defined in ``benches/crossings.toml``, which includes the sign-off configuration and adds
only these corners. CI runs only the configurations under ``signoff/``, so it never runs them.

Running the crossings
---------------------

You run them with::

   make crossings

The target calls ``signoff sim benches/crossings.toml BENCH --corner ff_hot_low,ss_cold_high,ff_wcs,ss_bcs``
for each bench, three runs at a time, and writes each bench's runs and table to
``build/crossings/BENCH``. It runs every bench even when one fails, and fails at the end if any did.
cmp_offset runs 5 fixed-seed mismatch samples a corner (``--samples 5``), where its locked row uses
40. The target took 6 minutes 28 seconds on this machine before ota1_ac joined it, which adds about a minute.

Results
-------

Every figure below comes from the schematic (transistor level, with junction areas and estimated wire
loads), from ``make crossings`` with the cells of this note's commit, which holds the change to ota2
described below. The bridge_nov rows were run again after bridge_nov gained its stress figures. No
run stopped or reported an ngspice error. Where a bench has a locked row, the figure is judged
against the specification's limit. Otherwise it is judged against the bench's own purpose, with tt as
the reference. Figures at the locked corners come from ``signoff sim`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Met
   * - ota2_ac
     - ff_hot_low
     - pm_deg 92.02, cm_pm_deg 97.87
     - yes (at least 55 and 45 degrees)
   * - ota2_ac
     - ss_cold_high
     - pm_deg 91.90, cm_pm_deg 96.50
     - yes
   * - ota2_ac
     - ff_wcs
     - pm_deg 91.88, cm_pm_deg 94.22
     - yes
   * - ota2_ac
     - ss_bcs
     - pm_deg 92.88, cm_pm_deg 100.36
     - yes
   * - int2_step
     - ff_hot_low
     - y2_step_mv 4.904, y2_cm_mv 570.1
     - yes (4.949 mV at tt)
   * - int2_step
     - ss_cold_high
     - y2_step_mv 4.958, y2_cm_mv 699.5
     - yes
   * - int2_step
     - ff_wcs
     - y2_step_mv 4.958, y2_cm_mv 702.3
     - yes
   * - int2_step
     - ss_bcs
     - y2_step_mv 4.929, y2_cm_mv 565.1
     - yes
   * - cmp_offset, 5 samples
     - ff_hot_low
     - offset_mv 1 to 3, delay_ns 0.49 to 0.53
     - yes (at most 15 mV)
   * - cmp_offset, 5 samples
     - ss_cold_high
     - offset_mv 1, delay_ns 0.52 to 0.55
     - yes
   * - cmp_offset, 5 samples
     - ff_wcs
     - offset_mv 1 to 3, delay_ns 0.34 to 0.36
     - yes
   * - cmp_offset, 5 samples
     - ss_bcs
     - offset_mv 1 to 3, delay_ns 0.97 to 1.00
     - yes
   * - bridge_ron
     - ff_hot_low
     - path_ohm 1.088
     - yes (at most 2 ohm)
   * - bridge_ron
     - ss_cold_high
     - path_ohm 0.926
     - yes
   * - bridge_ron
     - ff_wcs
     - path_ohm 0.772
     - yes
   * - bridge_ron
     - ss_bcs
     - path_ohm 1.394
     - yes
   * - bridge_nov
     - ff_hot_low
     - dead_ns 1.685, shoot_ua 36.8, delay_ns 2.65, vds_peak_v 1.559, vgd_peak_v 1.510,
       over_ns_per_clock 0
     - yes (at least 1 ns, at most 100 uA), within 1.65 V
   * - bridge_nov
     - ss_cold_high
     - dead_ns 2.242, shoot_ua 0.014, delay_ns 3.08, vds_peak_v 1.968, vgd_peak_v 1.948,
       over_ns_per_clock 2.51
     - rows met, above 1.65 V
   * - bridge_nov
     - ff_wcs
     - dead_ns 1.846, shoot_ua 3.27, delay_ns 2.39, vds_peak_v 1.835, vgd_peak_v 1.798,
       over_ns_per_clock 1.91
     - rows met, above 1.65 V
   * - bridge_nov
     - ss_bcs
     - dead_ns 2.347, shoot_ua 0.56, delay_ns 4.05, vds_peak_v 1.703, vgd_peak_v 1.643,
       over_ns_per_clock 0.07
     - rows met, above 1.65 V
   * - clkgen_timing
     - ff_hot_low
     - gap12_ns 0.794, gap21_ns 0.794, stb_ns 0.315
     - yes (0.744 ns gaps at tt)
   * - clkgen_timing
     - ss_cold_high
     - gap12_ns 0.699, gap21_ns 0.699, stb_ns 0.412
     - yes
   * - clkgen_timing
     - ff_wcs
     - gap12_ns 0.505, gap21_ns 0.505, stb_ns 0.304
     - yes
   * - clkgen_timing
     - ss_bcs
     - gap12_ns 1.194, gap21_ns 1.194, stb_ns 0.506
     - yes
   * - state_logic_check
     - every crossing
     - all 13 sampled levels at the expected rail
     - yes
   * - guard_check
     - ff_hot_low
     - release 1.563 us, stop_hold 4.148 us, restart 9.376 us, ten_rel 11.501 us, sense_run 0.379 V
     - yes (released on the third CLK edge)
   * - guard_check
     - ss_cold_high
     - release 1.407 us, stop_hold 4.470 us, restart 9.220 us, ten_rel 11.501 us, sense_run 0.219 V
     - yes
   * - guard_check
     - ff_wcs
     - release 1.407 us, stop_hold 4.473 us, restart 9.219 us, ten_rel 11.501 us, sense_run 0.219 V
     - yes
   * - guard_check
     - ss_bcs
     - release 1.564 us, stop_hold 4.146 us, restart 9.376 us, ten_rel 11.501 us, sense_run 0.380 V
     - yes (released on the third CLK edge)
   * - bridge_power
     - ff_hot_low
     - drive_mw 0.0377, output_mw 0.0304
     - no row (0.0441 and 0.0156 mW at tt)
   * - bridge_power
     - ss_cold_high
     - drive_mw 0.0516, output_mw 0.0193
     - no row
   * - bridge_power
     - ff_wcs
     - drive_mw 0.0576, output_mw 0.0184
     - no row
   * - bridge_power
     - ss_bcs
     - drive_mw 0.0335, output_mw 0.0133
     - no row

The clock phases never overlap at a crossing. The gaps are read at 0.6 V, and the smallest (0.505 ns
at ff_wcs) equals that of ff_cold, because clkgen holds no passive that changes with the corner.
state_logic_check decodes +1, -1 and the unused code 10 (as 0) from D, passes the quantizer's +1 and
-1 to HPON, HNON, Q1 and Q0, and forces -1 under TEN. The guard holds HOLD high while CLK is stopped
from 4 us to 9 us and releases it with the clock at every crossing. cmp_offset's ramp moves u by 2 mV
a clock, which sets the resolution of its offsets.

These figures meet every row, but they differ from the locked corners:

- The peak off-switch Vds is 1.968 V at ss_cold_high, above the 1.70 to 1.84 V of the locked corners
  (design note on overstress of the bridge devices). The kit's process specification
  rates V_GS of the lv devices at 1.65 V (lv NMOS and PMOS sections) and gives no transient allowance,
  so a Vds above 1.65 V is counted as overstress. The Vds stays above 1.65 V for up to 2.5 ns at each
  state change (18 ns in the 1.12 us run with +28 mA preset). At ff_wcs the figures are 1.835 V and
  1.9 ns, and at ss_bcs 1.703 V and 0.07 ns. No row holds this figure, and the item stays open.
- The shoot-through at ff_hot_low is 36.8 uA against 3.3 uA at ff_cold. In state 0 of the zero-current
  run (300 to 340 ns) each off PMOS switch conducts 10.2 uA, against 0.39 uA at ff_wcs.
  bridge_power's output figure is also about twice that of the other crossings.
- At 1.08 V and 85 C with bcs passives (ff_hot_low and ss_bcs) the guard releases on the third CLK
  edge instead of the second, and SENSE reaches 0.39 V while CLK runs (sense_run also reads 0.40 V at
  ff_cold). The guard's cell gave 0.3 V and now gives the range that these runs read. CLKOK stayed
  at VDD throughout, read by a copy of the guard_check deck that measures the extremes of SENSE and CLKOK from 2 us to 3.99 us.
- The dead time at ss_bcs is 2.35 ns against 2.87 ns at ss_hot, because the RC delay of the
  non-overlap buffer follows its passives.

ota1 at the crossings
---------------------

``ota1_ac`` was run at the crossings with the same command on the ota1 of this note's commit, which
biases the summing nodes at the loop's level and holds y1 at 0, +-150 and +-250 mV a side (design
note on ota1's output swing).

.. list-table::
   :header-rows: 1

   * - Corner
     - Figures
     - Met
   * - ff_hot_low
     - no figure: with y1 at +-250 mV a side the gain is 47.5 dB and the CMFB loop gain stays below 1
       (0.75) at every frequency; with y1 at 0 and +-150 mV a side the worst is 54.7 dB, 87.9 MHz,
       72.7 degrees and a CMFB margin of 85.4 degrees
     - no, listed
   * - ss_cold_high
     - gain_db 63.7, ugb_mhz 101.6, pm_deg 70.0, cm_pm_deg 61.6
     - yes
   * - ff_wcs
     - gain_db 65.0, ugb_mhz 109.4, pm_deg 66.7, cm_pm_deg 61.1
     - yes
   * - ss_bcs
     - gain_db 49.9 (y1 at +-250 mV a side), ugb_mhz 74.8, pm_deg 75.5, cm_pm_deg 88.3
     - no, listed

At 1.08 V and 85 C with bcs passives the window between the two saturation limits of ota1's output
is narrower than 0.5 V. At ff_hot_low with y1 at 250 mV a side, the feedforward PMOS on the high side
held 159 mV of Vds against a Vdsat of 182 mV, and stage 2's NMOS on the low side 126 mV against
212 mV (operating point of the same case with the input pair at 120 um, whose output stage is the
same). Both sides then lose gain, and the CMFB loop gain falls with it. The cases at 0 and +-150 mV, which cover the loop at -6 dBFS, meet every row at both
crossings. The +-250 mV case stands for the full-scale step and stays listed in
``signoff/pending``, because a wider window needs a common-mode target that does not follow VDD and
a new reference for it.

The CMFB loop gain at DC falls with the swing, from 8 to 11 dB at y1 = 0 to -2.5 dB at ff_hot_low and
1.3 dB at ss_bcs with y1 at 250 mV a side (0.3 dB at the locked ss_hot).

Full-scale stream at ss_hot
---------------------------

int1_match and the whole-loop benches (loop_dc, power, wave and method_check) were not run at the
crossings. The full-scale stream at ss_hot, the corner with the least ota1 gain and the largest trim,
was started with ``make fullscale CORNER=ss_hot`` on the schematic, with the cells of commit 8462465. Its trim runs
finished (code 3), but the 400-clock stream did not finish within the bench's 90 minutes while
other loop runs shared the machine, and signoff stopped it with no result. The bench now allows 180
minutes. A later run on the schematic with the cells of commit df75cdf finished; its figures are in the
design note on the full-scale stream.

ota2's input pair at ff_hot_low
-------------------------------

Before the change, ota2's input PMOS pair (XM1 and XM2) had its wells tied to the common source
(TAIL). At ff_hot_low the pair then worked in triode, and the OTA lost most of its gain. The
differential loop gain of ota2_ac at 1 kHz fell to 12.5 dB, and int2_step read 4.610 mV a clock
against 4.943 mV at tt, a 6.7% short step. The phase margins stayed within their rows.

The operating point below was read by a copy of the ota2_ac deck that prints the devices of copy A
(P1 held) after its common-mode search.

.. list-table::
   :header-rows: 1

   * - ff_hot_low
     - Wells on TAIL
     - Wells on VDD
   * - V(TAIL)
     - 0.391 V
     - 0.474 V
   * - V(F1)
     - 0.317 V
     - 0.317 V
   * - abs(Vds) of XM1
     - 0.074 V
     - 0.157 V
   * - Vdsat of XM1
     - 0.175 V
     - 0.169 V
   * - abs(Vth) of XM1
     - 0.283 V
     - 0.375 V
   * - gm/gds of XM1
     - 1.3
     - 12.8

With the wells on TAIL the pair has no body effect. Its threshold is low at ff and 85 C, so TAIL sits
only 0.07 V above the folding nodes, which the cascode bias holds at 0.32 V. With the wells on VDD
the body effect raises the pair's threshold by 0.09 V and lifts TAIL by 0.08 V.

Fix: the wells of XM1 and XM2 are tied to VDD.

The figures below come from the schematic. The figures before the fix are from ``signoff sim`` on
commit 70722eb, and those after it from ``make crossings`` and ``signoff sim`` at the locked corners
with the ota2 of this note's commit. The loop gain at 1 kHz is read from the P1 sweep that ota2_ac writes
(``ota2_dm_p1.txt``), and pm_deg is the smaller margin of the P1 and P2 sweeps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 1 kHz (P1), before / after
     - pm_deg, before / after
     - cm_pm_deg, before / after
     - int2 y2_step_mv, before / after
   * - ff_hot_low
     - 12.5 / 27.6 dB
     - 94.37 / 92.02
     - 93.32 / 97.87
     - 4.610 / 4.904
   * - ss_cold_high
     - 46.9 / 47.4 dB
     - 91.90 / 91.90
     - 96.78 / 96.50
     - 4.955 / 4.958
   * - ff_wcs
     - 44.5 / 46.6 dB
     - 91.89 / 91.88
     - 94.09 / 94.22
     - 4.952 / 4.958
   * - ss_bcs
     - 41.1 / 43.6 dB
     - 92.81 / 92.88
     - 100.29 / 100.36
     - 4.911 / 4.929
   * - tt
     - 44.4 / 45.8 dB
     - 92.31 / 92.32
     - 96.63 / 96.54
     - 4.943 / 4.949
   * - ss_hot
     - 41.1 / 43.6 dB
     - 93.56 / 93.64
     - 102.29 / 102.37
     - 4.909 / 4.925
   * - ss_cold
     - 46.0 / 46.4 dB
     - 92.72 / 92.73
     - 92.59 / 92.27
     - 4.904 / 4.907
   * - ff_cold
     - 44.5 / 46.6 dB
     - 91.25 / 91.24
     - 92.34 / 92.49
     - 4.954 / 4.961

Both locked rows still hold at the locked corners, and the loop gain rises at every corner. The int2
step at ff_hot_low is now 0.9% below tt, inside the 4.907 to 4.961 mV of the locked corners. Note
that the loop gain at ff_hot_low is still 16 dB below ss_hot, and the pair's Vds (0.157 V) is still
just under its Vdsat (0.169 V). No row holds this loop gain, and the case is not a CI corner.
