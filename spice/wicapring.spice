* wicapring column: two rows on one column, one TIA
.subckt wicapring vref ibias out tap
+ en0 sel0 electrode0 mix0_0 mix0_1 mix0_2 mix0_3 mix0_4
+ ratio0_0 ratio0_1 ratio0_2 ratio0_3 ratio0_4 ratio0_5 ratio0_6
+ en1 sel1 electrode1 mix1_0 mix1_1 mix1_2 mix1_3 mix1_4
+ ratio1_0 ratio1_1 ratio1_2 ratio1_3 ratio1_4 ratio1_5 ratio1_6
+ vdd vss

* row 0
xbias0 vref ibias mix0_0 mix0_1 mix0_2 mix0_3 mix0_4
+ ratio0_0 ratio0_1 ratio0_2 ratio0_3 ratio0_4 ratio0_5 ratio0_6 vp0 vn0 vdd vss bias
xpixel0 en0 sel0 vp0 vn0 electrode0 col tap ibias vdd vss pixel

* row 1
xbias1 vref ibias mix1_0 mix1_1 mix1_2 mix1_3 mix1_4
+ ratio1_0 ratio1_1 ratio1_2 ratio1_3 ratio1_4 ratio1_5 ratio1_6 vp1 vn1 vdd vss bias
xpixel1 en1 sel1 vp1 vn1 electrode1 col tap ibias vdd vss pixel

* column
xtia col out ibias vdd vss tia

* wire loads
* 1 pF is the column's budget for eight rows at 50 um pitch plus the TIA input
cw_col col vss 1p
* self-test line over eight rows (400 um of Metal2 at about 0.1 fF/um)
cw_tap tap vss 40f
.ends wicapring
