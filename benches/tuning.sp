* tuning: one row at ratio codes 1 and 127, 25 fF on the electrode

.include spice/bias.spice
.include spice/tia.spice

.param csen=25f
.param bit0=1 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 bit6=0
.param mix0=1 mix1=0 mix2=1 mix3=0 mix4=0

* supply from the operating point; the ring's enable rises at 20 ns
Vsup vsup 0 {vdd}
Rsup vsup vsupl 1
Lsup vsupl vdd 1n
Vgnd vss 0 0

* reference and bias current
Vref vrefs 0 0.2
Rref vrefs vref 1k
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* ratio code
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

* enable edge, tap deselected
Ven ens 0 pwl(0 0 20n 0 21n {vdd})
Ren ens en 1k
Vsel sels 0 0
Rsel sels sel 1k

* row
Xbias vref ibias mix0 mix1 mix2 mix3 mix4 ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 vp vn vdd vss bias
Xpixel en sel vp vn plate col tap ibias vdd vss pixel
Xtia col out ibias vdd vss tia
cw_col col vss 1p
cw_tap tap vss 40f
Cout out vss 250f

* electrode model
Csen plate s {csen}
Cdl s d 160p
Rct s d 1g
Rsol d 0 7.75k

.control
set num_threads=1
save xpixel.ring_out vdd

* code 1, 0.16 uA, 1.5 to 10 MHz over the corners: the third and fourth periods after enable,
* within 0.5% of the settled period at ss_cold and ff_hot
* reltol 1e-3 rather than the configuration's 1e-4 (make accuracy): f_low_mhz within 0.1% and
* f_high_mhz 1.0 to 1.2% lower, at 0.4 of the CPU time; reset drops the option, so it is set again
option reltol=1e-3
tran 1n 4u
let rel = v(xpixel.ring_out) - 0.5*v(vdd)
meas tran tl1 when rel=0 rise=3 > /dev/null
meas tran tl2 when rel=0 rise=5 > /dev/null
let f_low_mhz = 2/(tl2-tl1)/1e6
echo "f_low_mhz = $&f_low_mhz"

* code 127, about 210 MHz: thirty periods once settled
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
alterparam bit5=1
alterparam bit6=1
reset
option reltol=1e-3
tran 200p 0.4u
let rel = v(xpixel.ring_out) - 0.5*v(vdd)
meas tran th1 when rel=0 rise=1 td=0.15u > /dev/null
meas tran th2 when rel=0 rise=31 td=0.15u > /dev/null
let f_high_mhz = 30/(th2-th1)/1e6
echo "f_high_mhz = $&f_high_mhz"
.endc

.end
