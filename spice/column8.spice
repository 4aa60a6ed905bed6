* column8: the eight-row column's levels, one row (bias network and pixel) and the column (TIA and bleed)
* ngspice takes at most 100 ports a subcircuit, so the column's 126 pins stay at the netlist that
* places its eight rows and its column.

.subckt column8_row vref ibias en sel electrode mix0 mix1 mix2 mix3 mix4
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 col tap vdd vss
xbias vref ibias mix0 mix1 mix2 mix3 mix4 ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 vp vn vdd vss bias
xpixel en sel vp vn electrode col tap ibias vdd vss pixel
.ends column8_row

.subckt column8 col out tap ibias vdd vss
xtia col out ibias vdd vss tia
* holds the column's excursion centred with eight sources on the column
xbleed col ibias vdd vss colbleed

* wire loads
* 400 um of column at the 50 um pitch with eight sources and the TIA input
cw_col col vss 1p
* self-test line over the eight rows (400 um of Metal2 at about 0.1 fF/um)
cw_tap tap vss 40f
.ends column8
