ota1 bandwidth lost to trim-switch capacitance
==============================================

At ss_hot the unity-gain bandwidth fell to 69 MHz. The 110 um bypass switches of three rf_array copies
loaded each summing node.

Fix: the cancel and common-mode copies face the summing nodes with their fixed ends, so their switches
sit away from the summing nodes. The bandwidth came back to about 100 MHz.

The cancel resistors' switches went back to the summing nodes when each cancel resistor became one
array of twice RF (design note on P/N mismatch in the loop model, attempt 2), because midway along
the cancel path they were barely on. They are 20 um wide there: at 55 um the extracted core read
61.4 MHz at ss_hot against the 60 MHz limit, and at 20 um it reads 63.3 MHz (CI run of 49730b9).
The resistors to VSS keep their switches at VSS.
