* bias_rbank: rsil and rhigh mix bank, R0 20 kOhm, TC set by mix[4:0]
.subckt bias_rbank top mix0 mix1 mix2 mix3 mix4 vdd vss

* Every bit swaps an rsil segment for an rhigh segment of the same value, so R0
* holds for every code and exactly one switch per bit conducts. Switch Ron then
* sits in every code and cancels to first order in both R0 and the TC step.

* switch drivers, minimum size, static
XIN0 mixn0 mix0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP0 mixn0 mix0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XBN0 mixp0 mixn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XBP0 mixp0 mixn0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIN1 mixn1 mix1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP1 mixn1 mix1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XBN1 mixp1 mixn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XBP1 mixp1 mixn1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIN2 mixn2 mix2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP2 mixn2 mix2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XBN2 mixp2 mixn2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XBP2 mixp2 mixn2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIN3 mixn3 mix3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP3 mixn3 mix3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XBN3 mixp3 mixn3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XBP3 mixp3 mixn3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XIN4 mixn4 mix4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XIP4 mixn4 mix4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XBN4 mixp4 mixn4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XBP4 mixp4 mixn4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* switched string
* The LSB pair sits next to vss, where the widest switches get the most gate
* drive. The rsil unit (w 0.5u, l 30u) is 421.8 Ohm and the rhigh unit (w 2u,
* l 2.269u) is 4x that with its heads, so every segment is whole units.

* bit 0, 422 Ohm each side
XRS0_0 n1 vss vss rsil w=0.5u l=30u b=0
XRH0 n2 n1 vss rhigh w=2u l=2.269u b=0 m=4
* Ron 0.7% of 422 Ohm at ss_cold
XSS0 n1 mixn0 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=24 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSH0 n2 mixp0 n1 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=24 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* bit 1, 844 Ohm each side
XRS1_0 s1_1 n2 vss rsil w=0.5u l=30u b=0
XRS1_1 n3 s1_1 vss rsil w=0.5u l=30u b=0
XRH1 n4 n3 vss rhigh w=2u l=2.269u b=0 m=2
* Ron 0.7% of 844 Ohm at ss_cold
XSS1 n3 mixn1 n2 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=12 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSH1 n4 mixp1 n3 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=12 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* bit 2, 1687 Ohm each side
XRS2_0 s2_1 n4 vss rsil w=0.5u l=30u b=0
XRS2_1 s2_2 s2_1 vss rsil w=0.5u l=30u b=0
XRS2_2 s2_3 s2_2 vss rsil w=0.5u l=30u b=0
XRS2_3 n5 s2_3 vss rsil w=0.5u l=30u b=0
XRH2 n6 n5 vss rhigh w=2u l=2.269u b=0
* Ron 0.7% of 1687 Ohm at ss_cold
XSS2 n5 mixn2 n4 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSH2 n6 mixp2 n5 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=6 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* bit 3, 3374 Ohm each side
XRS3_0 s3_1 n6 vss rsil w=0.5u l=30u b=0
XRS3_1 s3_2 s3_1 vss rsil w=0.5u l=30u b=0
XRS3_2 s3_3 s3_2 vss rsil w=0.5u l=30u b=0
XRS3_3 s3_4 s3_3 vss rsil w=0.5u l=30u b=0
XRS3_4 s3_5 s3_4 vss rsil w=0.5u l=30u b=0
XRS3_5 s3_6 s3_5 vss rsil w=0.5u l=30u b=0
XRS3_6 s3_7 s3_6 vss rsil w=0.5u l=30u b=0
XRS3_7 n7 s3_7 vss rsil w=0.5u l=30u b=0
XRH3_0 h3_1 n7 vss rhigh w=2u l=2.269u b=0
XRH3_1 n8 h3_1 vss rhigh w=2u l=2.269u b=0
* Ron 0.7% of 3374 Ohm at ss_cold
XSS3 n7 mixn3 n6 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=3 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSH3 n8 mixp3 n7 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=3 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* bit 4, 6749 Ohm each side
XRS4_0 s4_1 n8 vss rsil w=0.5u l=30u b=0
XRS4_1 s4_2 s4_1 vss rsil w=0.5u l=30u b=0
XRS4_2 s4_3 s4_2 vss rsil w=0.5u l=30u b=0
XRS4_3 s4_4 s4_3 vss rsil w=0.5u l=30u b=0
XRS4_4 s4_5 s4_4 vss rsil w=0.5u l=30u b=0
XRS4_5 s4_6 s4_5 vss rsil w=0.5u l=30u b=0
XRS4_6 s4_7 s4_6 vss rsil w=0.5u l=30u b=0
XRS4_7 s4_8 s4_7 vss rsil w=0.5u l=30u b=0
XRS4_8 s4_9 s4_8 vss rsil w=0.5u l=30u b=0
XRS4_9 s4_10 s4_9 vss rsil w=0.5u l=30u b=0
XRS4_10 s4_11 s4_10 vss rsil w=0.5u l=30u b=0
XRS4_11 s4_12 s4_11 vss rsil w=0.5u l=30u b=0
XRS4_12 s4_13 s4_12 vss rsil w=0.5u l=30u b=0
XRS4_13 s4_14 s4_13 vss rsil w=0.5u l=30u b=0
XRS4_14 s4_15 s4_14 vss rsil w=0.5u l=30u b=0
XRS4_15 n9 s4_15 vss rsil w=0.5u l=30u b=0
XRH4_0 h4_1 n9 vss rhigh w=2u l=2.269u b=0
XRH4_1 h4_2 h4_1 vss rhigh w=2u l=2.269u b=0
XRH4_2 h4_3 h4_2 vss rhigh w=2u l=2.269u b=0
XRH4_3 n10 h4_3 vss rhigh w=2u l=2.269u b=0
* Ron 0.7% of 6749 Ohm at ss_cold
XSS4 n9 mixn4 n8 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u
XSH4 n10 mixp4 n9 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* fixed part
* 11 rsil units put code 0 near -1000 ppm/K, the rhigh length brings R0 to
* 20.00 kOhm with the on switches included
XRHB n11 n10 vss rhigh w=2u l=3.015u b=0
XRSB0 b1 n11 vss rsil w=0.5u l=30u b=0
XRSB1 b2 b1 vss rsil w=0.5u l=30u b=0
XRSB2 b3 b2 vss rsil w=0.5u l=30u b=0
XRSB3 b4 b3 vss rsil w=0.5u l=30u b=0
XRSB4 b5 b4 vss rsil w=0.5u l=30u b=0
XRSB5 b6 b5 vss rsil w=0.5u l=30u b=0
XRSB6 b7 b6 vss rsil w=0.5u l=30u b=0
XRSB7 b8 b7 vss rsil w=0.5u l=30u b=0
XRSB8 b9 b8 vss rsil w=0.5u l=30u b=0
XRSB9 b10 b9 vss rsil w=0.5u l=30u b=0
XRSB10 top b10 vss rsil w=0.5u l=30u b=0

.ends bias_rbank
