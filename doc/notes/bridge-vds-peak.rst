Off-switch drain-source voltage above the rating
================================================

During the dead time the receiver's current drives the output a diode drop past the rail. bridge_nov
reads a peak off-switch Vds of 1.70 to 1.84 V at the four corners, above the 1.5 V in the kit's model
header. The excess comes from the body diode and hardly moves with the dead time.

This is not fixed. It stands as an open item for the datasheet and a reliability review.
