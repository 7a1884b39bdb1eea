Overstress of the bridge devices in the dead time
=================================================

During every dead time the receiver's current drives the output a diode drop past a rail. The off
switch then sees the supply plus that drop as Vds, and about as much as Vgd, against the 1.65 V that
the kit's process specification rates for V_GS (the model header gives 1.5 V for Vds). bridge_nov
prints the peak |Vds|, |Vgd| and |Vgs| of each power device (the NMOS taken against PVSS), the peak
of each power gate against the chip's VDD and VSS nodes, and each one's longest time above 1.65 V
within one clock. ``vds_peak_v``, ``vgd_peak_v`` and ``over_ns_per_clock`` are the worst of these.

The cancel network's NOR took HP and HN on its gates, so it saw the same overshoot. It now takes the
bridge requests HPON and HNON, which stay inside the rails. CX then leads the bridge by the drivers'
delay on both edges, so the charge that it carries in a clock is unchanged.

Cause
-----

The dead-time row asks for at least 1 ns between the gates' threshold crossings. Once the leaving
switch is off, the receiver's current carries the output past the far rail, and until the entering
gate crosses its threshold the off switch's channel, conducting in reverse with its gate at the
rail, carries the 28 mA. The peaks put the output 0.52 V (ff_cold) to 0.67 V (ss_cold) past the
rail. A turn-on that starts as the output passes the rail cannot help, because the entering switch
may not cross its threshold before the 1 ns is over.

Attempts
--------

Every attempt ran ``bridge_nov`` at the four locked corners on a copy of the schematic
(``signoff sim signoff/demure_bridge.toml bridge_nov --corner tt,ss_hot,ss_cold,ff_cold``).

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - dead_ns
     - shoot_ua
     - vds_peak_v
     - vgd_peak_v
     - over_ns_per_clock
   * - as built
     - tt / ss_hot / ss_cold / ff_cold
     - 1.98 / 2.87 / 3.03 / 1.42
     - 0.7 / 0.6 / 0.0 / 3.3
     - 1.77 / 1.70 / 1.75 / 1.84
     - 1.74 / 1.64 / 1.69 / 1.80
     - 2.18 / 0.07 / 0.11 / 1.54
   * - 1: power devices twice as wide
     - tt / ss_hot / ss_cold / ff_cold
     - 2.16 / 3.31 / 3.51 / 1.48
     - 1.6 / 1.2 / 0.0 / 7.3
     - 1.74 / 1.66 / 1.71 / 1.79
     - 1.70 / 1.60 / 1.65 / 1.76
     - 2.17 / 0.05 / 0.12 / 1.64
   * - 2: dead-time resistors about 0.7 times as long
     - tt / ss_hot / ss_cold / ff_cold
     - 1.61 / 2.40 / 2.53 / 1.12
     - 0.7 / 0.6 / 0.0 / 3.3
     - 1.77 / 1.70 / 1.75 / 1.84
     - 1.74 / 1.64 / 1.69 / 1.80
     - 1.91 / 0.07 / 0.11 / 1.31
   * - 3: off gates held 0.15 V inside the rails by ideal sources
     - tt / ss_hot / ss_cold / ff_cold
     - 1.89 / 2.99 / 3.24 / 1.33
     - 79 / 43 / 1.7 / 373
     - 1.68 / 1.60 / 1.65 / 1.72
     - 1.47 / 1.34 / 1.37 / 1.54
     - 0.04 / 0 / 0 / 1.42

Wider switches (attempt 1) lower the reverse channel's overdrive but not its threshold, and take
0.05 V off the peak for twice the area and gate charge. A shorter dead time (attempt 2) shortens the
time above the rating and leaves the peak where it was, while ff_cold keeps only 0.12 ns above the
dead-time row. Holding each off gate near its threshold (attempt 3) makes the off channel a clamp of
lower drop, but it leaks through both switches and fails the shoot-through row at ff_cold by almost
four times, and the peak there stays at 1.72 V even with ideal rails.

Result
------

None of the attempts is kept. The overstress stays open in ``signoff/pending`` with the figures of
the design as built, for the datasheet and a reliability review.

With the supply pins (design note on supply pins and on-chip decoupling), the CI run of commit
0e9eefd read a peak Vds of 1.74 to 1.85 V and a peak Vgd of 1.69 to 1.85 V over the corners, up to
2.8 ns a clock above 1.65 V (at ss_cold).
