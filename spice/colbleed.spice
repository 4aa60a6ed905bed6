* colbleed: PMOS current into the column of eight rows
.subckt colbleed col ibias vdd vss

* 10 uA copy of the ibias master, W 2u per 10 uA
XNB pb ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* PMOS diode, two 5u/1u fingers
XPD pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u

* output, fifteen 5u/1u fingers, 7.5x the diode
* The NMOS copy has the supply on its drain, so the bleed reads 75 to 83 uA at 1.08 V and 88
* to 89 uA at 1.32 V (82 uA at tt, column8_tia bench). With an ideal bleed the TIA keeps
* 300 MHz from 60 to 95 uA at every corner (scratch runs, not kept). VDSAT is 0.15 to 0.2 V
* against at least 0.40 V across it.
XPO col pb vdd vdd sg13_lv_pmos w=75u l=1u ng=15 as=11.6p ad=11.6p ps=84.64u pd=84.64u

.ends colbleed
