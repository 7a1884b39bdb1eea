Full-scale stream
=================

``make fullscale`` holds the stream at +1 for 200 clocks and then at -1 for 200 clocks, on the whole
circuit (schematic). The run below was made at tt with the trim code at 54, before the target used a
trim of its own and before ota1's output common mode moved to a third of VDD. It was run once,
outside CI. The target now trims at the corner's process first, as loop_dc does.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - peak differential y1 after the first 20 clocks
     - 478 mV
   * - peak differential y2 after the first 20 clocks
     - 482 mV
   * - charge-corrected output, last 100 clocks of +1
     - +905.2 mV
   * - charge-corrected output, last 100 clocks of -1
     - -905.2 mV
   * - CPU time a clock
     - 10.8 s

The loop stayed stable through the step from +1 to -1 and settled to full scale on both sides. The
output is 0.58% above 0.9 V because code 54 is two codes above the trim at tt (code 52). The peaks of
y1 and y2 lie above the 0.3 V of normal operation (the behavioural study gave 0.45 V and 1.1 V for this
step), and both integrators recovered. Whether int2's output limited during the step was not examined.
The run used Gear integration without the pin capacitance that the loop benches later gained. The same run at
the model is open.

At ss_hot
---------

``make fullscale CORNER=ss_hot`` ran once, outside CI, on the schematic with the cells of commit
df75cdf (before int1_core was drawn), while up to seven other simulations shared the machine. The
trim ran first at the ss process, 27 C and 1.2 V, and gave code 3; the stream ran at 1.08 V and 85 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - peak differential y1 after the first 20 clocks
     - 473.7 mV
   * - peak differential y2 after the first 20 clocks
     - 703.9 mV
   * - charge-corrected output, last 100 clocks of +1
     - +905.6 mV
   * - charge-corrected output, last 100 clocks of -1
     - -905.6 mV
   * - CPU time a clock
     - 9.0 s

The loop stayed stable through the step and settled to full scale on both sides, 0.62% above 0.9 V,
which is RF's rise from 27 C to 85 C after the centred trim. y2 peaked 222 mV higher than at tt, and
whether int2's output limited during the step was not examined. The stream has not been run on the
extracted core.
