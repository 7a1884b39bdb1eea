ota1 bandwidth lost to trim-switch capacitance
==============================================

At ss_hot the unity-gain bandwidth fell to 69 MHz. The 110 um bypass switches of three rf_array copies
loaded each summing node.

Fix: the cancel and common-mode copies face the summing nodes with their fixed ends, so their switches
sit away from the summing nodes. The bandwidth came back to about 100 MHz.
