* ring: five-stage current-starved ring oscillator with electrode, buffer and self-test tap
.subckt ring en sel vp vn electrode out tap vdd vss

* Every node is charged by a starving PMOS at I_D and ends its slow edge where the next
* stage's trip NMOS starts to carry I_D. That trip is a gate voltage measured from vss, so the
* slow edges do not move with vdd. Stages 1, 3, 4 and 5 fall at 3 I_D through a 4 I_D starving
* NMOS. The sensed stage resets the electrode straight to vss through a buffered detector, so
* its slow edge starts from the rail on every cycle and the electrode's series resistance
* costs slope on one edge only.

* starving PMOS, one per node
* Same size as the vp row diode, so each carries I_D. Separate instances so that each one
* draws its own mismatch.
XP1S x1 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XP2S electrode vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XP2D detect vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XP3S x3 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XP4S x4 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XP5S x5 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* starving NMOS
* four times the vn row diode, so each falling edge runs at 3 I_D
XN1S n1 vn vss vss sg13_lv_nmos w=16u l=1u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XN3S n3 vn vss vss sg13_lv_nmos w=16u l=1u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XN4S n4 vn vss vss sg13_lv_nmos w=16u l=1u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
XN5S n5 vn vss vss sg13_lv_nmos w=16u l=1u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* stage 1, NAND with en
* trip NMOS, W/L 1 puts I_D near the NMOS zero-TC density (about 10 uA a square at every
* process corner), and a small gate keeps the load on the node before it low
XN1 x1 x5 e1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* wide, so it adds little to the trip
XN1E e1 en n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* minimum pull-up straight from vdd, so en = 0 holds x1 high even with the bias off
XP1E x1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* stage 2, the sensed stage
* detector, same trip NMOS as the other stages
XN2D detect x1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* inverter, minimum size, so the detector node stays small and fast
XP2I reset detect vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN2I reset detect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* Reset to vss. 1 um empties 70 fF in about 0.3 ns at ss_cold, well inside the time that the
* electrode stays low, and no wider, to keep the electrode's edge off the shared saline.
XN2R electrode reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* stages 3 to 5
XN3 x3 electrode n3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN4 x4 x3 n4 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN5 x5 x4 n5 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* No load capacitors: the drawn wiring puts 5 to 7.5 fF on each of x1, x3, x4 and x5, inside the
* ring study's window, and even the kit's smallest MIM (about 2 fF) cost the drawn pixel its slope
* at ff_hot.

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
