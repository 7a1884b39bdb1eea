ota1 gain at the loop's output swing
====================================

ota1_ac first held the summing nodes at VDD/4 and y1 at zero. The running loop holds the summing
nodes at (VDD/2 + VREF/2)/3, 0.33 V to 0.37 V, and y1 swings about 0.15 V a side at -6 dBFS and
0.24 V a side at the full-scale step. The bench now lifts the summing nodes to that level through
RF, with the bridge outputs at a common level of 2 x vsum - VDD/2 behind their on-resistance, and
a slow servo on HP against HN holds y1 at 0, +-150 mV and +-250 mV a side. It prints the worst gain,
bandwidth and margin over both held phases and the five offsets.

Cause
-----

At the loop's level the landed ota1 read 62.9 dB at tt with y1 at zero, but 49.2 dB at tt and
46.9 dB at ss_hot with y1 at 250 mV a side (``make bench BENCH=ota1_ac``, schematic). The feedforward
PMOS pair has its gates on the summing nodes, so its drain leaves saturation once an output rises
about |Vtp| above them, whatever the pair's size (0.68 V at ss_hot). With the outputs at VDD/2, a
0.25 V swing put the high side at 0.79 V, where the pair's Vds was 69 mV against a Vdsat of 180 mV.
Stage 2's NMOS sets the lower limit near 0.2 V.

Fix
---

A 370 kohm rhigh (XRSU) from the CMFB sense node to VDD moves the outputs to a third of VDD while the
sense node still sits at VCM, which centres the swing between the two limits. Values were compared
at 0.30, 0.33 and 0.35 of VDD. The lowest favoured ff at 85 C and 1.32 V, the highest ss_hot, and a
third of VDD was kept. y1's common mode moves from VDD/2 to about 0.36 V to 0.44 V over the corners, which
int2 samples through CS2 and the quantizer through its input capacitors.

With this and the larger devices against offset (design note on ota1's offset), ota1_ac reads, on the
schematic, the worst over the ten cases (``make bench BENCH=ota1_ac`` at each corner):

.. list-table::
   :header-rows: 1

   * - Conditions
     - gain_db
     - ugb_mhz
     - pm_deg
     - cm_pm_deg
   * - tt
     - 59.3
     - 95.0
     - 70.4
     - 66.2
   * - ss_hot
     - 53.3
     - 72.1
     - 75.5
     - 77.3
   * - ss_cold
     - 61.6
     - 90.4
     - 71.8
     - 61.7
   * - ff_cold
     - 61.5
     - 113.6
     - 65.5
     - 67.3
   * - ff, 1.32 V, 85 C, bcs passives
     - 51.9
     - 88.1
     - 70.6
     - 83.1
   * - tt, 1.32 V, 85 C
     - 55.4
     - 87.1
     - 72.2
     - 76.4

The worst gain comes from the cases with y1 at 250 mV a side under every condition. The last two rows are recorded runs outside the locked corners::

   signoff sim signoff/demure_bridge.toml ota1_ac --corner ff_cold,tt --at vdd=1.32 --at temp=85

At ff, 1.32 V and 85 C with y1 at 250 mV a side, stage 2's NMOS on the low side is the nearer
limit, and that case keeps 1.9 dB above the 50 dB row.

The CMFB loop gain at DC falls with the swing: from 9 to 11 dB with y1 at zero to 0.3 dB at
ss_hot and 0.4 dB at ff, 1.32 V and 85 C with y1 at 250 mV a side. ``cm_pm_deg`` reads the margin only
where that loop gain crosses 1, so it does not show this. The output common mode is then held
loosely during the full-scale step alone.
