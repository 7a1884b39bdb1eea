First integrator swinging beyond the behavioural study
======================================================

The behavioural study of the loop predicted a differential y1 swing of about 0.17 V at -6 dBFS. The
transistor loop at tt swings y1 to about 0.3 V (``make sim``). The study modelled the RF current as
following the bridge at once, but each RF array is a distributed RC line with about 1 pF of switch
capacitance, which delays and smooths the feedback current, and the quantizer's preamplifier tracks
its input about 5 ns late.

This is not fixed. ota1 handles the swing (0.15 V a side about VCM). The loop model must carry the RF
line's delay, and the coefficients should be checked again on it.
