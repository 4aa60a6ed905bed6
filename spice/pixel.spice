* pixel: ring, column source and electrode plate
.subckt pixel en sel vp vn electrode col tap ibias vdd vss
Xring en sel vp vn electrode ring_out tap vdd vss ring
Xcolsrc col ring_out ibias vdd vss colsrc
.ends pixel

* pixel_wires: the plate's wire load, instantiated beside each pixel
* The drawn pixel holds kit devices only, so the plate's capacitance lives here for the
* schematic simulations.
.subckt pixel_wires electrode vss
* plate with its guard and what lies under it, 23 fF
* The drawn pixel's extraction gives the electrode 23.3 fF of wiring: 13.3 fF to vss (substrate
* and guard), 2.9 fF to vdd and the rest to ring wiring. Over bare substrate the plate alone would
* be 11.4 fF, and the budget with the guard is 18 fF.
cw_electrode electrode vss 23f
.ends pixel_wires
