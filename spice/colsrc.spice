* colsrc: gated cascode current source onto the column
.subckt colsrc col in ibias vdd vss

* cascode bias
* 2.5 uA copy of the ibias master, W 2u per 10 uA
XNB pb ibias vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* 1:1 PMOS mirror, L 1u for matching
XPB pb pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XPC vcas pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* diode at twice the cascode's current density
XNC vcas vcas q vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* narrow long device with its gate on vcas. Its drop lifts vcas so that the mirror
* keeps 0.2 to 0.3 V at every corner (DC sweep of the cell at tt, ss_cold, ff_hot).
XNQ q vcas vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* current source
* 20 uA mirror of the ibias master, W 2u per 10 uA, two fingers
XMM m ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
* cascode, wide for a low saturation voltage, L 1u for output resistance
XMC j vcas m vss sg13_lv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* steering pair
* The current always flows, to the column while in is high and to vdd otherwise,
* so the supply current and the ibias line stay steady.
* local inverter for the dump switch, minimum size
XSI inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XSP inb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* switches, 4u so the column switch drops under 0.1 V at ss_cold and 1.08 V
XSC col in j vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XSD vdd inb j vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

.ends colsrc
