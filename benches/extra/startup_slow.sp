* startup_slow: one row from a 20 us supply ramp at about 100 MHz

.include spice/bias.spice
.include spice/tia.spice

.param csen=25f
.param bit0=1 bit1=0 bit2=1 bit3=1 bit4=0 bit5=1 bit6=0
.param mix0=1 mix1=0 mix2=1 mix3=0 mix4=0

* supply ramp
Vsup vsup 0 pwl(0 0 20u {vdd})
Rsup vsup vsupl 1
Lsup vsupl vdd 1n
Vgnd vss 0 0

* reference and bias current
Vref vrefs 0 0.2
Rref vrefs vref 1k
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* ratio code 45, about 100 MHz at 25 fF and tt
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

* enable on, tap deselected
Ven ens 0 {vdd}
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
Rsol d 0 7.75k

.control
set num_threads=1
save xpixel.ring_out vdd
tran 100p 23u uic
let rel = v(xpixel.ring_out) - 0.5*v(vdd)

* final period, 40 periods in the last microsecond
meas tran tf1 when rel=0 rise=1 td=22.05u > /dev/null
meas tran tf2 when rel=0 rise=41 td=22.05u > /dev/null
let tfinal = (tf2-tf1)/40

* last period off by more than 1 %
let k = 1
let settle = 0
meas tran ta when rel=0 rise=1 > /dev/null
while ta < tf1
  let k = k + 1
  meas tran tb when rel=0 rise=$&k > /dev/null
  if abs(tb-ta-tfinal) > 0.01*tfinal
    let settle = tb
  end
  let ta = tb
end

let final_mhz = 1e-6/tfinal
let settle_us = settle*1e6
echo "final_mhz = $&final_mhz"
echo "settle_us = $&settle_us"
.endc

.end
