Vias lost on resistor heads of int1_core
========================================

An earlier extraction of int1_core, drawn by the same script with 2 um rppd pieces, left three rppd
heads unconnected, although every via stack was painted. The piece pitch of the RF arrays (14 switch
slots over 32 pieces, 5.8275 um) put those heads off the 5 nm grid, and Magic rounded the via box to
195 nm, below the 200 nm from which it cuts a via, so no cut reached the GDS.

Fix: every piece is placed on a 10 nm grid, and the script hands Magic its coordinates in internal
units of 5 nm instead of microns.
