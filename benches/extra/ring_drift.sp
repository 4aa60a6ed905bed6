* ring_drift: ring frequency at a constant, temperature-independent starving current


.param csen=25f
.param idrive=7.5u

* supply ramp
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vsupl 1
Lsup vsupl vdd 1n
Vgnd vss 0 0

* row lines from ideal currents, about 80 MHz at tt and 25 fF
* The currents ramp with the supply so that the diodes never see a forced current at 0 V.
Ivn vdd vn pwl(0 0 1u {idrive})
XDN vn vn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* same size as the ring's starving NMOS
Ivp vp vss pwl(0 0 1u {idrive})
XDP vp vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* same size as the ring's starving PMOS

* ibias master, in place of the one inside tia
Ibias 0 ibias 10u
Rbias ibias 0 10meg
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* same as the tia master

* enable on, tap deselected
Ven ens 0 {vdd}
Ren ens en 1k
Vsel sels 0 0
Rsel sels sel 1k

* pixel, column held at a typical TIA input level
Xpixel en sel vp vn plate col tap ibias vdd vss pixel
Vcol colhold 0 0.55
Rcol colhold col 100
cw_tap tap vss 40f

* electrode model
Csen plate s {csen}
Cdl s d 160p
Rsol d 0 7.75k

.control
set num_threads=1
save xpixel.ring_out vdd
setplot const
compose temps values -20 0 27 45 65 85
let freqs = vector(6)
let i = 0
while i < 6
  let t = const.temps[const.i]
  option temp=$&t
  tran 200p 1.6u uic
  let rel = v(xpixel.ring_out) - 0.5*v(vdd)
  meas tran t1 when rel=0 rise=1 td=1.1u > /dev/null
  meas tran t2 when rel=0 rise=31 td=1.1u > /dev/null
  let const.freqs[const.i] = 30/(t2-t1)/1e6
  let const.i = const.i + 1
  destroy
end
setplot const

* frequencies and the least-squares slope, referred to 27 C
let f_mhz_tm20 = freqs[0]
let f_mhz_t0 = freqs[1]
let f_mhz_t27 = freqs[2]
let f_mhz_t45 = freqs[3]
let f_mhz_t65 = freqs[4]
let f_mhz_t85 = freqs[5]
echo "f_mhz_tm20 = $&f_mhz_tm20"
echo "f_mhz_t0 = $&f_mhz_t0"
echo "f_mhz_t27 = $&f_mhz_t27"
echo "f_mhz_t45 = $&f_mhz_t45"
echo "f_mhz_t65 = $&f_mhz_t65"
echo "f_mhz_t85 = $&f_mhz_t85"
let tm = mean(temps)
let fm = mean(freqs)
let slope = mean((temps-tm)*(freqs-fm))/mean((temps-tm)*(temps-tm))
let ring_tc_ppm = 1e6*slope/f_mhz_t27
echo "ring_tc_ppm = $&ring_tc_ppm"
.endc

.end
