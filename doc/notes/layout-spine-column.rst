Tracks of both stacks crossing in the spine column
==================================================

In an earlier drawing of int1_core by the same script, the Metal3 tracks of the left stack (ota1,
CI1, CS1 and the core switches) and of the right stack (the RF arrays and their switches) met in the
column of Metal4 spines between them, where channels of both stacks lay at the same height, and DRC
found Metal3 spacing errors there.

Fix: the right stack starts at the height of the rhigh row, so its channel lies beside a row of the
left stack and clear of every left channel.
