* pixel: ring, column source and electrode plate
.subckt pixel en sel vp vn electrode col tap ibias vdd vss
Xring en sel vp vn electrode ring_out tap vdd vss ring
Xcolsrc col ring_out ibias vdd vss colsrc
.ends pixel

* pixel_wires: the plate's wire load, instantiated beside each pixel
* The drawn pixel holds kit devices only, so the plate's capacitance lives here for the
* schematic simulations.
.subckt pixel_wires electrode vss
* plate with its guard and what lies under it, 18 fF
* The budget for a 40 um TopMetal2 plate with a grounded guard and only low metal under it.
* Over bare substrate the plate alone is 11.4 fF (1544 um2 at 3.23 aF/um2 and 206 um of edge
* at 31.2 aF/um, the kit's Magic extraction rules), and the first drawn pixel extracted at
* 17.2 fF to the supplies, so the schematic carries the whole budget.
cw_electrode electrode vss 18f
.ends pixel_wires
