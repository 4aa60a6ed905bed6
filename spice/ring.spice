* ring: five-stage current-starved ring oscillator with electrode, buffer and self-test tap
.subckt ring en sel vp vn electrode out tap vdd vss

* starving devices
* Same sizes as the row diodes, so every stage carries I_D. Keep them separate
* instances so that each one draws its own mismatch.
XP1S p1 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XP2S p2 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XP3S p3 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XP4S p4 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XP5S p5 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XN1S n1 vn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XN2S n2 vn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XN3S n3 vn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XN4S n4 vn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XN5S n5 vn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* stage 1, NAND with en
* switches 2:1 P to N, under 20 mV at 40 uA and ss_cold
XP1 x1 x5 p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* series pair at twice the inverter switch width
XN1 x1 x5 e1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN1E e1 en n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* minimum pull-up straight from vdd, so en = 0 holds x1 high even with the bias off
XP1E x1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* stages 2 to 5, electrode on stage 2
* switches 2:1 P to N, small to keep each node's own capacitance low
XP2 electrode x1 p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN2 electrode x1 n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP3 x3 electrode p3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN3 x3 electrode n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP4 x4 x3 p4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN4 x4 x3 n4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP5 x5 x4 p5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN5 x5 x4 n5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* load capacitors
* 20 fF each. The tuning bench at tt (206.6 MHz at 39.7 uA and 25 fF) puts the
* total at 160 fF, so each node has about 8.5 fF of its own. The four nodes then
* hold 115 fF against 1.5x (8.5 + 11.4 plate + 50) = 105 fF on the sensed node (R1).
XC1 x1 vss cap_cmim w=3.6u l=3.6u
XC3 x3 vss cap_cmim w=3.6u l=3.6u
XC4 x4 vss cap_cmim w=3.6u l=3.6u
XC5 x5 vss cap_cmim w=3.6u l=3.6u

* output buffer
* weak long first inverter, limits crowbar current on the slow ring edge
XBN1 b1 x4 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XBP1 b1 x4 vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* drives the colsrc switches and the tap input with edges under 0.3 ns
XBN2 out b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XBP2 out b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* self-test tap
* static select inverter, minimum size
XSN selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XSP selb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* tri-state from out, so sel never touches a ring node. Sized for about 0.3 ns
* into the 40 fF tap line plus seven idle drivers.
XTP1 t1 out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XTP2 tap selb t1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XTN2 tap sel t2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XTN1 t2 out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* supply decoupling, about 390 fF
XCD vdd vss cap_cmim w=16u l=16u

.ends ring
