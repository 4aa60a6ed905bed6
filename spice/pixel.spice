* pixel: ring, column source and electrode plate
.subckt pixel en sel vp vn electrode col tap ibias vdd vss
Xring en sel vp vn electrode ring_out tap vdd vss ring
Xcolsrc col ring_out ibias vdd vss colsrc
.ends pixel
