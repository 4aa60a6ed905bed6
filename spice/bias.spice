* bias: one row's reference loop, resistor bank and mirror
.subckt bias vref ibias mix0 mix1 mix2 mix3 mix4 ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 vp vn vdd vss

Xota vref top gate ibias vdd vss bias_ota
Xbank top mix0 mix1 mix2 mix3 mix4 vdd vss bias_rbank
Xmirror gate top ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 vp vn vdd vss mirror_bank

* row line wiring
cw_vp vp vss 50f
cw_vn vn vss 50f

.ends bias
