tia: transimpedance, bandwidth and loop phase margin into a 1 pF column, idle and with two rows on

.include spice/tia.spice

* closed loop
* The two rows' sources are an ideal DC sink on the column (Isink), 0 or 40 uA, without a bleed.
Vsup vsup 0 {vdd}
Rsup vsup vsup_r 1
Lsup vsup_r vdd 1n
Ibias 0 ibias 10u
Ribias ibias 0 10meg
Xtia in out ibias vdd 0 tia
Ccol in 0 1p
Cload out 0 250f
Isink in 0 dc 0 ac 1

* two-port copy, pins driven in turn through 1 F, with its own sink
Vsup2 vsup2 0 {vdd}
Rsup2 vsup2 vsup2_r 1
Lsup2 vsup2_r vdd2 1n
Ibias2 0 ibias2 10u
Ribias2 ibias2 0 10meg
Xtia2 in2 out2 ibias2 vdd2 0 tia
Ccol2 in2 0 1p
Cload2 out2 0 250f
Isink2 in2 0 dc 0
Cdrvin in2 drvin 1
Vdrvin drvin 0 dc 0 ac 0
Cdrvout out2 drvout 1
Vdrvout drvout 0 dc 0 ac 0

.control
set num_threads=1

* Each case gets its own measure names, because a failed meas keeps the value of the last one.
* Loop state is kept in shell variables, because every analysis starts a new plot.
foreach rows_on 0 1
  set case = idle
  if $rows_on > 0
    set case = loaded
    alter isink dc=40u
    alter isink2 dc=40u
  end

  * operating point
  * Should the op ever fail, ngspice quietly takes a transient one instead, and the idle
  * current would then have to come from a short transient.
  op
  let power_value = -i(vsup)*v(vsup)*1e6
  let column_mv = v(in)*1e3
  let out_mv = v(out)*1e3
  if $rows_on > 0
    echo "col_dc_mv_loaded = $&column_mv"
  else
    echo "power_uw = $&power_value"
    echo "col_dc_mv = $&column_mv"
  end
  echo "out_mv_$case = $&out_mv"

  * closed-loop transimpedance
  ac dec 40 100k 10g
  let zt = vm(out)
  let zt_value = zt[0]
  if $rows_on = 0
    wrdata tia_response.txt zt
  end
  meas ac f3db_$case when zt=zt_value/sqrt(2) fall=1
  let bw_value = f3db_$case/1e6
  echo "zt_ohm_$case = $&zt_value"
  echo "bw_mhz_$case = $&bw_value"
  set zt_$case = "$&zt_value"
  set bw_$case = "$&bw_value"

  * The loop closes inside the cell, which can hold no ideal source, so it is broken in the
  * two-port sense: the copy's pins are driven in turn, and the return ratio of the
  * non-reciprocal part of its admittance (the input gm) is taken with both loads on.
  alter vdrvin acmag=1
  ac dec 40 100k 10g
  let y11 = -i(vdrvin)
  let y21 = -i(vdrvout)
  set drive_in_plot = $curplot
  alter vdrvin acmag=0
  alter vdrvout acmag=1
  ac dec 40 100k 10g
  alter vdrvout acmag=0
  let y12 = -i(vdrvin)
  let y22 = -i(vdrvout)
  let y11 = {$drive_in_plot}.y11
  let y21 = {$drive_in_plot}.y21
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
let zt_ohm = vecmin(zt_pair)
let bw_mhz = vecmin(bw_pair)
let pm_deg = vecmin(pm_pair)
echo "zt_ohm = $&zt_ohm"
echo "bw_mhz = $&bw_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
