ota1 common-mode loop peaking at ss_cold
========================================

The common-mode loop peaked by 20 dB near 8 MHz at ss_cold. A positive local loop runs from CI1 to the
summing nodes' common mode, the first stage's tail and back through the second stage.

Fix: 200 fF capacitors crossed from the inputs to the first stage's outputs. cm_pm_deg now reads 61 to
72 degrees.
