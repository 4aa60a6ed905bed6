* mismatch: two pixels on one row bias, no sensed capacitance, one ring enabled at a time

.include spice/bias.spice
.include spice/tia.spice

.param bit0=1 bit1=0 bit2=1 bit3=0 bit4=0 bit5=1 bit6=0
.param mix0=1 mix1=0 mix2=1 mix3=0 mix4=0

* supply from the operating point; the enabled ring starts at 20 ns
Vsup vsup 0 {vdd}
Rsup vsup vsupl 1
Lsup vsupl vdd 1n
Vgnd vss 0 0

* reference and bias current
Vref vrefs 0 0.2
Rref vrefs vref 1k
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* ratio code 37, about 100 MHz at tt without sensed capacitance
Vr0 r0s 0 {vdd*bit0}
Rr0 r0s ratio0 1k
Vr1 r1s 0 {vdd*bit1}
Rr1 r1s ratio1 1k
Vr2 r2s 0 {vdd*bit2}
Rr2 r2s ratio2 1k
Vr3 r3s 0 {vdd*bit3}
Rr3 r3s ratio3 1k
Vr4 r4s 0 {vdd*bit4}
Rr4 r4s ratio4 1k
Vr5 r5s 0 {vdd*bit5}
Rr5 r5s ratio5 1k
Vr6 r6s 0 {vdd*bit6}
Rr6 r6s ratio6 1k

* resistor mix, MIX_NOM 5
Vm0 m0s 0 {vdd*mix0}
Rm0 m0s mix0 1k
Vm1 m1s 0 {vdd*mix1}
Rm1 m1s mix1 1k
Vm2 m2s 0 {vdd*mix2}
Rm2 m2s mix2 1k
Vm3 m3s 0 {vdd*mix3}
Rm3 m3s mix3 1k
Vm4 m4s 0 {vdd*mix4}
Rm4 m4s mix4 1k

* A enabled first, then B alone in a second transient of the same sample
.param ena=1 enb=0
Vena enas 0 pwl(0 0 20n 0 21n {vdd*ena})
Rena enas en_a 1k
Venb enbs 0 pwl(0 0 20n 0 21n {vdd*enb})
Renb enbs en_b 1k

* tap deselected
Vsel sels 0 0
Rsel sels sel 1k

* row with two pixels
Xbias vref ibias mix0 mix1 mix2 mix3 mix4 ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 vp vn vdd vss bias
XpixelA en_a sel vp vn plate_a col tap ibias vdd vss pixel
XpixelB en_b sel vp vn plate_b col tap ibias vdd vss pixel
Xtia col out ibias vdd vss tia
cw_col col vss 1p
cw_tap tap vss 40f
Cout out vss 250f

* electrodes in a shared solution
Csen_a plate_a s_a 1a
Cdl_a s_a d_a 160p
Rct_a s_a d_a 1g
Rsol_a d_a bath 5.5k
Csen_b plate_b s_b 1a
Cdl_b s_b d_b 160p
Rct_b s_b d_b 1g
Rsol_b d_b bath 5.5k
Rbath bath 0 2.2k
* plate to plate, kit TopMetal2 sidewall figure at a 10 um gap, a bound across the guard
Cplates plate_a plate_b 0.76f

.control
set num_threads=1
save xpixela.ring_out xpixelb.ring_out vdd

* Two rings within a MHz of each other on one row's lines pull each other through the plate
* and the saline, so each ring runs with the other one stopped. A run keeps its mismatch draw
* across alterparam and reset.

* pixel A alone, ten periods once settled
* reltol 1e-3 rather than the configuration's 1e-4 (make accuracy): the sigma of f0_dev_pct over
* 30 samples moves by 1%, far inside its sampling error of about 13%, although single samples
* move by up to 0.3 points; 0.4 of the CPU time. reset drops the option, so it is set again
option reltol=1e-3
tran 200p 0.22u
let rel_a = v(xpixela.ring_out) - 0.5*v(vdd)
meas tran ta1 when rel_a=0 rise=1 td=0.1u > /dev/null
meas tran ta2 when rel_a=0 rise=11 td=0.1u > /dev/null
let fa_mhz = 10/(ta2-ta1)/1e6
echo "fa_mhz = $&fa_mhz"
set fa = $&fa_mhz

* pixel B alone
alterparam ena=0
alterparam enb=1
reset
option reltol=1e-3
tran 200p 0.22u
let rel_b = v(xpixelb.ring_out) - 0.5*v(vdd)
meas tran tb1 when rel_b=0 rise=1 td=0.1u > /dev/null
meas tran tb2 when rel_b=0 rise=11 td=0.1u > /dev/null
let fb_mhz = 10/(tb2-tb1)/1e6
echo "fb_mhz = $&fb_mhz"

let f0_dev_pct = 100*($fa - fb_mhz)/(0.5*($fa + fb_mhz))/sqrt(2)
echo "f0_dev_pct = $&f0_dev_pct"
.endc

.end
