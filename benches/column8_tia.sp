column8_tia: the eight-row column's TIA with its bleed, no source on and all eight on

* Eight column sources share the 1 pF column, their gates static. All eight on is the instant
* when every row's output is high at once, the column's lowest point. The TIA and the bleed sit
* on their own supply, so that their power is read apart from the sources'.

* supplies, reference current
vsupply supply 0 {vdd}
vrows vdd_rows 0 {vdd}
vgate gate 0 0
ibias_s 0 ibias 10u
ribias ibias 0 10meg

* column
xtia col out ibias supply 0 tia
xbleed col ibias supply 0 colbleed
cw_col col 0 1p
cout out 0 250f
isignal 0 col dc 0 ac 1

* eight rows' sources
xsource1 col gate ibias vdd_rows 0 colsrc
xsource2 col gate ibias vdd_rows 0 colsrc
xsource3 col gate ibias vdd_rows 0 colsrc
xsource4 col gate ibias vdd_rows 0 colsrc
xsource5 col gate ibias vdd_rows 0 colsrc
xsource6 col gate ibias vdd_rows 0 colsrc
xsource7 col gate ibias vdd_rows 0 colsrc
xsource8 col gate ibias vdd_rows 0 colsrc

* two-port copy of the column, pins driven in turn through 1 F
vsupply2 supply2 0 {vdd}
ibias2_s 0 ibias2 10u
ribias2 ibias2 0 10meg
xtia2 col2 out2 ibias2 supply2 0 tia
xbleed2 col2 ibias2 supply2 0 colbleed
cw_col2 col2 0 1p
cout2 out2 0 250f
xsource2_1 col2 gate ibias2 vdd_rows 0 colsrc
xsource2_2 col2 gate ibias2 vdd_rows 0 colsrc
xsource2_3 col2 gate ibias2 vdd_rows 0 colsrc
xsource2_4 col2 gate ibias2 vdd_rows 0 colsrc
xsource2_5 col2 gate ibias2 vdd_rows 0 colsrc
xsource2_6 col2 gate ibias2 vdd_rows 0 colsrc
xsource2_7 col2 gate ibias2 vdd_rows 0 colsrc
xsource2_8 col2 gate ibias2 vdd_rows 0 colsrc
cdrive_col col2 drive_col 1
vdrive_col drive_col 0 dc 0 ac 0
cdrive_out out2 drive_out 1
vdrive_out drive_out 0 dc 0 ac 0

* saturation fixture, its own supply and swept column, sharing the ibias line
vfixture fixture_vdd 0 {vdd}
vcolumn fixture_col 0 0.8
xfixture fixture_col fixture_vdd ibias fixture_vdd 0 colsrc

.control
set num_threads=1

* fixture's saturation voltage, where its current first reaches 99% of its value at 0.8 V
dc vcolumn 0 0.8 2m
let fixture_current = -i(vcolumn)
let current_high = fixture_current[length(fixture_current) - 1]
let current_edge = 0.99*current_high
meas dc saturation_v when fixture_current=current_edge cross=1
let saturation_mv = saturation_v*1e3
echo "saturation_mv = $&saturation_mv"
set saturation = "$&saturation_mv"

op
let supply_v = v(supply)
set supply_level = "$&supply_v"

* Each case gets its own measure names, because a failed meas keeps the value of the last one.
* Loop state is kept in shell variables, because every analysis starts a new plot.
foreach sources_on 0 1
  set case = idle
  if $sources_on > 0
    set case = loaded
    alter vgate dc=$supply_level
  end

  * operating point, the ibias pin's 10 uA counted as drawn from the same supply
  op
  let power_$case = (-i(vsupply) + 10u)*v(supply)*1e6
  let column_mv = v(col)*1e3
  let out_mv = v(out)*1e3
  echo "col_dc_mv_$case = $&column_mv"
  echo "out_mv_$case = $&out_mv"
  if $sources_on > 0
    let margin_mv = column_mv - $saturation
    echo "margin_mv = $&margin_mv"
  end
  let power_value = power_$case
  set power_$case = "$&power_value"

  * closed-loop transimpedance
  ac dec 40 100k 10g
  let zt = vm(out)
  let zt_value = zt[0]
  meas ac f3db_$case when zt=zt_value/sqrt(2) fall=1
  let bw_value = f3db_$case/1e6
  echo "zt_ohm_$case = $&zt_value"
  echo "bw_mhz_$case = $&bw_value"
  set zt_$case = "$&zt_value"
  set bw_$case = "$&bw_value"

  * loop phase margin, the two-port return ratio of the copy with its loads on, as in the tia bench
  alter vdrive_col acmag=1
  ac dec 40 100k 10g
  let y11 = -i(vdrive_col)
  let y21 = -i(vdrive_out)
  set drive_col_plot = $curplot
  alter vdrive_col acmag=0
  alter vdrive_out acmag=1
  ac dec 40 100k 10g
  alter vdrive_out acmag=0
  let y12 = -i(vdrive_col)
  let y22 = -i(vdrive_out)
  let y11 = {$drive_col_plot}.y11
  let y21 = {$drive_col_plot}.y21
  let loop = -y12*(y21 - y12)/(y11*y22 - y12*y12)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac loop_fu_$case when loop_db=0 fall=1
  meas ac loop_phase_$case find loop_phase at=loop_fu_$case
  let pm_value = 180 + loop_phase_$case
  echo "pm_deg_$case = $&pm_value"
  set pm_$case = "$&pm_value"
end

* worse of the two cases
compose zt_pair values $zt_idle $zt_loaded
compose bw_pair values $bw_idle $bw_loaded
compose pm_pair values $pm_idle $pm_loaded
compose power_pair values $power_idle $power_loaded
let zt_ohm = vecmin(zt_pair)
let bw_mhz = vecmin(bw_pair)
let pm_deg = vecmin(pm_pair)
let power_uw = vecmax(power_pair)
echo "zt_ohm = $&zt_ohm"
echo "bw_mhz = $&bw_mhz"
echo "pm_deg = $&pm_deg"
echo "power_uw = $&power_uw"
.endc
.end
