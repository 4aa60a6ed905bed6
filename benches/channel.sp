channel: two rows in their own slots on one column, 2 us of the TIA output
.include spice/bias.spice
.include spice/wicapring.spice

* slots 60 and 110 MHz at 25 fF; the electrodes sit at opposite ends of their ranges, which brings
* the two tones closest (row 0 at 0 fF near 72 MHz, row 1 at 50 fF near 94 MHz)
.param c0=0f c1=50f

* supply and reference pins; the rings start from the operating point when enable rises at 20 ns
vsupply supply_s 0 {vdd}
rsupply supply_s supply_l 1
lsupply supply_l vdd 1n
vref_s vref_s 0 0.2
rvref vref_s vref 1k
ibias_s 0 ibias 10u
ribias ibias 0 10meg
venable enable_s 0 pwl(0 0 20n 0 21n {vdd})

* static pins: en, sel low, MIX_NOM 5, ratio 25 and 50
ren0 enable_s en0 1k
rsel0 0 sel0 1k
rmix0_0 supply_s mix0_0 1k
rmix0_1 0 mix0_1 1k
rmix0_2 supply_s mix0_2 1k
rmix0_3 0 mix0_3 1k
rmix0_4 0 mix0_4 1k
rratio0_0 supply_s ratio0_0 1k
rratio0_1 0 ratio0_1 1k
rratio0_2 0 ratio0_2 1k
rratio0_3 supply_s ratio0_3 1k
rratio0_4 supply_s ratio0_4 1k
rratio0_5 0 ratio0_5 1k
rratio0_6 0 ratio0_6 1k
ren1 enable_s en1 1k
rsel1 0 sel1 1k
rmix1_0 supply_s mix1_0 1k
rmix1_1 0 mix1_1 1k
rmix1_2 supply_s mix1_2 1k
rmix1_3 0 mix1_3 1k
rmix1_4 0 mix1_4 1k
rratio1_0 0 ratio1_0 1k
rratio1_1 supply_s ratio1_1 1k
rratio1_2 0 ratio1_2 1k
rratio1_3 0 ratio1_3 1k
rratio1_4 supply_s ratio1_4 1k
rratio1_5 supply_s ratio1_5 1k
rratio1_6 0 ratio1_6 1k

xchannel vref ibias out tap
+ en0 sel0 electrode0 mix0_0 mix0_1 mix0_2 mix0_3 mix0_4
+ ratio0_0 ratio0_1 ratio0_2 ratio0_3 ratio0_4 ratio0_5 ratio0_6
+ en1 sel1 electrode1 mix1_0 mix1_1 mix1_2 mix1_3 mix1_4
+ ratio1_0 ratio1_1 ratio1_2 ratio1_3 ratio1_4 ratio1_5 ratio1_6
+ vdd 0 wicapring

* next stage
cout out 0 250f

* cell over the two plates, shared saline
csen0 electrode0 surface0 {c0}
cdl0 surface0 layer0 160p
rct0 surface0 layer0 1g
rspread0 layer0 solution 5.5k
csen1 electrode1 surface1 {c1}
cdl1 surface1 layer1 160p
rct1 surface1 layer1 1g
rspread1 layer1 solution 5.5k
rsolution solution 0 2.2k
* plate to plate, kit TopMetal2 sidewall figure at a 10 um gap, a bound across the guard
cplate electrode0 electrode1 0.76f

* Saturation fixture: a spare colsrc on its own ideal supply and column, sharing only the ibias
* gate line. Its column ramps slowly over the record, so its current shows where the stack
* leaves saturation at this corner.
vfixture fixture_vdd 0 {vdd}
vcolumn fixture_col 0 pwl(0 0 0.15u 0 2.15u 0.8)
xfixture fixture_col fixture_vdd ibias fixture_vdd 0 colsrc

.control
set num_threads=1
save v(out) v(xchannel.col) v(xchannel.xpixel0.ring_out) v(xchannel.xpixel1.ring_out) v(vdd) i(vcolumn)
* reltol 1e-3 rather than the configuration's 1e-4 (make accuracy): tones within 1.7%, ring
* frequencies within 0.3% and col_margin_mv one 20 mV step lower at ff_hot, at half the CPU time
option reltol=1e-3
tran 100p 2.15u 0.15u 100p

* each ring's own frequency
meas tran supply_mean avg v(vdd) from=0.15u to=2.15u
let half = supply_mean/2

* The period count comes from the first ten periods, with 10% to spare, so a slow slot at a
* slow corner still fits the record (ten periods fit down to about 6 MHz).
let rel0 = v(xchannel.xpixel0.ring_out) - half
meas tran ring0_start when rel0=0 rise=1 > /dev/null
meas tran ring0_tenth when rel0=0 rise=11 > /dev/null
let ring0_periods = floor(0.9*(2.15e-6 - ring0_start)/((ring0_tenth - ring0_start)/10))
let ring0_last = ring0_periods + 1
meas tran ring0_end when rel0=0 rise=$&ring0_last > /dev/null
let ring0_value = ring0_periods/(ring0_end - ring0_start)/1e6

let rel1 = v(xchannel.xpixel1.ring_out) - half
meas tran ring1_start when rel1=0 rise=1 > /dev/null
meas tran ring1_tenth when rel1=0 rise=11 > /dev/null
let ring1_periods = floor(0.9*(2.15e-6 - ring1_start)/((ring1_tenth - ring1_start)/10))
let ring1_last = ring1_periods + 1
meas tran ring1_end when rel1=0 rise=$&ring1_last > /dev/null
let ring1_value = ring1_periods/(ring1_end - ring1_start)/1e6

echo "ring0_periods = $&ring0_periods"
echo "ring1_periods = $&ring1_periods"
echo "f_ring0_mhz = $&ring0_value"
echo "f_ring1_mhz = $&ring1_value"

* column margin over the fixture's saturation voltage
meas tran column_low min v(xchannel.col)
meas tran column_mean avg v(xchannel.col)
* The rings' edges ripple the shared ibias line, so the fixture's current is taken in 50 ns
* means: its end value over the last 100 ns, and the saturation point where a mean first
* reaches 99% of it.
let fixture_current = -i(vcolumn)
meas tran current_high avg fixture_current from=2.05u to=2.15u
let current_edge = 0.99*current_high
let saturation_time = 2.15u
let window_start = 0.15u
while window_start < 2.1u
  let window_end = window_start + 50n
  meas tran window_current avg fixture_current from=$&window_start to=$&window_end > /dev/null
  if window_current >= current_edge
    let saturation_time = window_start + 25n
    break
  end
  let window_start = window_end
end
let saturation_v = 0.8*(saturation_time - 0.15u)/2u
let saturation_mv = saturation_v*1e3
echo "saturation_mv = $&saturation_mv"
let margin_value = (column_low - saturation_v)*1e3
echo "col_margin_mv = $&margin_value"

* record for the FFT
linearize v(out)
wrdata channel_out.txt v(out)
.endc
.end
