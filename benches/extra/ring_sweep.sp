* ring_sweep: ring frequency against sensed capacitance at a fixed ratio code

.include spice/bias.spice
.include spice/tia.spice

.param csen=0
.param bit0=1 bit1=0 bit2=1 bit3=1 bit4=0 bit5=1 bit6=0
.param mix0=1 mix1=0 mix2=1 mix3=0 mix4=0

* supply ramp
Vsup vsup 0 pwl(0 0 1u {vdd})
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
save xpixel.ring_out vdd plate
setplot const
let freqs = vector(7)
let lows = vector(7)
let highs = vector(7)
let i = 0
while i < 7
  let c = 10e-15*const.i
  alterparam csen=$&c
  reset
  tran 200p 1.6u uic
  let rel = v(xpixel.ring_out) - 0.5*v(vdd)
  meas tran t1 when rel=0 rise=1 td=1.1u > /dev/null
  meas tran t2 when rel=0 rise=21 td=1.1u > /dev/null
  let const.freqs[const.i] = 20/(t2-t1)/1e6
  meas tran low min v(plate) from=1.1u
  meas tran high max v(plate) from=1.1u
  let const.lows[const.i] = low
  let const.highs[const.i] = high
  let const.i = const.i + 1
  destroy
end
setplot const

* frequencies, then |df/dC| from the neighbours (one-sided at the ends)
let f_mhz_0 = freqs[0]
let f_mhz_10 = freqs[1]
let f_mhz_20 = freqs[2]
let f_mhz_30 = freqs[3]
let f_mhz_40 = freqs[4]
let f_mhz_50 = freqs[5]
let f_mhz_60 = freqs[6]
echo "f_mhz_0 = $&f_mhz_0"
echo "f_mhz_10 = $&f_mhz_10"
echo "f_mhz_20 = $&f_mhz_20"
echo "f_mhz_30 = $&f_mhz_30"
echo "f_mhz_40 = $&f_mhz_40"
echo "f_mhz_50 = $&f_mhz_50"
echo "f_mhz_60 = $&f_mhz_60"
let slope_khz_per_ff_0 = 1e3*(freqs[0]-freqs[1])/10
let slope_khz_per_ff_10 = 1e3*(freqs[0]-freqs[2])/20
let slope_khz_per_ff_20 = 1e3*(freqs[1]-freqs[3])/20
let slope_khz_per_ff_30 = 1e3*(freqs[2]-freqs[4])/20
let slope_khz_per_ff_40 = 1e3*(freqs[3]-freqs[5])/20
let slope_khz_per_ff_50 = 1e3*(freqs[4]-freqs[6])/20
let slope_khz_per_ff_60 = 1e3*(freqs[5]-freqs[6])/10
echo "slope_khz_per_ff_0 = $&slope_khz_per_ff_0"
echo "slope_khz_per_ff_10 = $&slope_khz_per_ff_10"
echo "slope_khz_per_ff_20 = $&slope_khz_per_ff_20"
echo "slope_khz_per_ff_30 = $&slope_khz_per_ff_30"
echo "slope_khz_per_ff_40 = $&slope_khz_per_ff_40"
echo "slope_khz_per_ff_50 = $&slope_khz_per_ff_50"
echo "slope_khz_per_ff_60 = $&slope_khz_per_ff_60"

* electrode swing: the reset's residual and the highest point of the slow edge
let electrode_low_mv_0 = 1e3*lows[0]
let electrode_low_mv_50 = 1e3*lows[5]
let electrode_low_mv_60 = 1e3*lows[6]
let electrode_high_v_0 = highs[0]
let electrode_high_v_50 = highs[5]
let electrode_high_v_60 = highs[6]
echo "electrode_low_mv_0 = $&electrode_low_mv_0"
echo "electrode_low_mv_50 = $&electrode_low_mv_50"
echo "electrode_low_mv_60 = $&electrode_low_mv_60"
echo "electrode_high_v_0 = $&electrode_high_v_0"
echo "electrode_high_v_50 = $&electrode_high_v_50"
echo "electrode_high_v_60 = $&electrode_high_v_60"
.endc

.end
