Quantizer threshold 4 mV off
============================

The threshold capacitor came out 8% too large, because cap_cmim's edge term of 40 aF/um is large on
a small capacitor, and the threshold moved by 4 mV.

Fix: the threshold capacitor is sized with its edge term included.
