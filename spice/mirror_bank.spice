* mirror_bank: pass device, PMOS master, binary ratio outputs and row diodes
.subckt mirror_bank gate src ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 vp vn vdd vss

* pass device
* source follower in the OTA loop, gm/ID 13 at L 1u, gate 0.62 V at ss_cold
XPASS master gate src vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* master, 48 units
* Unit w 1u l 2u carries I_ref/48, so the ratio outputs give code/48 of I_ref. An 80 MHz
* pixel trims to code 32 at tt, 43 at ss and 23 at ff (drift bench), and code 127 gives 26 uA,
* which the ring needs for 150 MHz at ss_cold with res wcs (140 MHz with a 64-unit master).
XPM mastercas master vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=48 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Low-voltage cascode, one unit per master unit, its drain tied back to the master's gate. Every
* unit then runs at V_SD = vdd - pcas - V_SG(cascode), in the master and in each output, so the
* ratio no longer moves with the outputs' drain voltage (2% either way at ss_cold and ff_hot
* with plain outputs).
XPMC master pcas mastercas vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=48 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* cascode gate
* A spare master unit into an NMOS mirror that draws its current through a long PMOS diode, so
* pcas follows vdd, about 0.1 to 0.2 V further down than the master's gate. The master's own
* cascode then stays saturated (master <= pcas + V_tp), and every unit keeps 0.12 V or more
* across it (ss_cold, 1.08 V) with the summing node up to pcas + V_tp.
XPB nbias master vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XNB nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XNS pcas nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPD pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ratio outputs
* Each output is a whole number of master units with a cascode and a drain switch of the same
* multiplicity, so every branch runs at the same current density and switch drop.
* The switches are 0.5u long because at 0.13u their off leakage at ff_hot was
* 0.6 LSB at code 1.
XPO0 out0 master vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPC0 cas0 pcas out0 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPS0 stack ration0 cas0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XPO1 out1 master vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPC1 cas1 pcas out1 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPS1 stack ration1 cas1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=2 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XPO2 out2 master vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPC2 cas2 pcas out2 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPS2 stack ration2 cas2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=4 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XPO3 out3 master vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=8 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPC3 cas3 pcas out3 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=8 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPS3 stack ration3 cas3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=8 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XPO4 out4 master vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPC4 cas4 pcas out4 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=16 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPS4 stack ration4 cas4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=16 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XPO5 out5 master vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=32 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPC5 cas5 pcas out5 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=32 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPS5 stack ration5 cas5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=32 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XPO6 out6 master vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=64 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPC6 cas6 pcas out6 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=64 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPS6 stack ration6 cas6 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=64 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bit inverters, minimum size, static
XIN0 ration0 ratio0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP0 ration0 ratio0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIN1 ration1 ratio1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP1 ration1 ratio1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIN2 ration2 ratio2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP2 ration2 ratio2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIN3 ration3 ratio3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP3 ration3 ratio3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIN4 ration4 ratio4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP4 ration4 ratio4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIN5 ration5 ratio5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP5 ration5 ratio5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIN6 ration6 ratio6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP6 ration6 ratio6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* row diodes
* vn diode, same size as the ring's starving NMOS units
XDN vn vn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* Cascode diode stacked on the vn diode. Its gate gives the copy's cascode the voltage that
* holds the copy's drain at vn, because both carry I_D. Without it the copy ran at V_DS = vp,
* and its ratio's TC moved from +450 to +225 ppm/K between 1.08 and 1.32 V (lv NMOS Early
* voltage near 3 V). Wide and long: in weak inversion it keeps the summing node low for the
* outputs' cascodes, and the long cascode's DIBL moves the copy by 0.8% at most at ff_hot
* (1% at ss_cold with 8u/0.5u, whose cascode left saturation there).
XDC stack stack vn vss sg13_lv_nmos w=64u l=2u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u
* copy of the vn diode into the vp diode, with its cascode
XCN copy vn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XCC vp stack copy vss sg13_lv_nmos w=64u l=2u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u
* vp diode, same size as the ring's starving PMOS
XDP vp vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* code 0 clamp
* At code 0 the diodes carry no current and their nodes would float, so a
* seven-input NOR pulls vn to vss and vp to vdd. The clamps are 0.5u long to
* keep their leakage off the row lines at low codes.
XZP0 nor0 ratio0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XZP1 nor1 ratio1 nor0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XZP2 nor2 ratio2 nor1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XZP3 nor3 ratio3 nor2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XZP4 nor4 ratio4 nor3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XZP5 nor5 ratio5 nor4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XZP6 zero ratio6 nor5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XZN0 zero ratio0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZN1 zero ratio1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZN2 zero ratio2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZN3 zero ratio3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZN4 zero ratio4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZN5 zero ratio5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZN6 zero ratio6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZIN zeron zero vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZIP zeron zero vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCLN vn zero vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XCLP vp zeron vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* row decoupling
* 0.94 pF each, so a 1 fF kick from a ring stage moves the line by about 1 mV
XCVN vn vss cap_cmim w=25u l=25u
XCVP vp vdd cap_cmim w=25u l=25u

.ends mirror_bank
