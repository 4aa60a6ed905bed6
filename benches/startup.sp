* startup: one row from a 1 us supply ramp at about 100 MHz

.include spice/bias.spice
.include spice/tia.spice

.param csen=25f
.param bit0=1 bit1=0 bit2=1 bit3=1 bit4=0 bit5=1 bit6=0
.param mix0=1 mix1=0 mix2=1 mix3=0 mix4=0

* supply ramp; the reference run starts at full supply
Vsup vsup 0 pwl(0 {vdd*held} 1u {vdd})
Rsup vsup vsupl 1
Lsup vsupl vdd 1n
Vgnd vss 0 0

* reference and bias current
Vref vrefs 0 0.2
Rref vrefs vref 1k
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* ratio code 45, about 100 MHz at tt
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

* Enable high through the ramp. The reference run starts from the operating point at full
* supply with enable low until 20 ns instead, so the stopped ring rests with one edge pending,
* and enabling it sends exactly that edge round the ring, which starts the fundamental mode.
.param held=0
Ven ens 0 pwl(0 {vdd*(1-held)} 20n {vdd*(1-held)} 21n {vdd})
Ren ens en 1k

* tap deselected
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
* reltol 1e-3 rather than the configuration's 1e-4 (make accuracy): settle_us within 0.4% and
* frequencies within 0.5%, at 0.4 of the CPU time; reset drops the option, so it is set again
option reltol=1e-3
tran 200p 2.5u uic
let rel = v(xpixel.ring_out) - 0.5*v(vdd)

* final period, 30 periods after 2.05 us
meas tran tf1 when rel=0 rise=1 td=2.05u > /dev/null
meas tran tf2 when rel=0 rise=31 td=2.05u > /dev/null
let tfinal = (tf2-tf1)/30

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
set final = $&final_mhz
set settle = $&settle

* reference at the same code, started in the fundamental mode
alterparam held=1
reset
option reltol=1e-3
tran 200p 0.85u
let rel = v(xpixel.ring_out) - 0.5*v(vdd)
meas tran tr0 when rel=0 rise=1 > /dev/null
let reference_start_us = tr0*1e6
meas tran tr1 when rel=0 rise=1 td=0.15u > /dev/null
meas tran tr2 when rel=0 rise=41 td=0.15u > /dev/null
let fundamental_mhz = 40/(tr2-tr1)/1e6

* A final frequency more than 10% off the fundamental is a wrong mode or a ring that never
* settled, so settle_us then takes the whole 2.5 us record. So does a reference ring that ran
* before its enable, because its mode would then be no better known than the first one's.
let mode_error_pct = 100*($final - fundamental_mhz)/fundamental_mhz
let settle_us = $settle * 1e6
if abs(mode_error_pct) > 10
  let settle_us = 2.5
end
if reference_start_us < 0.02
  let settle_us = 2.5
end

echo "final_mhz = $final"
echo "fundamental_mhz = $&fundamental_mhz"
echo "mode_error_pct = $&mode_error_pct"
echo "reference_start_us = $&reference_start_us"
echo "settle_us = $&settle_us"
.endc

.end
