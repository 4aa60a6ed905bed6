* tia: resistive-feedback column TIA and the ibias master
.subckt tia in out ibias vdd vss

* ibias master, 10 uA, gm/ID 10 at L 1u
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* 5x mirror, 50 uA for the PMOS diode
XMM pbias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=5 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* PMOS diode, gm/ID 5.4 at L 1u
XMPD pbias pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* load, 14x the diode (715 uA), VDSAT 0.27 V at ss_cold where 40 uA in leaves it 0.32 V
XMPL out pbias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=14 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* input, gm/ID 11 at L 0.13u, 7.7 mS
* Its VGS is the column DC, lowest at ff_hot (0.48 V with 40 uA in, tia bench), so keep gm/ID
* near 11: a wider device buys little gm and drops the column below the colsrc stack.
XMN out in vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=10 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* Rf, 11.5 squares of rppd, ZT 2.72k at tt and 2.45k at ff_hot (tia bench)
XRF out in vss rppd w=1u l=11.5u b=0

.ends tia
