* tia: resistive-feedback column TIA and the ibias master
.subckt tia in out ibias vdd vss

* ibias master, 10 uA, gm/ID 10 at L 1u
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* 5x mirror, 50 uA for the PMOS diode
XMM pbias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=5 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* PMOS diode, one 20u/0.5u finger of the load
XMPD pbias pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=5.8p ad=5.8p ps=40.58u pd=40.58u

* load, 20x the diode (1.1 mA at tt), twenty 20u/0.5u fingers
* The short wide device keeps its VDSAT near 0.2 V, so it stays saturated with all eight column
* sources on at 1.08 V (0.26 V across it at ss_hot_low, column8_tia bench). Its output
* resistance matters little, because the input device's sets the loop gain.
XMPL out pbias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=2 m=10 as=11.6p ad=5.8p ps=81.16u pd=40.58u

* pbias bypass, 6.7 pF of gate to vdd
* The load's gate-drain capacitance puts part of the output swing on pbias, and the load's
* current then damps the loop. In scratch runs of the column8_tia bench (not kept), no bypass
* left 207 MHz at ss_hot_low with eight sources on, and four units left 63 deg in the tia
* bench at ss_cold, so three units sit between the two.
XMC vdd pbias vdd vdd sg13_lv_pmos w=20u l=10u ng=1 m=3 as=5.8p ad=5.8p ps=40.58u pd=40.58u

* input, 48u/0.13u in 4u fingers, gm/ID 10, 11.5 mS at tt (column8_tia bench, no source on)
* Its VGS is the column DC, lowest at ff_hot with every source on (0.50 V, column8_tia bench),
* so keep the current density: a wider device, or a longer one, drops the column below the
* colsrc stack.
XMN out in vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=6 as=2.32p ad=1.16p ps=17.16u pd=8.58u

* Rf, 11 squares of rppd, ZT 2.63k at tt and 2.37k at ff_hot (tia bench)
* Each square adds about 40 mV to the eight-row column's output swing, and 2.2k at the bcs
* corners would take 10.5 squares, so we keep half a square in hand.
XRF out in vss rppd w=1u l=11u b=0

.ends tia
