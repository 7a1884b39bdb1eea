Latch reset kick stored as hysteresis
=====================================

The latch reset arrived 0.5 ns before the auto-zero switches opened, so its kick was stored on the
offset capacitors and read as hysteresis.

Fix: the latch runs from STB rising until P2 rises, so it resets as auto-zero starts and its kick
settles before the early phase opens.
