Dead time too short from gate delay alone
=========================================

Gate delay alone gave only 0.34 ns of dead time at tt.

Fix: an RC delay (rppd and a small MIM) after each gate-sensing inverter. It moves less over the
corners than gate delay, so the dead time is 1.42 ns at ff_cold and 3.0 ns at ss_cold.
