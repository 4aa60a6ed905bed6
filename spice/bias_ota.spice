* bias_ota: two-stage Miller OTA that forces vref onto the bank top
.subckt bias_ota inp inn out ibias vdd vss

* bias from the ibias gate line
* 5 uA copy of the ibias master, W 2u per 10 uA
XMB pbias ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* PMOS reference, 5 uA, gm/ID 10 at L 2u
XPB pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* tail, 10 uA
XPT tail pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* cascode bias
* 2.5 uA from the PMOS reference
XPC vcas pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* long diode, gm/ID 5, vcas 0.61 V puts 0.23 V across XN3 at tt
XNC vcas vcas vss vss sg13_lv_nmos w=0.5u l=5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* input pair
* The inverting input inn sits on the diode side of the load mirror. The pass
* device follows the output, so the bank top rises with out.
* gm/ID 11 at L 2u, 20 um2 each for a low offset
XP1 d1 inn tail tail sg13_lv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XP2 o1 inp tail tail sg13_lv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* load mirror, gm/ID 10 at L 2u, keeps its share of the offset small
XN1 d1 d1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN2 o1 d1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* second stage
* The lv NMOS reaches a gm/gds of only 30 to 40 even at L 2u, so the stage is
* cascoded. Without it the loop gain was 55 dB.
* 10 uA, twice the load device so there is no systematic offset
XN3 c2 o1 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* cascode, gm/ID 13 at L 1u
XN4 out vcas c2 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* load, 10 uA
XP3 out pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* Miller compensation
* 8.3 kOhm, near 1/gm of the second stage
XRZ o1 cz vss rppd w=0.5u l=16u b=0
* 0.49 pF
XCC cz out cap_cmim w=18u l=18u

.ends bias_ota
