power: one row with its pixel near 100 MHz, the TIA, and the self-test tap selected
.include spice/bias.spice

* supply and reference pins; the ring starts from the operating point when enable rises at 20 ns
vsupply supply_s 0 {vdd}
rsupply supply_s supply_l 1
lsupply supply_l vdd 1n
vref_s vref_s 0 0.2
rvref vref_s vref 1k
ibias_s 0 ibias 10u
ribias ibias 0 10meg
venable enable_s 0 pwl(0 0 20n 0 21n {vdd})

* static pins: en and sel high, MIX_NOM 5, ratio 45
ren enable_s en 1k
rsel supply_s sel 1k
rmix0 supply_s mix0 1k
rmix1 0 mix1 1k
rmix2 supply_s mix2 1k
rmix3 0 mix3 1k
rmix4 0 mix4 1k
rratio0 supply_s ratio0 1k
rratio1 0 ratio1 1k
rratio2 supply_s ratio2 1k
rratio3 supply_s ratio3 1k
rratio4 0 ratio4 1k
rratio5 supply_s ratio5 1k
rratio6 0 ratio6 1k

xbias vref ibias mix0 mix1 mix2 mix3 mix4 ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 vp vn vdd 0 bias
xpixel en sel vp vn electrode col tap ibias vdd 0 pixel
xtia col out ibias vdd 0 tia
cw_col col 0 1p
cw_tap tap 0 40f
cout out 0 250f

* cell over the plate
csen electrode surface 25f
cdl surface layer 160p
rct surface layer 1g
rspread layer 0 7.75k

.control
set num_threads=1
save v(xpixel.ring_out) v(vdd) v(supply_s) i(vsupply)
tran 100p 0.45u 0 100p
meas tran supply_mean avg v(vdd) from=0.15u to=0.45u
let half = supply_mean/2
meas tran ring_period trig v(xpixel.ring_out) val=$&half rise=1 td=0.15u targ v(xpixel.ring_out) val=$&half rise=21 td=0.15u
let ring_value = 20/ring_period/1e6
echo "f_ring_mhz = $&ring_value"
let window_end = 0.15u + ring_period
meas tran supply_current avg i(vsupply) from=0.15u to=$&window_end
meas tran source_mean avg v(supply_s) from=0.15u to=$&window_end
* the ibias pin's 10 uA is counted as drawn from the same supply
let power_value = (-supply_current + 10u)*source_mean*1e3
echo "power_mw = $&power_value"
.endc
.end
