* pixel: ring, column source and electrode plate
.subckt pixel en sel vp vn electrode col tap ibias vdd vss
Xring en sel vp vn electrode ring_out tap vdd vss ring
Xcolsrc col ring_out ibias vdd vss colsrc

* plate to substrate, 11.4 fF
* A 40 um TopMetal2 square less a 2.8 x 20 um slit is 1544 um2 at 3.23 aF/um2, plus
* 206 um of edge at 31.2 aF/um (TopMetal2 to substrate in the PDK's Magic extraction
* rules). Metal under the plate will add to this until the drawn pixel is extracted.
cw_electrode electrode vss 11.4f
.ends pixel
